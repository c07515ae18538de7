#!/usr/bin/env python3
"""Generates sensor/npx_sensor.spice, the lumped model of Nowprox's two-coil sensor and aluminium plate.

    python3 sensor/gen_sensor.py [--out sensor/npx_sensor.spice] [--check]

Two identical square spirals on adjacent board layers: the pick-up coil on the layer that faces the target,
the primary `layer_gap` behind it. Coil inductances and their mutual inductance come from Greenhouse's method
(greenhouse.py; the two-coil thesis, section 2.1.2). The plate is modelled as in the thesis, sections 2.1.3 and
2.2: the plate at height h from a coil is that coil's image at 2h, a loop with L_p = M_p (2-22, 2-23), and the
transfer from primary to pick-up through the plate is the mutual inductance of the pick-up and the primary's
image. Coil resistance from (2-1); plate resistance from aluminium's skin depth over the band the image current
spreads in (the quasi-static strip of width 6h + band, section 2.2.1). Feedthrough C_FT from the two spirals'
overlap, spread along both windings (see spice_text). Prints w Re(M_eff) for every position.
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import greenhouse as gh  # noqa: E402

MU0 = 4e-7 * math.pi
EPS0 = 8.854e-12

# The sensor's geometry and materials (architecture, "Sensor"): stated here, one place.
GEOMETRY = dict(
    outer=10e-3,          # m, outer size of each square spiral
    turns=20,
    w=0.1e-3,             # m, trace width
    s=0.1e-3,             # m, trace spacing
    t=35e-6,              # m, copper thickness (1 oz)
    layer_gap=0.2e-3,     # m, board layers 0.2 mm apart
    eps_r=4.4,            # board dielectric between the spirals
    rho_cu=1.72e-8,       # ohm m
    rho_al=2.82e-8,       # ohm m, aluminium plate
    f=2e6,                # Hz, carrier
    positions_mm=(1, 2, 4),
)


def check_geometry(g):
    names = dict(outer="outer size", w="trace width w", s="trace spacing s", t="copper thickness t",
                 layer_gap="layer gap layer_gap", eps_r="eps_r", rho_cu="rho_cu", rho_al="rho_al", f="frequency f")
    for key, name in names.items():
        v = g[key]
        if not (isinstance(v, (int, float)) and v > 0):
            raise gh.GeometryError(f"{name} must be > 0, got {v!r}")
    for p in g["positions_mm"]:
        if not (isinstance(p, (int, float)) and p > 0):
            raise gh.GeometryError(f"plate distance must be > 0 mm, got {p!r}")


def model(g):
    """All the sensor's lumped values for geometry g (SI units)."""
    check_geometry(g)
    w, t = g["w"], g["t"]
    om = 2 * math.pi * g["f"]
    pick = gh.spiral(g["outer"], g["turns"], w, g["s"], z=0.0)
    prim = [sg.shifted(-g["layer_gap"]) for sg in pick]
    L = gh.inductance(prim, w, t)
    M12 = gh.mutual(prim, pick, w)
    length = gh.wire_length(prim)
    R_coil = g["rho_cu"] * length / (w * t)                          # (2-1)
    # Feedthrough: the two spirals' traces overlap along their whole length, so C_FT is spread along both
    # windings, not lumped at one end. Parallel-plate estimate of the overlap (fringing left out):
    c_ft = EPS0 * g["eps_r"] * w * length / g["layer_gap"]
    delta = math.sqrt(2 * g["rho_al"] / (om * MU0))                   # skin depth of the plate
    band = g["turns"] * (w + g["s"])                                  # width of the winding band
    perim = 4 * (g["outer"] - band)                                   # mean turn length
    out = dict(L=L, M12=M12, k12=M12 / L, R_coil=R_coil, Q_coil=om * L / R_coil, c_ft=c_ft,
               wire_length=length, delta=delta, omega=om, positions={})
    for h_mm in g["positions_mm"]:
        h = h_mm * 1e-3
        h1 = h + g["layer_gap"]                                       # primary to plate
        # images: the primary's image lies 2 h1 below it; the pick-up sees it at h + h1.
        Lp = gh.mutual(prim, [sg.shifted(-2 * h1) for sg in prim], w)          # L_p = M_1p (2-23)
        M2p = gh.mutual(pick, [sg.shifted(-2 * h1) for sg in prim], w)         # M_1p M_2p / L_p = M(2, image 1)
        # plate resistance referred to the loop current: N turns' image current in a sheet of depth delta
        # and width band + 6 h1, along the mean turn
        Rp = g["turns"] ** 2 * g["rho_al"] * perim / ((band + 6 * h1) * delta)
        Qp = om * Lp / Rp
        k1p = math.sqrt(Lp / L)
        k2p = M2p / math.sqrt(L * Lp)
        Meff = M12 - M2p * (1 + 1j / Qp) / (1 + 1 / Qp ** 2)
        out["positions"][h_mm] = dict(Lp=Lp, Rp=Rp, Qp=Qp, k1p=k1p, k2p=k2p, M2p=M2p, Meff=Meff)
    out["none"] = dict(Meff=complex(M12, 0.0))
    return out


def spice_text(m, g):
    pos = m["positions"]
    keys = sorted(pos)

    def sel(field, none_value):
        expr = f"{none_value:.6g}"
        for h in reversed(keys):
            expr = f"pos=={h} ? {pos[h][field]:.6g} : {expr}"
        return "{" + expr + "}"

    lines = [
        "* npx_sensor: two-coil sensor and aluminium plate, lumped (generated file: do not edit).",
        "* Generated by sensor/gen_sensor.py from its GEOMETRY; run `python3 sensor/gen_sensor.py` to renew it.",
        f"* Spirals: {g['outer']*1e3:g} mm square, {g['turns']} turns, {g['w']*1e3:g}/{g['s']*1e3:g} mm, "
        f"{g['t']*1e6:g} um copper, layers {g['layer_gap']*1e3:g} mm apart; pick-up faces the target.",
        f"* L1 = L2 = {m['L']*1e6:.4f} uH, M12 = {m['M12']*1e6:.4f} uH (k12 {m['k12']:.4f}), "
        f"R = {m['R_coil']:.3f} ohm, coil Q at {g['f']/1e6:g} MHz = {m['Q_coil']:.2f}",
        f"* Plate: aluminium, skin depth {m['delta']*1e6:.1f} um at {g['f']/1e6:g} MHz; loop L_p = M_p (images).",
    ]
    for h in keys:
        p = pos[h]
        lines.append(f"*   {h} mm: L_p = {p['Lp']*1e9:.2f} nH, R_p = {p['Rp']*1e3:.1f} mohm, plate Q = {p['Qp']:.2f}, "
                     f"k1p = {p['k1p']:.4f}, k2p = {p['k2p']:.4f}, w Re(M_eff) = {m['omega']*p['Meff'].real:.3f} ohm")
    lines.append(f"*   none: w Re(M_eff) = {m['omega']*m['M12']:.3f} ohm")
    lines += [
        f"* C_FT (overlap of the spirals, eps_r {g['eps_r']:g}, {m['wire_length']*1e3:.0f} mm of {g['w']*1e3:g} mm trace, "
        f"{g['layer_gap']*1e3:g} mm apart) = {m['c_ft']*1e12:.2f} pF,",
        "*   spread along both windings: turn i of the primary lies on turn i of the pick-up, the two coils' leads",
        "*   leave at the same corner (prip over pup, vcmc's end over pun's), and the potential along each coil",
        "*   varies linearly from end to end. The charge that the overlap puts on the pick-up at fraction x of its",
        "*   length reaches its two ends in shares (1 - x) and x, which gives the lumped equivalent of a uniformly",
        "*   coupled line pair: C/3 from prip to pup and from vcmc to pun, C/6 from prip to pun and from vcmc to pup,",
        "*   and -C/6 across each coil (a positive-definite net as a whole; an LCR meter between the two coils, each",
        "*   shorted on itself, reads C). The coupling at the far end (prip to pun) is what moves the reading.",
    ]
    lines += [
        "* Parameters: pos = 1, 2 or 4 (mm) or 0 (no target); cft (F) = feedthrough, 0 to remove it;",
        "*   rp_scale multiplies the plate's resistance (its in-phase loss term) alone.",
        "* Pins: prip, vcmc = primary (current into prip); pup, pun = pick-up, wound so that M12 > 0.",
        f".subckt npx_sensor prip vcmc pup pun pos=4 cft={m['c_ft']:.4g} rp_scale=1",
        f".param lp = {sel('Lp', 1e-6)}",
        f".param rp = {sel('Rp', 1.0)}",
        f".param k1p = {sel('k1p', 0.0)}",
        f".param k2p = {sel('k2p', 0.0)}",
        f"L1 prip n1 {m['L']:.6g}",
        f"R1 n1 vcmc {m['R_coil']:.6g}",
        f"L2 pup n2 {m['L']:.6g}",
        f"R2 n2 pun {m['R_coil']:.6g}",
        "Lp np1 np2 {lp}",
        "Rp np2 np1 {rp*rp_scale}",
        "Rpg np1 0 1e9            $ the plate floats: a gap resistor as in the thesis's model (figure 2.8)",
        f"K12 L1 L2 {m['k12']:.6g}",
        "K1p L1 Lp {k1p}",
        "K2p L2 Lp {k2p}",
        "Cft1 prip pup {max(cft, 1e-18)/3}",
        "Cft2 vcmc pun {max(cft, 1e-18)/3}",
        "Cft3 prip pun {max(cft, 1e-18)/6}",
        "Cft4 vcmc pup {max(cft, 1e-18)/6}",
        "Cft5 pup pun {-max(cft, 1e-18)/6}",
        "Cft6 prip vcmc {-max(cft, 1e-18)/6}",
        ".ends npx_sensor",
    ]
    return "\n".join(lines) + "\n"


def table(m):
    rows = [("none", m["none"]["Meff"])] + [(f"{h} mm", m["positions"][h]["Meff"]) for h in sorted(m["positions"])]
    out = ["position  w Re(M_eff) ohm  w Im(M_eff) ohm"]
    for name, me in rows:
        out.append(f"{name:8s}  {m['omega']*me.real:15.3f}  {m['omega']*me.imag:15.3f}")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "npx_sensor.spice"))
    ap.add_argument("--check", action="store_true", help="compare with the committed file, write nothing")
    a = ap.parse_args(argv)
    try:
        m = model(GEOMETRY)
    except gh.GeometryError as e:
        print(f"gen_sensor: bad geometry: {e}", file=sys.stderr)
        return 2
    text = spice_text(m, GEOMETRY)
    print(table(m))
    if a.check:
        with open(a.out) as fh:
            if fh.read() != text:
                print(f"gen_sensor: {a.out} differs from what the generator writes", file=sys.stderr)
                return 1
        return 0
    with open(a.out, "w") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
