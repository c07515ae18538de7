#!/usr/bin/env python3
"""trimsearch: the datasheet's feedthrough-trim procedure, as a test engineer would follow it.

A command bench (signoff runs it at tt with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR set).
1. Measure the sensor's primary-to-pick-up capacitance unpowered, as an LCR meter would: each coil shorted on
   itself, 1 V at 100 kHz between the two coils, C = Im(I) / w. (The sensor model alone: the chip is off.)
2. Read the trim code for that capacitance from the datasheet's table (docs/datasheet.md, "Feedthrough trim":
   the script parses the table itself, so the datasheet is what is tested).
3. Compare the code with the code committed in benches/trim.sp. The trim bench is the check of that code: its
   no-target reading at that code against the same bench without C_FT, at every corner and over the mismatch
   samples (the second review, case 2: the no-C_FT run is the check, not a step of the procedure).
Before these steps it reads the trim array from the circuit's netlist ($SIGNOFF_NETLIST) and prints its unit and
the error of its binary weights, since the table counts codes in steps of that unit.
Prints trim_unit_ff, trim_weight_error_pct, cft_pf, code and code_error_lsb (|code - the committed code of
benches/trim.sp|).
"""
import os
import re
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{name} is not set: run this through signoff")
    return v


def ngspice(deck_text, name):
    d = env("SIGNOFF_DIR")
    path = os.path.join(d, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck_text)
    run = subprocess.run(["ngspice", "-b", path], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, name + ".log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", run.stdout, re.M):
        raise SystemExit(f"ngspice failed on {name}: see {name}.log")
    return run.stdout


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


def measure_cft():
    out = ngspice(f"""LCR meter between the coils, sensor unpowered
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
""", "lcr")
    m = re.search(r"^cft_meas_pf = ([-+0-9.eE]+)", out, re.M)
    if not m:
        raise SystemExit("the LCR measurement printed no capacitance")
    return abs(float(m.group(1)))


def trim_array():
    """The trim array's binary weights, read from the circuit's netlist ($SIGNOFF_NETLIST): the datasheet's table
    counts codes in steps of its unit, so the array as built must hold 1, 2, 4 and 8 units on each side."""
    text = open(env("SIGNOFF_NETLIST")).read()
    caps = {}
    for side in "pn":
        for bit in range(4):
            m = re.search(rf"^XT{bit}{side}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=([0-9.]+)\s+l=([0-9.]+)",
                          text, re.M)
            if not m:
                raise SystemExit(f"the netlist has no trim capacitor XT{bit}{side} of npx_int1")
            w, l = float(m.group(1)), float(m.group(2))
            caps[bit, side] = 2.0 * (w + 0.15) * (l + 0.15)     # fF: 2 fF/um2, sides 0.15 um longer, as npx_int1 sizes them
    worst = max(abs(caps[b, s] / caps[0, s] - 2 ** b) / 2 ** b for b in range(4) for s in "pn")
    return caps[0, "p"], worst


def main():
    unit_ff, worst = trim_array()
    print(f"trim_unit_ff = {unit_ff:.2f}")
    print(f"trim_weight_error_pct = {100 * worst:.2f}")
    cft = measure_cft()
    table = datasheet_table()
    hits = [c for lo, hi, c in table if lo <= cft < hi]
    if len(hits) != 1:
        raise SystemExit(f"C_FT = {cft:.3f} pF falls in {len(hits)} rows of the datasheet's trim table")
    code = hits[0]
    print(f"cft_pf = {cft:.4f}")
    print(f"code = {code}")
    print(f"code_error_lsb = {abs(code - committed_code())}")


if __name__ == "__main__":
    main()
