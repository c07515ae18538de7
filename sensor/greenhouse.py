"""Greenhouse's method for the inductance of planar rectangular spirals.

Equations as given in the two-coil proximity sensor thesis (H.-C. You, "Interface circuit for a two-coil
inductive proximity sensor"), section 2.1.2:

    L_i  = C l [ ln(2 l / GMD) - 1.25 + AMD / l + (mu / 4) T ]                      (2-2)
    ln(GMD / d) = -[ 1/(12 (d/w)^2) + 1/(60 (d/w)^4) + 1/(168 (d/w)^6)
                     + 1/(360 (d/w)^8) + 1/(660 (d/w)^10) + ... ]                    (2-3)
    AMD  = w + t                                                                      (2-4)
    M    = C l Q,   Q = ln(l/GMD + sqrt(1 + (l/GMD)^2)) - sqrt(1 + (GMD/l)^2) + GMD/l  (2-5), (2-6)
    2 M_jm = (M_{m+p} + M_{m+q}) - (M_p + M_q)                                        (2-7)
    L_total = sum L_i + sum M_same - sum M_opposite                                   (2-8)

C = 0.0002 nH/um = 2e-7 H/m (mu0 / 2 pi). Lengths here are in metres, inductances in henries.
GMD in (2-2) is the geometric mean distance of the segment's rectangular section from itself, taken as
0.2235 (w + t), the usual value for a rectangle; mu = 1 and T = 1.
Segments on different layers use the distance between their filaments (no correction (2-3)); segments on
the same layer use (2-3) with their centre distance d.
"""
import math

C_H_PER_M = 2e-7          # 0.0002 nH/um, the constant of (2-2) and (2-5)
GMD_RECT = 0.2235         # GMD of a rectangle from itself, as a share of (w + t)


class GeometryError(ValueError):
    """A coil or plate geometry that cannot be built; the message names the bad value."""


def self_inductance(l, w, t, mu=1.0, T=1.0):
    """(2-2): self inductance of one straight segment of length l, width w, thickness t."""
    for name, v in (("segment length", l), ("trace width", w), ("trace thickness", t)):
        if not v > 0:
            raise GeometryError(f"{name} must be > 0, got {v!r}")
    gmd = GMD_RECT * (w + t)
    amd = w + t
    return C_H_PER_M * l * (math.log(2 * l / gmd) - 1.25 + amd / l + mu / 4 * T)


def gmd_parallel(d, w):
    """(2-3): geometric mean distance of two parallel traces of width w whose centres lie d apart."""
    r = d / w
    s = sum(1.0 / (k * r ** (2 * n)) for n, k in ((1, 12), (2, 60), (3, 168), (4, 360), (5, 660)))
    return d * math.exp(-s)


def mutual_equal(l, gmd):
    """(2-5), (2-6): mutual inductance of two parallel segments of equal length l, aligned, at gmd."""
    if l <= 0:
        return 0.0
    x = l / gmd
    q = math.log(x + math.sqrt(1 + x * x)) - math.sqrt(1 + 1 / (x * x)) + 1 / x
    return C_H_PER_M * l * q


def mutual_parallel(a1, a2, b1, b2, gmd):
    """(2-7), in its general form: segments on parallel lines gmd apart, spanning [a1, a2] and [b1, b2]
    along their common direction (a1 < a2, b1 < b2). Each term is (2-5) for the length between two ends:

        2 M = M(|a2 - b1|) + M(|a1 - b2|) - M(|a1 - b1|) - M(|a2 - b2|)

    For b inside a this is (M_{m+p} + M_{m+q}) - (M_p + M_q) with p, q the overhangs at each end."""
    return 0.5 * (mutual_equal(abs(a2 - b1), gmd) + mutual_equal(abs(a1 - b2), gmd)
                  - mutual_equal(abs(a1 - b1), gmd) - mutual_equal(abs(a2 - b2), gmd))


class Segment:
    """One straight piece of a spiral: its axis ('x' or 'y'), the current's sign along that axis, the span
    [lo, hi] along the axis, its position across the axis, and its layer height z."""

    __slots__ = ("axis", "sign", "lo", "hi", "across", "z")

    def __init__(self, axis, sign, lo, hi, across, z):
        self.axis, self.sign, self.lo, self.hi, self.across, self.z = axis, sign, lo, hi, across, z

    @property
    def length(self):
        return self.hi - self.lo

    def shifted(self, dz, flip=1):
        return Segment(self.axis, self.sign * flip, self.lo, self.hi, self.across, self.z + dz)


def spiral(outer, turns, w, s, z=0.0):
    """Segments of a square spiral of `turns` turns, outer size `outer` (edge to edge), trace width w and
    spacing s, wound inwards clockwise seen from above, starting at the outer top-left corner.
    Segment lengths run D, D, D, D-p, D-p, D-2p, D-2p, ... with D = outer - w the centre-line size and
    p = w + s the pitch."""
    for name, v in (("outer size", outer), ("trace width", w), ("trace spacing", s)):
        if not v > 0:
            raise GeometryError(f"{name} must be > 0, got {v!r}")
    if not (isinstance(turns, int) and turns >= 1):
        raise GeometryError(f"turns must be a whole number >= 1, got {turns!r}")
    p = w + s
    D = outer - w
    n_seg = 4 * turns
    lengths = [D, D, D] + [D - p * ((k + 1) // 2) for k in range(1, n_seg - 2)]
    inner = lengths[-1]
    if inner <= w:
        raise GeometryError(f"{turns} turns of pitch {p * 1e3:g} mm do not fit in {outer * 1e3:g} mm: "
                            f"the innermost segment would be {inner * 1e3:.3g} mm long")
    # walk the centre line: +x, -y, -x, +y, ...
    x, y = 0.0, 0.0
    dirs = [("x", 1), ("y", -1), ("x", -1), ("y", 1)]
    segs = []
    for k, ln in enumerate(lengths):
        axis, sg = dirs[k % 4]
        if axis == "x":
            x2 = x + sg * ln
            segs.append(Segment("x", sg, min(x, x2), max(x, x2), y, z))
            x = x2
        else:
            y2 = y + sg * ln
            segs.append(Segment("y", sg, min(y, y2), max(y, y2), x, z))
            y = y2
    return segs


def wire_length(segs):
    return sum(sg.length for sg in segs)


def pair_mutual(a, b, w):
    """Signed mutual inductance of two segments: zero unless parallel; + for currents in the same sense."""
    if a.axis != b.axis:
        return 0.0
    dx = a.across - b.across
    dz = a.z - b.z
    if dz == 0.0:
        if dx == 0.0:
            raise GeometryError("two segments lie on one line in one layer (the spiral overlaps itself)")
        g = gmd_parallel(abs(dx), w)
    else:
        g = math.hypot(dx, dz)          # filament distance between layers
    return a.sign * b.sign * mutual_parallel(a.lo, a.hi, b.lo, b.hi, g)


def inductance(segs, w, t):
    """(2-8): total inductance of one coil."""
    total = sum(self_inductance(sg.length, w, t) for sg in segs)
    for i in range(len(segs)):
        for j in range(i + 1, len(segs)):
            total += 2.0 * pair_mutual(segs[i], segs[j], w)
    return total


def mutual(segs_a, segs_b, w):
    """Mutual inductance of two coils (lists of segments), summed over every parallel pair."""
    return sum(pair_mutual(a, b, w) for a in segs_a for b in segs_b)
