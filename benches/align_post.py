"""align: lock time and phase state for RST_N released in each of the four quarters (review R11).

For each release q (align_<q>.txt: time, bs, pa, rsti, ppb, tp, tn, pae, v_R = drv - prip, coil current, vcmc):
- lock: from RST_N's release to the fall of the integrators' reset (the aligner's lock);
- phase state over the cycles after lock: phase A periodic and P alternating (bitstream.bits refuses a run that
  slipped); each C_REF sample (the fall of tp or tn) taken at a current peak with its pair's sign (|v_R| at least
  90% of the peak, positive for tp, negative for tn); each C_S opening (the fall of pae) at a zero crossing
  (|v_R| under 10% of the peak). wrong_samples counts the instants that fail, over all four releases;
- alignment: the first rise of phase A after lock, modulo the modulator cycle (half a carrier period; which half
  is P's, which the sample signs check); phase_spread_ns is its spread over the four releases (the four must
  stand in the same place against the carrier).
The sampling instants counted are those from 5 ns after lock: the edge that locks ends a quarter that began
unaligned."""
import os
import re

import numpy as np

import bitstream as bsm

T_CYC = 250e-9
v = bsm.vdd()
d = bsm.rundir()
log = open(os.path.join(d, "run.log")).read()
rel = {int(q): float(x) for q, x in re.findall(r"^release_ns_(\d) = ([-+0-9.eE]+)", log, re.M)}
if sorted(rel) != [0, 1, 2, 3]:
    raise SystemExit(f"release times missing from run.log: {sorted(rel)}")


def falling(t, x, th):
    s = x > th
    i = np.where(s[:-1] & ~s[1:])[0]
    return t[i] + (x[i] - th) / (x[i] - x[i + 1]) * (t[i + 1] - t[i])


locks, phases, wrong, checked, coil0, vcmc0 = [], [], 0, 0, [], []
for q in range(4):
    t, (bs, pa, rsti, ppb, tp, tn, pae, vr, icoil, vcmc) = bsm.load(os.path.join(d, f"align_{q}.txt"))
    c0, e0 = bsm.dc_state(icoil, vcmc, v)
    coil0.append(abs(c0))
    vcmc0.append(abs(e0))
    tlock = bsm.lock_time(t, rsti, v)
    locks.append((tlock - rel[q]) * 1e9)
    _, edges = bsm.bits(t, bs, pa, rsti, v, ppb)
    if len(edges) < 8:
        raise SystemExit(f"quarter {q}: only {len(edges)} cycles after lock")
    phases.append(edges[0] % T_CYC)
    peak = float(np.max(np.abs(vr[t > tlock])))
    for name, x, test in (("tp", tp, lambda y: y >= 0.9 * peak), ("tn", tn, lambda y: y <= -0.9 * peak),
                          ("pae", pae, lambda y: abs(y) <= 0.1 * peak)):
        for te in falling(t, x, v / 2):
            if te <= tlock + 5e-9:
                continue
            checked += 1
            if not test(float(np.interp(te, t, vr))):
                wrong += 1
                print(f"quarter {q}: {name} falls at {te * 1e9:.1f} ns with v_R = "
                      f"{1e3 * float(np.interp(te, t, vr)):.1f} mV (peak {1e3 * peak:.1f} mV)")
    print(f"lock_ns_q{q} = {locks[-1]:.1f}")
    print(f"phase_ns_q{q} = {phases[-1] * 1e9:.2f}")
ph = np.array(phases)
ph = np.where(ph - ph[0] > T_CYC / 2, ph - T_CYC, np.where(ph - ph[0] < -T_CYC / 2, ph + T_CYC, ph))
if checked < 4 * 3 * 4:
    raise SystemExit(f"only {checked} sampling instants after lock were found")
print(f"sampling_instants_checked = {checked}")
print(f"wrong_samples = {wrong}")
print(f"phase_spread_ns = {1e9 * (ph.max() - ph.min()):.3f}")
print(f"lock_ns = {max(locks):.1f}")
print(f"coil_dc_t0_ua = {max(coil0):.3f}")
print(f"vcmc_t0_err_mv = {max(vcmc0):.3f}")
