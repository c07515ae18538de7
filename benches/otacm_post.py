"""otacm: the integrators' OTA common-mode loops (benches/otacm.sp): stage 1's loop's least margin where its gain
is above one, the CMFB loop's phase margin, and the output common mode's settling after a 5 mV step on vcm.

Loop gain from the two runs of each break (Middlebrook's double injection, as the ota bench computes it):
  T_v run: v_s = 1 in common mode at the sense branches; the replicas give the branches' admittances
           y_c (capacitor), y_11 and y_12 (resistor), and T_v = -v_x / (v_x + 1), v_x the outputs' mean;
  T_i run: 1 A injected at the outputs; the part that enters the sense network is
           i_net = y_c (v_p + v_n - 2 v_ctl) + y_11 (v_p + v_n) + 2 y_12 v_sense, and T_i = (1 - i_net) / i_net;
  T = (T_v T_i - 1) / (T_v + T_i + 2).
Stage 1's loop: its phase is followed continuously from 1 Hz, where it is near 0 (negative feedback); the margin at
each frequency is 180 deg + that phase, and the loop's figure is its least over the frequencies where |T| > 1: at
the crossover this is the phase margin, below it a dip past -180 deg with gain left (a conditionally stable loop)
shows as a negative figure.
The CMFB loop: broken at its sense branches, the rest of the OTA (stage 2's output with its sinks' gates still)
is not a stable circuit on its own, so T's phase rises where its gain falls and a margin read off its Bode plot
says nothing of stability; its crossover and the phase there, taken in (-180, 180], are printed for the record,
and the step stands for its stability."""
import os

import numpy as np

from bitstream import load, rundir

STEP = 5e-3
LOOPS = [("i1_cmfb", "c1"), ("i1_cm1", "s1"), ("i2_cmfb", "c2"), ("i2_cm1", "s2")]


def load_ac(name, n):
    """wrdata of n complex vectors: (frequency, real, imaginary) for each; returns f and the complex columns."""
    path = os.path.join(rundir(), name)
    if not os.path.exists(path):
        raise SystemExit(f"missing simulation output {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[1] != 3 * n or d.shape[0] < 100:
        raise SystemExit(f"{path}: {d.shape} is not {n} complex vectors over a sweep")
    return d[:, 0], [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(n)]


def loop(tag, ph):
    f, (ic, ir, irb, vp, vn, vctl, vsen) = load_ac(f"otacm_{tag}_{ph}_v.txt", 7)
    f2, (wp, wn, wctl, wsen) = load_ac(f"otacm_{tag}_{ph}_i.txt", 4)
    if len(f2) != len(f) or np.max(np.abs(f2 / f - 1)) > 1e-9:
        raise SystemExit(f"{tag} {ph}: the two runs' frequencies differ")
    yc, y11, y12 = -ic, -ir, -irb
    vx = (vp + vn) / 2
    tv = -vx / (vx + 1)
    inet = yc * (wp + wn - 2 * wctl) + y11 * (wp + wn) + 2 * y12 * wsen
    ti = (1 - inet) / inet
    t = (tv * ti - 1) / (tv + ti + 2)
    mag = np.abs(t)
    ph_deg = np.degrees(np.unwrap(np.angle(t)))
    ph_deg -= 360 * np.round(ph_deg[0] / 360)
    above = mag > 1
    if not above[0]:
        raise SystemExit(f"{tag} {ph}: loop gain {mag[0]:.3g} at {f[0]:.3g} Hz, not above one")
    k = np.where(above[:-1] & ~above[1:])[0]
    if not len(k):
        raise SystemExit(f"{tag} {ph}: the loop gain never falls through one")
    k = k[0]
    x = (0 - np.log(mag[k])) / (np.log(mag[k + 1]) - np.log(mag[k]))
    phc = ph_deg[k] + x * (ph_deg[k + 1] - ph_deg[k])
    fc = f[k] * (f[k + 1] / f[k]) ** x
    phc = phc - 360 * np.ceil((phc - 180) / 360)
    margin = 180 + ph_deg
    least = float(np.min(margin[above]))
    fl = float(f[above][np.argmin(margin[above])])
    return dict(least=least, fl=fl, phc=phc, fc=fc, dcdb=20 * np.log10(mag[0]), ph0=ph_deg[0])


def step(ph):
    t, cols = load(os.path.join(rundir(), f"otacm_step_{ph}.txt"))
    if len(cols) != 5:
        raise SystemExit(f"otacm_step_{ph}.txt: {len(cols)} vectors, not five")
    op, on, o2p, o2n, vcmi = cols
    v0, v1 = np.interp(99e-9, t, vcmi), np.interp(599e-9, t, vcmi)
    if abs((v1 - v0) - STEP) > 1e-4:
        raise SystemExit(f"the vcm step is {1e3 * (v1 - v0):.3f} mV, not 5 mV")
    out = {}
    for name, cm in (("i1", (op + on) / 2), ("i2", (o2p + o2n) / 2)):
        c0 = np.interp(99e-9, t, cm)
        w = (t >= 500e-9) & (t <= 600e-9)
        out[name] = float(np.max(np.abs(cm[w] - (c0 + STEP))) / STEP)
        # the common mode's swing after the step, for the record (a loop that oscillates swings by volts)
        out[name + "_pp"] = float(np.ptp(cm[t > 100e-9]))
    return out


margins, resids = [], []
for ph in ("qb", "qa"):
    for name, tag in LOOPS:
        r = loop(tag, ph)
        if tag.startswith("s"):
            if abs(r["ph0"]) > 30:
                raise SystemExit(f"{name} {ph}: phase {r['ph0']:.1f} deg at 1 Hz: not the negative-feedback loop read here")
            margins.append(r["least"])
            print(f"{name}_{ph}_margin_deg = {r['least']:.2f}")
            print(f"{name}_{ph}_margin_f_mhz = {r['fl'] / 1e6:.4g}")
        print(f"{name}_{ph}_crossing_phase_deg = {r['phc']:.2f}")
        print(f"{name}_{ph}_ugf_mhz = {r['fc'] / 1e6:.4g}")
        print(f"{name}_{ph}_loop_db = {r['dcdb']:.2f}")
    s = step(ph)
    for name in ("i1", "i2"):
        resids.append(s[name])
        print(f"{name}_{ph}_step_resid = {s[name]:.4f}")
        print(f"{name}_{ph}_step_pp_mv = {1e3 * s[name + '_pp']:.3f}")
print(f"cm1_margin_deg = {min(margins):.2f}")
print(f"cm_step_resid = {max(resids):.4f}")
