"""Reading a recorded Nowprox transient: the bitstream, cycle by cycle, and its sinc3 readings.

A deck saves, with `wrdata FILE v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) ...`, the bitstream pin, phase A of
the modulator, the integrators' reset, which falls when the phase aligner locks, and the polarity P. One bit is taken per modulator cycle, in
the middle of QA (60 ns after phase A rises), where bs holds the decision of the cycle before. Bit 0 is the first
cycle after lock. The phases run, unaligned, from RST_N's release; the aligner's load makes one cycle 375 ns
long; from lock on, every cycle must last 250 ns and P must alternate from cycle to cycle: a run in which the
phase logic slipped is refused, not read.
"""
import os

import numpy as np

import sinc3

T_CYCLE = 250e-9       # one modulator cycle: half a carrier period
N_SKIP = 8             # cycles left to the loop after RST_N clears the integrators, before the first window


def load(path):
    """wrdata output: pairs of columns (time, value); returns time and the value columns."""
    if not os.path.exists(path):
        raise SystemExit(f"missing simulation output {path}")
    d = np.loadtxt(path, ndmin=2)
    if d.shape[0] < 10:
        raise SystemExit(f"{path} holds only {d.shape[0]} time points")
    return d[:, 0], [d[:, 2 * i + 1] for i in range(d.shape[1] // 2)]


def rising(t, x, th):
    s = x > th
    i = np.where(~s[:-1] & s[1:])[0]
    return t[i] + (th - x[i]) / (x[i + 1] - x[i]) * (t[i + 1] - t[i])


def lock_time(t, rsti, vdd):
    """When the integrators' reset falls (the aligner's lock)."""
    low = np.where(rsti < vdd / 2)[0]
    low = low[t[low] > 0]
    if not len(low):
        raise SystemExit("the phase aligner never locked (the integrators' reset stayed high)")
    return t[low[0]]


def bits(t, bs, pa, rsti, vdd, ppb=None):
    """+1/-1 per modulator cycle from the first rise of phase A after lock."""
    edges = rising(t, pa, vdd / 2)
    edges = edges[edges > lock_time(t, rsti, vdd)]
    if len(edges) < 2:
        raise SystemExit("phase A did not run after lock")
    period = np.diff(edges)
    bad = np.where(np.abs(period - T_CYCLE) > 5e-9)[0]
    if len(bad):
        raise SystemExit(f"phase A is not periodic: cycle {bad[0]} lasts {period[bad[0]]*1e9:.1f} ns")
    if ppb is not None:
        p = np.interp(edges + 60e-9, t, ppb) > vdd / 2
        same = np.where(p[1:] == p[:-1])[0]
        if len(same):
            raise SystemExit(f"the polarity P did not alternate at cycle {same[0] + 1}: the phase logic slipped")
    v = np.interp(edges + 60e-9, t, bs)
    v = v[edges + 60e-9 <= t[-1]]
    return np.where(v > vdd / 2, 1, -1), edges


def reading(b, start=N_SKIP, count=1, m=32):
    """Mean of `count` consecutive sinc3/m outputs, the first window starting at bit `start`."""
    out = sinc3.outputs(b, m=m, start=start)
    if len(out) < count:
        raise SystemExit(f"{len(b)} bits give {len(out)} sinc3/{m} outputs from bit {start}; {count} needed")
    return float(np.mean(out[:count]))


def dc_state(icoil, vcmc, vdd, injected=0.0):
    """The run's DC state at t = 0, the transient's operating point: the coil's DC current less any current the
    bench injects on purpose (uA), and VCMC's distance from vdd/2 (mV). A whole-circuit operating point with
    driver and preamp together can land in a false state (0.4 mA DC in the coil, VCMC at 1.7 V)."""
    return (float(icoil[0]) - injected) * 1e6, (float(vcmc[0]) - vdd / 2) * 1e3


def vdd():
    v = os.environ.get("SIGNOFF_VDD")
    if v is None:
        raise SystemExit("SIGNOFF_VDD is not set: run this through signoff")
    return float(v)


def rundir():
    d = os.environ.get("SIGNOFF_DIR")
    if d is None:
        raise SystemExit("SIGNOFF_DIR is not set: run this through signoff")
    return d
