# Greenhouse's method, worked by hand

Equations of the two-coil thesis, section 2.1.2 (numbered as there). C = 0.0002 nH/um. Lengths in um.
Worked step by step with a pocket calculation, each step written down; tests/test_sensor.py compares the module
(sensor/greenhouse.py) with the results below to 1 part in 10^5.

## Case 1: self inductance of one segment, (2-2)

l = 1000 um, w = 100 um, t = 35 um, mu = 1, T = 1.

- GMD of the rectangular section from itself: 0.2235 (w + t) = 0.2235 x 135 = 30.1725 um
- AMD = w + t = 135 um (2-4)
- ln(2 l / GMD) = ln(2000 / 30.1725) = ln(66.2855) = 4.193972
- bracket = 4.193972 - 1.25 + 135/1000 + 1/4 = 3.328972
- L = 0.0002 x 1000 x 3.328972 = **0.665794 nH**

## Case 2: two equal parallel segments in one layer, (2-3), (2-5), (2-6)

l = 1000 um, centre distance d = 200 um, w = 100 um (d/w = 2).

- (2-3) terms: 1/(12 x 4) = 0.0208333, 1/(60 x 16) = 0.0010417, 1/(168 x 64) = 0.0000930,
  1/(360 x 256) = 0.0000109, 1/(660 x 1024) = 0.0000015; sum = 0.0219803
- GMD = 200 x exp(-0.0219803) = 195.6519 um
- l / GMD = 5.111118
- ln(5.111118 + sqrt(1 + 5.111118^2)) = ln(5.111118 + 5.208044) = ln(10.319162) = 2.334001
- sqrt(1 + (1/5.111118)^2) = 1.018960; GMD / l = 0.195652
- Q = 2.334001 - 1.018960 + 0.195652 = 1.510693 (2-6)
- M = 0.0002 x 1000 x 1.510693 = **0.302139 nH** (2-5)

## Case 3: unequal parallel segments on two layers, (2-7)

Segment j: 1000 um long; segment m: 600 um long, on a layer 200 um below, directly under j (filament distance
d = 200 um, no correction (2-3) between layers), starting p = 100 um after j's start, so q = 1000 - 600 - 100 =
300 um before j's end. With GMD = d = 200 um, each M_x = 0.0002 x Q(x/200) by (2-5), (2-6):

- M_{m+p} = M_700: x/d = 3.5; ln(3.5 + sqrt(13.25)) = ln(7.140055) = 1.965720; sqrt(1 + 1/12.25) = 1.040016;
  1/3.5 = 0.285714; Q = 1.211419; M = 0.0002 x 700 x 1.211419 = 0.169599 nH
- M_{m+q} = M_900: x/d = 4.5; ln(4.5 + sqrt(21.25)) = ln(9.109772) = 2.209348; sqrt(1 + 1/20.25) = 1.024393;
  1/4.5 = 0.222222; Q = 1.407176; M = 0.0002 x 900 x 1.407176 = 0.253292 nH
- M_p = M_100: x/d = 0.5; ln(0.5 + sqrt(1.25)) = ln(1.618034) = 0.481212; sqrt(1 + 4) = 2.236068; 1/0.5 = 2;
  Q = 0.245144; M = 0.0002 x 100 x 0.245144 = 0.004903 nH
- M_q = M_300: x/d = 1.5; ln(1.5 + sqrt(3.25)) = ln(3.302776) = 1.194763; sqrt(1 + 1/2.25) = 1.201850;
  1/1.5 = 0.666667; Q = 0.659580; M = 0.0002 x 300 x 0.659580 = 0.039575 nH
- 2 M_jm = (0.169599 + 0.253292) - (0.004903 + 0.039575) = 0.378413; **M_jm = 0.189206 nH**
