"""Running whole-circuit decks from a command bench: signoff's environment, benches/frontend.inc made
absolute, and ngspice runs (one thread each) started side by side."""
import os
import re
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))


def env(name):
    v = os.environ.get(name)
    if not v:
        raise SystemExit(f"{name} is not set: run this through signoff")
    return v


def frontend():
    """benches/frontend.inc with its relative includes made absolute (the deck runs in $SIGNOFF_DIR)."""
    fe = open(os.path.join(HERE, "frontend.inc")).read()
    return re.sub(r"^(\.include\s+)(\S+)", lambda m: m.group(1) + (m.group(2) if os.path.isabs(m.group(2))
                  else os.path.normpath(os.path.join(HERE, m.group(2)))), fe, flags=re.M)


def _failed(out):
    return re.search(r"^Error|simulation\(s\) aborted|Timestep too small", out, re.M)


def ngspice_all(decks):
    """Runs each (name, deck text) in $SIGNOFF_DIR as its own ngspice process, all at once; returns each run's
    output by name. Any run that fails stops the bench."""
    d = env("SIGNOFF_DIR")
    procs = {}
    for name, text in decks:
        path = os.path.join(d, name + ".sp")
        with open(path, "w") as fh:
            fh.write(text)
        log = open(os.path.join(d, name + ".log"), "w")
        procs[name] = (subprocess.Popen(["ngspice", "-b", path], cwd=d, stdout=log, stderr=subprocess.STDOUT), log)
    outs, bad = {}, []
    for name, (p, log) in procs.items():
        rc = p.wait()
        log.close()
        outs[name] = open(os.path.join(d, name + ".log")).read()
        if rc != 0 or _failed(outs[name]):
            bad.append(name)
    if bad:
        raise SystemExit("ngspice failed on " + ", ".join(bad) + ": see their .log files")
    return outs


def ngspice(deck_text, name):
    return ngspice_all([(name, deck_text)])[name]
