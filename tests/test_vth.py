"""Tests of the Vth' DC study of the type-A clock driver."""

import json
import math
import subprocess
from pathlib import Path

import pytest

import tcldriver

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "vth.tcl"
CORNERS = ["tt_025C_1v80", "ss_n40C_1v60", "ss_100C_1v60"]
TYPICAL = "tt_025C_1v80"

# The typical corner settles in 9 iterations (a1.follower and its bleeder
# last) in the full run.
TYPICAL_ITERATIONS = 9


def start(out, *args):
    return subprocess.Popen(
        ["tclsh", str(SCRIPT), "-out", str(out), *args],
        cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def tcl(tmp_path, body):
    return tcldriver.run(tmp_path, [SCRIPT], body)


# Simulation runs, started together so that their ngspice processes overlap
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("vth")
    processes = {
        "all": start(base / "all", "-rst", str(base / "vth.rst")),
        "cap_short": start(base / "cap_short", "-corner", TYPICAL,
                           "-maxiter", str(TYPICAL_ITERATIONS - 1)),
        "cap_exact": start(base / "cap_exact", "-corner", TYPICAL,
                           "-maxiter", str(TYPICAL_ITERATIONS)),
        "svt": start(base / "svt", "-corner", TYPICAL, "-model", "nfet_01v8"),
    }
    results = {}
    try:
        for name, process in processes.items():
            stdout, stderr = process.communicate()
            results[name] = {"rc": process.returncode, "stdout": stdout,
                             "stderr": stderr, "out": base / name,
                             "rst": base / "vth.rst"}
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()
    return results


@pytest.fixture(scope="module")
def study(runs):
    run = runs["all"]
    assert run["rc"] == 0, run["stderr"]
    return json.loads((run["out"] / "vth.json").read_text())["corners"]


def test_every_corner_reported(runs, study):
    assert list(study) == CORNERS
    for corner in CORNERS:
        assert corner in runs["all"]["stdout"]
        assert set(study[corner]["devices"]) == {"a1.follower", "a2.follower", "a2.drop"}


def test_vclk_is_a1_level_rounded_down(study):
    for corner, result in study.items():
        vclk = result["vclk"]
        assert math.isclose(vclk * 100, round(vclk * 100), abs_tol=1e-9)
        assert vclk <= result["swing_a1"] < vclk + 0.010, corner


def test_body_effect_by_hand(runs):
    # The study's other follower device, nfet_01v8, run with -model.
    # Hand numbers for the A1 follower at tt_025C_1v80 (4 um in 4 fingers,
    # L = 0.15 um, at the 2.24 uA that the drawn bleeder draws at its level).
    # toxe = 4.148e-9 m and ndep = 1.7e17 cm^-3 are the
    # same in every nshort_model bin of sky130_fd_pr__nfet_01v8 in
    # $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice.
    #   Cox   = 3.9 * 8.854e-14 / 4.148e-7 cm = 8.325e-7 F/cm2
    #   gamma = sqrt(2 * 1.602e-19 * 11.7 * 8.854e-14 * 1.7e17) / Cox
    #         = sqrt(5.642e-14) / 8.325e-7 = 2.3754e-7 / 8.325e-7 = 0.2853 V^0.5
    #   2phiF = 2 * 0.025692 * ln(1.7e17 / 1.45e10)   (kT/q at 25 C)
    #         = 0.051383 * 16.277 = 0.8364 V
    # Read from `tclsh char/vth.tcl -model nfet_01v8` (the study is now
    # studies/vth.tcl): Vth0 = 0.6311 V at Vsb = 0, and the fixed point at
    # Vsb = 1.0448 V.
    #   Vth'  = 0.6311 + 0.2853 * (sqrt(0.8364 + 1.0448) - sqrt(0.8364))
    #         = 0.6311 + 0.2853 * (1.3716 - 0.9145)
    #         = 0.6311 + 0.1304 = 0.7615 V
    # Twice the body term gives 0.8919 V. A source below the body (Vsb of the
    # wrong sign) gives a Vth' below Vth0. Either is far outside 10 mV.
    vth0, vsb, body, hand = 0.6311, 1.0448, 0.1304, 0.7615
    assert math.isclose(vth0 + 0.2853 * (math.sqrt(0.8364 + vsb) - math.sqrt(0.8364)),
                        hand, abs_tol=1e-4)

    run = runs["svt"]
    assert run["rc"] == 0, run["stderr"]
    svt = json.loads((run["out"] / "vth.json").read_text())
    assert svt["model"] == "sky130_fd_pr__nfet_01v8"
    follower = svt["corners"][TYPICAL]["devices"]["a1.follower"]
    assert follower["vth0"] == pytest.approx(vth0, abs=1e-3)
    assert follower["vsb"] == pytest.approx(vsb, abs=1e-3)
    assert follower["vth"] - follower["vth0"] == pytest.approx(body, abs=0.010)
    assert follower["vth"] == pytest.approx(hand, abs=0.010)


def test_body_effect_of_lvt_follower_by_hand(runs, study):
    # The drawn follower is nfet_01v8_lvt, whose bins set K1 and K2 and whose
    # Vgs at 1 to 3 uA is below threshold, so gamma is taken from the same
    # device at another bias: the drop device of rcdrv_a2_4 at tt_025C_1v80,
    # at its nominal 1 uA. The follower runs at the 2.99 uA of its drawn bleeder.
    # Read from `tclsh char/vth.tcl` (now studies/vth.tcl):
    #   drop:     Vth0 = 0.5242 V, Vth' = 0.5846 V at Vsb = 0.5968 V
    #   gamma   = (0.5846 - 0.5242) / (sqrt(0.8364 + 0.5968) - sqrt(0.8364))
    #           = 0.0604 / (1.19716 - 0.91455) = 0.0604 / 0.28261 = 0.2137 V^0.5
    #   follower: Vth0 = 0.5709 V, Vsb = 1.1389 V
    #   Vth'    = 0.5709 + 0.2137 * (sqrt(1.9753) - 0.91455)
    #           = 0.5709 + 0.2137 * 0.49090 = 0.5709 + 0.1049 = 0.6758 V
    # The simulation gives 0.6611 V. Twice the body shift (0.7513 V) or a
    # reversed one (0.4807 V) is 75 mV or more from the hand figure.
    assert json.loads((runs["all"]["out"] / "vth.json").read_text())["model"] == \
        "sky130_fd_pr__nfet_01v8_lvt"
    drop_vth0, drop_vth, drop_vsb = 0.5242, 0.5846, 0.5968
    vth0, vsb, hand = 0.5709, 1.1389, 0.6758
    gamma = (drop_vth - drop_vth0) / (math.sqrt(0.8364 + drop_vsb) - math.sqrt(0.8364))
    assert gamma == pytest.approx(0.2137, abs=1e-4)
    assert vth0 + gamma * (math.sqrt(0.8364 + vsb) - math.sqrt(0.8364)) == pytest.approx(hand, abs=1e-4)

    devices = study[TYPICAL]["devices"]
    drop, follower = devices["a2.drop"], devices["a1.follower"]
    assert (drop["vth0"], drop["vth"], drop["vsb"]) == pytest.approx((drop_vth0, drop_vth, drop_vsb), abs=1e-3)
    assert (follower["vth0"], follower["vsb"]) == pytest.approx((vth0, vsb), abs=1e-3)
    assert follower["vth"] == pytest.approx(hand, abs=0.020)
    for wrong in (vth0 + 2 * (follower["vth"] - vth0), vth0 - (follower["vth"] - vth0)):
        assert abs(wrong - hand) > 0.020


def test_stack_op_agrees_with_fixed_point(runs, study):
    for corner, result in study.items():
        stack = result["stack"]
        assert abs(result["swing_a1"] - stack["a1.follower"]) < 0.002, corner
        assert abs(result["swing_a2"] - stack["a2.drop"]) < 0.002, corner
        assert all(abs(diff) < 2.0 for diff in result["stack_diff_mv"].values())
    assert f"{study[TYPICAL]['stack']['a2.drop']:.4f}" in runs["all"]["stdout"]


def test_a2_uses_each_device_at_its_own_bias(study):
    for corner, result in study.items():
        devices = result["devices"]
        follower, drop = devices["a2.follower"], devices["a2.drop"]
        assert drop["vsb"] < follower["vsb"]
        assert drop["vth"] < follower["vth"]
        assert result["swing_a2"] == pytest.approx(
            result["vdd"] - follower["vth"] - drop["vth"], abs=1e-5)
        single = result["vdd"] - 2 * devices["a1.follower"]["vth"]
        assert result["swing_a2_single"] == pytest.approx(single, abs=1e-5)
        assert result["single_diff_mv"] == pytest.approx(
            1e3 * (result["swing_a2"] - single), abs=1e-2)
        assert result["single_diff_mv"] > 0, corner


def test_iteration_cap_one_short_fails(runs):
    run = runs["cap_short"]
    assert run["rc"] != 0
    assert f"no fixed point within {TYPICAL_ITERATIONS - 1} iterations" in run["stderr"]
    assert "a1.follower" in run["stderr"]
    assert not (run["out"] / "vth.json").exists()


def test_iteration_cap_just_enough_passes(runs, study):
    run = runs["cap_exact"]
    assert run["rc"] == 0, run["stderr"]
    result = json.loads((run["out"] / "vth.json").read_text())["corners"]
    assert list(result) == [TYPICAL]
    assert result[TYPICAL]["iterations"] == TYPICAL_ITERATIONS
    assert study[TYPICAL]["iterations"] == TYPICAL_ITERATIONS


def test_unknown_corner_fails(tmp_path):
    run = subprocess.run(["tclsh", str(SCRIPT), "-corner", "nokit_corner",
                          "-out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown corner 'nokit_corner'" in run.stderr
    assert not (tmp_path / "vth.json").exists()


def test_report_refuses_missing_corner(tmp_path):
    run = subprocess.run(["tclsh", str(SCRIPT), "-corner", TYPICAL, "-out", str(tmp_path),
                          "-rst", str(tmp_path / "vth.rst")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "-rst needs every corner" in run.stderr
    assert not (tmp_path / "vth.rst").exists()


# Limits
def test_vclk_rounding_at_10mv_steps(tmp_path):
    cases = {"1.05": "1.05", "1.0499": "1.04", "1.0501": "1.05", "0.80": "0.80", "0.7999": "0.79"}
    run = tcl(tmp_path, f"foreach volts {{{' '.join(cases)}}} {{puts [vth::round_down_10mv $volts]}}")
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == list(cases.values())


def test_stack_limit_both_ways(tmp_path):
    pairs = ["1.0 1.0019", "1.0019 1.0", "1.0 1.0021", "1.0021 1.0"]
    body = "\n".join(
        f"puts [catch {{vth::agreement check {pair}}}]" for pair in pairs)
    run = tcl(tmp_path, body)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["0", "0", "1", "1"]


def test_every_run_folder_has_the_shared_spiceinit(runs):
    found = sorted(runs["all"]["out"].glob("*/*/.spiceinit"))
    assert [path.parent.name for path in found] == ["fixed", "stack"] * len(CORNERS)
    for path in found:
        assert path.read_text() == "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
