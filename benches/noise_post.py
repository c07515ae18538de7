"""noise: in-band noise at integrator 1's sampler and the SNR ceiling it sets (review C1).

Reads the run folder of benches/noise.sp: noise_pick.raw and noise_ref.raw (densities per device at the alias
frequencies f_k = (2k+1) x 2 MHz), noise_otab.raw and noise_otaa.raw (integrated summing-node noise of
integrator 1's OTA in its two transfers, per device), and the deck's own printed figures in run.log (I0, v_R,
the reference MIM capacitors, coil_in_pa). Capacitor sizes come from spice/npx_int1.spice; the temperature from
SIGNOFF_TEMP. The formulas are stated in the deck's header.

Figures: inband_uv (alias sum of the sampler's density, everything .noise sees), total_uv (the in-band total
with the closed-form kT/C in place of the input switches' own terms, plus the reference path and the OTA),
fs_mv, snr_ceiling_db, the kT/C and OTA terms, and each block's share of the in-band power."""
import math
import os
import re
import struct
import sys

import numpy as np

BAND = 2e3          # both sidebands of a 1 kHz band around each f_k
FCYC = 4e6          # modulator cycles per second (one C_S sample, one DAC charge per cycle)
DBFS = -10.5        # the SNDR tone
KB = 1.380649e-23

rundir = os.environ.get("SIGNOFF_DIR", ".")
root = os.environ.get("ROOT") or os.getcwd()


def load_raw(path):
    """ngspice binary raw file, real data: {name: array}."""
    data = open(path, "rb").read()
    cut = data.index(b"Binary:\n")
    head = data[:cut].decode().split("\n")
    nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
    names = [l.split("\t")[2] for l in head if l.startswith("\t")]
    assert len(names) == nvar
    vals = np.frombuffer(data[cut + 8:cut + 8 + 8 * nvar * npts], dtype="<f8").reshape(npts, nvar)
    out = {}
    for i, n in enumerate(names):
        n = n[2:-1] if n.startswith("v(") and n.endswith(")") else n
        out[n] = vals[:, i]
    return out


def devices(vecs, prefix):
    """per-device totals {top-level instance: [device vectors]} of one raw file's noise terms."""
    names = set(vecs)
    groups = {}
    for n in vecs:
        if not (n.startswith(prefix + ".") or n.startswith(prefix + "_")):
            continue
        if n in (prefix + "_spectrum", prefix + "_total"):
            continue
        if any(q != n and q in names for q in (n.rsplit(".", 1)[0], n.rsplit("_", 1)[0])):
            continue          # one component (id, 1overf, thermal ...) of a device listed whole
        seg = n[len(prefix) + 1:].split(".")
        top = seg[1] if len(seg) > 1 else seg[0]
        groups.setdefault(top, []).append(vecs[n])
    return groups


def block(top):
    if top == "xdrv":
        return "driver"
    if top in ("xb", "xlo2"):
        return "bias"
    if top == "xpre":
        return "preamp"
    if top == "xs":
        return "sensor"
    if top == "rcar":
        return "carrier"
    if re.fullmatch(r"xsw\d|rsw\d", top):
        return "switches"
    return "other:" + top


def figure(name):
    """a figure the deck printed (name = number) in this run's log."""
    for line in open(os.path.join(rundir, "run.log")):
        m = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
        if m:
            return float(m.group(1))
    raise SystemExit(f"noise: {name} not in run.log")


def mim(netlist):
    """{instance: (w, l, m)} of the cap_mim_m3_1 instances of a netlist."""
    caps = {}
    for line in open(netlist):
        t = line.split("$")[0].split()
        if len(t) > 3 and t[0].startswith("X") and t[3] == "sky130_fd_pr__cap_mim_m3_1":
            p = dict(x.split("=") for x in t[4:] if "=" in x)
            caps[t[0]] = (float(p["w"]), float(p["l"]), float(p.get("m", 1)))
    return caps


# ---- the operating point: no false DC state (coil current, VCMC) ----
idc, vcmc, vdd = figure("coil_dc_ua"), figure("vcmc_v"), figure("vdd_v")
if abs(idc) > 20 or abs(vcmc - vdd / 2) > 0.05:
    raise SystemExit(f"noise: false operating point: {idc:.1f} uA DC in the coil, VCMC {vcmc:.3f} V")

# ---- integrator 1's OTA copies sit at mid-scale (the noiseless 1 nS across C_I) ----
for tag in ("ota_b_dm_mv", "ota_a_dm_mv"):
    if abs(figure(tag)) > 50:
        raise SystemExit(f"noise: {tag} = {figure(tag):.1f} mV: the OTA copy is not at mid-scale")

# ---- the pick-up path is alive (preamp gain), and the noise runs linearise the same operating point ----
gain = figure("gain_path")
if not 6 < gain < 10:
    raise SystemExit(f"noise: pick-up path gain {gain:.3f} at 2 MHz: the preamp is not in its operating point")

# ---- capacitors: sizes from npx_int1, capacitance per (w + dw)(l + dw) from the two reference MIMs ----
c10, c40 = figure("cref10_ff") * 1e-15, figure("cref40_ff") * 1e-15
ca = ((math.sqrt(c40) - math.sqrt(c10)) / 30.0) ** 2
dw = math.sqrt(c10 / ca) - 10.0
caps = mim(os.path.join(root, "spice", "npx_int1.spice"))


def cap(inst):
    w, l, m = caps[inst]
    return m * ca * (w + dw) * (l + dw)


C_S = cap("XCSp")
C_REF = cap("XA0p")
C_CTR = cap("XCCp")
C_T = sum(cap(f"XT{b}p") for b in range(4))
T = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
kT = KB * T

# ---- full scale at the sampler: 2 C_REF R_S I0 / C_S (|v_R| = R_S I0 from the 2 MHz ac run) ----
vr = figure("vr_mv") * 1e-3
fs = 2 * C_REF * vr / C_S

# ---- pick-up path: alias sum of the sampler's density ----
pk = load_raw(os.path.join(rundir, "noise_pick.raw"))
f = pk["frequency"]
s_tot = pk["onoise_spectrum"] ** 2
h0 = pk["onoise_spectrum"][0] / pk["inoise_spectrum"][0]     # |v(no) / v(vcar)| at 2 MHz in the noise run
if abs(h0 / figure("h_no_2mhz") - 1) > 1e-3:
    raise SystemExit("noise: the noise run's gain at 2 MHz differs from the ac run's: another operating point")
ipk = int(np.argmax(s_tot))
below = np.nonzero(s_tot[ipk:] < 1e-4 * s_tot[ipk])[0]
if len(below) == 0:
    raise SystemExit("noise: the sampler's density is not 40 dB below its peak by the sweep's end")
kmax = ipk + int(below[0])            # bands 0 .. kmax summed
sel = slice(0, kmax + 1)
inband2 = float(np.sum(s_tot[sel]) * BAND)

groups = {}
for top, vs in devices(pk, "onoise").items():
    p = float(sum(np.sum(v[sel] ** 2) for v in vs) * BAND)
    groups.setdefault(block(top), 0.0)
    groups[block(top)] += p
switch_alias2 = groups.pop("switches", 0.0)

# ---- reference path: C_CTR samples v_R once per cycle, the C_REF pairs twice (coherent bound) ----
rf = load_raw(os.path.join(rundir, "noise_ref.raw"))
wref = (C_CTR ** 2 + 4 * C_REF ** 2) / C_S ** 2
ref2 = float(np.sum(rf["onoise_spectrum"][sel] ** 2) * BAND) * wref
for top, vs in devices(rf, "onoise").items():
    p = float(sum(np.sum(v[sel] ** 2) for v in vs) * BAND) * wref
    b = block(top)
    if b == "switches":
        continue
    groups.setdefault(b, 0.0)
    groups[b] += p

# ---- kT/C per cycle (4 kT C per differential pair and use: track and transfer), referred to C_S ----
ktc_track = 2 * kT / C_S / 2000          # C_S's track half: the input switches' sampled noise
ktc_cs = 2 * kT / C_S / 2000             # C_S's transfer half
ktc_cref = 2 * 4 * kT * C_REF / C_S ** 2 / 2000
ktc_cctr = 4 * kT * C_CTR / C_S ** 2 / 2000
ktc_ct = 4 * kT * C_T / C_S ** 2 / 2000

# ---- integrator 1's OTA: summing-node noise at the end of each transfer ----
TRANSFER = {"b": r"xs[567]b|xk\dcb|xkt[34]b|xi2s\db", "a": r"xc[567]a|xa0\da|xb1\da"}


def ota_var(tag):
    ov = load_raw(os.path.join(rundir, f"noise_ota{tag}.raw"))
    tot = 0.0
    for top, vs in devices(ov, "onoise_total").items():
        if re.fullmatch(TRANSFER[tag], top):
            continue                      # the transfer switches: kT/C above
        tot += sum(float(v[0]) ** 2 for v in vs)
    return tot


var_b, var_a = ota_var("b"), ota_var("a")
ota2 = (var_b * ((C_S + C_T) / C_S) ** 2 + var_a * ((2 * C_REF + C_CTR) / C_S) ** 2) / 2000

total2 = sum(groups.values()) + ktc_track + ktc_cs + ktc_cref + ktc_cctr + ktc_ct + ota2
ntot = math.sqrt(total2)
snr = 20 * math.log10(fs * 10 ** (DBFS / 20) / math.sqrt(2) / ntot)

uv = lambda p: 1e6 * math.sqrt(p)
print(f"cs_pf = {C_S * 1e12:.4f}")
print(f"cref_pf = {C_REF * 1e12:.4f}")
print(f"cctr_pf = {C_CTR * 1e12:.4f}")
print(f"ct_pf = {C_T * 1e12:.4f}")
print(f"alias_kmax = {kmax}")
print(f"alias_fmax_mhz = {f[kmax] / 1e6:.1f}")
print(f"peak_density_nv = {1e9 * math.sqrt(s_tot[ipk]):.3f}")
print(f"peak_density_mhz = {f[ipk] / 1e6:.1f}")
print(f"inband_uv = {uv(inband2):.4f}")
print(f"switch_alias_uv = {uv(switch_alias2):.4f}")
print(f"refpath_uv = {uv(ref2):.4f}")
print(f"ktc_cs_uv = {uv(ktc_track + ktc_cs):.4f}")
print(f"ktc_cref_uv = {uv(ktc_cref):.4f}")
print(f"ktc_cctr_uv = {uv(ktc_cctr):.4f}")
print(f"ktc_ct_uv = {uv(ktc_ct):.4f}")
print(f"ota_vx_b_uv = {uv(var_b):.3f}")
print(f"ota_vx_a_uv = {uv(var_a):.3f}")
print(f"ota_uv = {uv(ota2):.4f}")
print(f"total_uv = {1e6 * ntot:.4f}")
print(f"fs_mv = {1e3 * fs:.4f}")
print(f"snr_ceiling_db = {snr:.3f}")
shares = dict(groups)
shares["switches"] = ktc_track
shares["ktc"] = ktc_cs + ktc_cref + ktc_cctr + ktc_ct
shares["ota"] = ota2
for b in ("driver", "bias", "preamp", "sensor", "carrier", "switches", "ktc", "ota"):
    print(f"share_{b}_pct = {100 * shares.get(b, 0.0) / total2:.3f}")
other = {k: v for k, v in shares.items() if k.startswith("other:")}
for k, v in sorted(other.items()):
    if v > 1e-5 * total2:
        print(f"share_{k.split(':')[1]}_pct = {100 * v / total2:.4f}")
