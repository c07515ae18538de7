"""Tests of the sensor model: Greenhouse's method against the hand-worked cases in
tests/cases/greenhouse_hand_worked.md, symmetry, the generated SPICE against the Python model, and clear errors
on bad geometry."""
import copy
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sensor"))
import greenhouse as gh  # noqa: E402
import gen_sensor  # noqa: E402

UM = 1e-6
NH = 1e-9


def test_self_inductance_hand_worked():
    assert gh.self_inductance(1000 * UM, 100 * UM, 35 * UM) / NH == pytest.approx(0.665794, rel=1e-5)


def test_mutual_equal_same_layer_hand_worked():
    g = gh.gmd_parallel(200 * UM, 100 * UM)
    assert g / UM == pytest.approx(195.6519, rel=1e-6)
    assert gh.mutual_equal(1000 * UM, g) / NH == pytest.approx(0.302139, rel=1e-5)


def test_mutual_unequal_two_layers_hand_worked():
    a = gh.Segment("x", 1, 0.0, 1000 * UM, 0.0, 0.0)
    b = gh.Segment("x", 1, 100 * UM, 700 * UM, 0.0, -200 * UM)
    assert gh.pair_mutual(a, b, 100 * UM) / NH == pytest.approx(0.189206, rel=1e-5)
    assert gh.pair_mutual(b, a, 100 * UM) == pytest.approx(gh.pair_mutual(a, b, 100 * UM), rel=1e-12)
    # opposite currents give the opposite sign; crossed segments give nothing
    c = gh.Segment("x", -1, 100 * UM, 700 * UM, 0.0, -200 * UM)
    assert gh.pair_mutual(a, c, 100 * UM) == pytest.approx(-gh.pair_mutual(a, b, 100 * UM))
    d = gh.Segment("y", 1, 0.0, 1000 * UM, 0.0, -200 * UM)
    assert gh.pair_mutual(a, d, 100 * UM) == 0.0


def test_symmetry_of_the_two_coils():
    g = gen_sensor.GEOMETRY
    top = gh.spiral(g["outer"], 6, g["w"], g["s"], z=0.0)
    bot = [sg.shifted(-g["layer_gap"]) for sg in top]
    assert gh.mutual(top, bot, g["w"]) == pytest.approx(gh.mutual(bot, top, g["w"]), rel=1e-12)
    assert gh.inductance(top, g["w"], g["t"]) == pytest.approx(gh.inductance(bot, g["w"], g["t"]), rel=1e-12)
    k = gh.mutual(top, bot, g["w"]) / gh.inductance(top, g["w"], g["t"])
    assert 0.0 < k < 1.0
    # the image at 2h couples less as h grows
    m1 = gh.mutual(top, [sg.shifted(-2e-3) for sg in top], g["w"])
    m2 = gh.mutual(top, [sg.shifted(-4e-3) for sg in top], g["w"])
    assert m1 > m2 > 0.0


def test_model_reads_distance():
    m = gen_sensor.model(gen_sensor.GEOMETRY)
    re = {h: m["positions"][h]["Meff"].real for h in m["positions"]}
    assert m["none"]["Meff"].real > re[4] > re[2] > re[1] > 0.0


@pytest.mark.parametrize("key,value,words", [
    ("outer", -10e-3, "outer size must be > 0"),
    ("w", 0.0, "w must be > 0"),
    ("t", -1e-6, "t must be > 0"),
    ("layer_gap", 0.0, "layer_gap must be > 0"),
    ("turns", 30, "30 turns of pitch 0.2 mm do not fit in 10 mm"),
    ("turns", 0, "turns must be a whole number >= 1, got 0"),
    ("positions_mm", (1, 0, 4), "plate distance must be > 0 mm, got 0"),
    ("positions_mm", (1, -2, 4), "plate distance must be > 0 mm, got -2"),
])
def test_bad_geometry_names_the_value_and_writes_nothing(tmp_path, monkeypatch, capsys, key, value, words):
    g = copy.deepcopy(gen_sensor.GEOMETRY)
    g[key] = value
    monkeypatch.setattr(gen_sensor, "GEOMETRY", g)
    out = tmp_path / "npx_sensor.spice"
    assert gen_sensor.main(["--out", str(out)]) == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_committed_file_is_the_generators():
    assert gen_sensor.main(["--check"]) == 0


def test_spice_model_gives_the_printed_table(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this test and is missing"
    m = gen_sensor.model(gen_sensor.GEOMETRY)
    deck = tmp_path / "ac.sp"
    deck.write_text(f"""sensor check
.include {os.path.join(ROOT, 'sensor', 'npx_sensor.spice')}
.param p=4
I1 0 prip dc 0 ac 1
Vc vcmc 0 0
X1 prip vcmc pup pun npx_sensor pos={{p}} cft=0
Rl pun 0 1e9
.control
foreach pp 0 1 2 4
alterparam p=$pp
reset
ac lin 1 2e6 2e6
let z = imag(v(pup)-v(pun))
echo "wrem $pp $&z"
end
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    got = {int(l.split()[1]): float(l.split()[2]) for l in run.stdout.splitlines() if l.startswith("wrem ")}
    assert set(got) == {0, 1, 2, 4}, run.stdout + run.stderr
    assert got[0] == pytest.approx(m["omega"] * m["M12"], rel=1e-4)
    for h in (1, 2, 4):
        assert got[h] == pytest.approx(m["omega"] * m["positions"][h]["Meff"].real, rel=1e-4)


def test_feedthrough_spread_over_both_pickup_ends(tmp_path):
    """The overlap's C_FT reaches both pick-up ends: an LCR meter between the coils (each shorted on itself)
    reads the whole C_FT, and the generated net couples prip to pun (the far end) by C_FT / 6."""
    assert shutil.which("ngspice"), "ngspice is needed for this test and is missing"
    m = gen_sensor.model(gen_sensor.GEOMETRY)
    text = gen_sensor.spice_text(m, gen_sensor.GEOMETRY)
    caps = {}
    for line in text.splitlines():
        mm = re.match(r"^Cft\d+\s+(\w+)\s+(\w+)\s+\{(-?)max\(cft, 1e-18\)/(\d+)\}", line)
        if mm:
            caps[frozenset((mm.group(1), mm.group(2)))] = (-1 if mm.group(3) else 1) / int(mm.group(4))
    assert caps[frozenset(("prip", "pun"))] == pytest.approx(1 / 6)
    assert caps[frozenset(("prip", "pup"))] == pytest.approx(1 / 3)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import trimsearch  # noqa: E402  (its LCR deck, the one the datasheet's procedure runs)
    deck = tmp_path / "cft.sp"
    deck.write_text(trimsearch.lcr_deck())
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    got = [float(l.split("=")[1]) for l in run.stdout.splitlines() if l.startswith("cft_meas_pf")]
    assert got, run.stdout + run.stderr
    got = [g * 1e-12 for g in got]
    assert abs(got[0]) == pytest.approx(m["c_ft"], rel=1e-3)
