#!/usr/bin/env python3
"""trimsearch: the datasheet's feedthrough-trim procedure on this circuit (review R4, C7, C12).

A command bench (signoff runs it at tt with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set). It simulates
the whole front end through the circuit's netlist and reads the trim code from the runs; no reading is typed in.
1. The characterisation behind the datasheet's table (docs/datasheet.md, "Feedthrough trim"): three whole-circuit
   runs with no target, on the sensor model at tt, each read as the mean of NOUT (2) consecutive sinc3/32 outputs (36 us of transient):
     ref  the sensor without its feedthrough (cft = 0), code 0: the reading the trim must restore;
     lo   the sensor's C_FT, code -15;   hi  the sensor's C_FT, code +15 (the array's two ends).
   The array is linear in the code (binary-weighted unit capacitors), so one step is (hi - lo) / 30, the
   reading at code 0 with C_FT is (hi + lo) / 2, and the code that restores ref is
   t* = (ref - (hi + lo) / 2) / step, rounded: code_sim. The feedthrough's shift at code 0, divided by the
   sensor's C_FT, gives the shift per pF that docs/trimtable.py turns into the table's rows.
2. The procedure itself, as a test engineer follows it: measure the capacitance between the two coils
   unpowered (each coil shorted on itself, 1 V at 100 kHz: an LCR meter on the sensor model), then read the code
   from the datasheet's table (the script parses docs/datasheet.md, so the datasheet is what is tested): code.
Prints ref/lo/hi readings, step_pct_fs (one code step), shift_pct_fs (C_FT's shift at code 0),
shift_per_pf_pct_fs, t_star, code_sim, cft_pf, code, and code_error_lsb: the larger of |code_sim - committed|
and |code - committed|, the committed code being that of benches/trim.sp.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import bitstream as bsm  # noqa: E402
from spicerun import env, frontend, ngspice  # noqa: E402

NOUT = 2            # sinc3/32 outputs averaged per run: 36 us of transient
T_STOP = "36u"
ENDS = 15           # the array's end codes


def datasheet_table():
    """Rows of the datasheet's trim table: (C_FT low pF, C_FT high pF, code)."""
    text = open(os.path.join(ROOT, "docs", "datasheet.md")).read()
    sec = text.split("## Feedthrough trim", 1)
    if len(sec) < 2:
        raise SystemExit("docs/datasheet.md has no section 'Feedthrough trim'")
    rows = re.findall(r"^\|\s*([0-9.]+)\s*to\s*([0-9.]+)\s*\|\s*([-+]?\d+)\s*\|", sec[1], re.M)
    if not rows:
        raise SystemExit("the datasheet's trim table has no rows")
    return [(float(a), float(b), int(c)) for a, b, c in rows]


def committed_code():
    m = re.search(r"^set code_committed = ([-+]?\d+)", open(os.path.join(HERE, "trim.sp")).read(), re.M)
    if not m:
        raise SystemExit("benches/trim.sp sets no committed code")
    return int(m.group(1))


def sensor_cft_pf():
    m = re.search(r"^\.subckt npx_sensor .*\bcft=([0-9.eE+-]+)",
                  open(os.path.join(ROOT, "sensor", "npx_sensor.spice")).read(), re.M)
    if not m:
        raise SystemExit("sensor/npx_sensor.spice states no cft")
    return float(m.group(1)) * 1e12


def lcr_deck():
    """The LCR meter between the two coils, sensor unpowered: each coil shorted on itself, 1 V at 100 kHz between
    them; prints cft_meas_pf. tests/test_sensor.py runs the same deck."""
    return f"""LCR meter between the coils, sensor unpowered
.include {os.path.join(ROOT, 'sensor', 'npx_sensor.spice')}
Vm a 0 dc 0 ac 1
Xs a a b b npx_sensor pos=0
Rg b 0 1e-3
.control
ac lin 1 100k 100k
let c = imag(i(Vm))/(2*pi*100e3)
let cpf = -c*1e12
echo "cft_meas_pf = $&cpf"
.endc
.end
"""


def measure_cft():
    out = ngspice(lcr_deck(), "lcr")
    m = re.search(r"^cft_meas_pf = ([-+0-9.eE]+)", out, re.M)
    if not m:
        raise SystemExit("the LCR measurement printed no capacitance")
    return abs(float(m.group(1)))


def readings(cft_pf):
    header, cells = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))
    runs = (("ref", 0.0, 0), ("lo", cft_pf, -ENDS), ("hi", cft_pf, ENDS))
    ctl = []
    for run, cft, code in runs:
        ctl += [f"alterparam pos=0", f"alterparam cft={cft:.6g}p", f"alterparam code={code}", "reset",
                f"tran 5n {T_STOP}",
                "meas tran icoil0 find i(l.xs.l1) at=0", "meas tran vcmc0 find v(vcmc) at=0",
                f'echo "dc_{run}: coil {{$&icoil0}} A, vcmc {{$&vcmc0}} V at t = 0"',
                f"wrdata trimsearch_{run}.txt v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb)"]
    out = ngspice(f"""trimsearch: no-target readings at code 0 without C_FT and at both end codes with it
.include {header}
.include {cells}
{frontend()}
.save v(bs) v(xdut.pa) v(xdut.rsti) v(xdut.xcg.ppb) v(vcmc) i(l.xs.l1)
.control
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
""", "runs")
    r = {}
    for run, _, _ in runs:
        t, (bs, pa, rsti, ppb) = bsm.load(os.path.join(env("SIGNOFF_DIR"), f"trimsearch_{run}.txt"))
        b, _ = bsm.bits(t, bs, pa, rsti, vdd, ppb)
        r[run] = bsm.reading(b, count=NOUT)
    for line in re.findall(r"^dc_\w+: .*$", out, re.M):
        print("# " + line)
    return r


def main():
    cft_model = sensor_cft_pf()
    r = readings(cft_model)
    step = (r["hi"] - r["lo"]) / (2 * ENDS)
    if step == 0:
        raise SystemExit("the trim array moved nothing")
    mid = (r["hi"] + r["lo"]) / 2
    t_star = (r["ref"] - mid) / step
    code_sim = int(round(t_star))
    print(f"reading_ref = {r['ref']:.5f}")
    print(f"reading_lo = {r['lo']:.5f}")
    print(f"reading_hi = {r['hi']:.5f}")
    print(f"step_pct_fs = {100 * step:.5f}")
    print(f"shift_pct_fs = {100 * (mid - r['ref']):.5f}")
    print(f"shift_per_pf_pct_fs = {100 * (mid - r['ref']) / cft_model:.6f}")
    print(f"t_star = {t_star:.3f}")
    print(f"code_sim = {code_sim}")
    cft = measure_cft()
    table = datasheet_table()
    hits = [c for lo, hi, c in table if lo <= cft < hi]
    if len(hits) != 1:
        raise SystemExit(f"C_FT = {cft:.3f} pF falls in {len(hits)} rows of the datasheet's trim table")
    code = hits[0]
    print(f"cft_pf = {cft:.4f}")
    print(f"code = {code}")
    committed = committed_code()
    print(f"code_error_lsb = {max(abs(code_sim - committed), abs(code - committed))}")


if __name__ == "__main__":
    main()
