"""The PUF bench: its flip counter and bounds, its post on records made here, and
ngspice runs of the 2-instance deck (planted reset, forced offsets)."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import spiceinit

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "puf.py"
GENERATOR = ROOT / "benches" / "puf_deck.tcl"
CASES = ROOT / "tests" / "cases" / "puf"
sys.path.insert(0, str(ROOT / "benches"))
import puf  # noqa: E402

VDD = 1.8
VCHAR = 1.01
STEP = 0.05e-9
STOP = 19.5e-9
# CLK edges, preset windows and the force change, as benches/puf_deck.tcl writes them
EDGES = [4.0e-9, 14.0e-9]
WINDOWS = [(0.5e-9, 2.6e-9), (10.5e-9, 12.6e-9)]
FORCE_CHANGE = 10.25e-9
# mean latch current in uA at each temperature, as the schematic gives at tt
LATCH = {27: 139.5, -40: 155.3, 125: 120.4}
# current of the deck's reference nfet in nA, of the order the kit gives at tt
REFERENCE = {27: 0.05, -40: 0.002, 125: 3.0}


def ramp(t, start, width, low, high):
    if t <= start:
        return low
    if t >= start + width:
        return high
    return low + (high - low) * (t - start) / width


# Records drawn here in the deck's form

def clock(t, peak=VCHAR, pulses=2):
    for edge in EDGES[:pulses]:
        if edge <= t <= edge + 5e-9:
            return min(ramp(t, edge, 0.1e-9, 0, peak), ramp(t, edge + 4.9e-9, 0.1e-9, peak, 0))
    return 0.0


def force(t, presets=(0, 1)):
    return ramp(t, FORCE_CHANGE, 0.1e-9, presets[0] * VDD, presets[1] * VDD)


def q_wave(answers, presets=(0, 1), held=(None, None), settle=0.3e-9):
    """Q of one instance: forced to each preset in its window, held there (or
    at held[k] once released), and moved to answers[k] settle after edge k."""
    def q(t):
        value = 0.9
        for k, (start, stop) in enumerate(WINDOWS):
            if t >= start:
                value = presets[k] * VDD
            if t >= stop and held[k] is not None:
                value = held[k]
            if t >= EDGES[k] + settle:
                value = ramp(t, EDGES[k] + settle, 0.2e-9, value, answers[k] * VDD)
        return value
    return q


def split_wave(splits):
    """P - PB of one instance: splits[k] (V) from the 50 % point of edge k on,
    with PB at VDD."""
    def difference(t):
        value = 0.0
        for k, edge in enumerate(EDGES):
            if t >= edge + 0.05e-9 - STEP / 2:
                value = splits[k]
        return value
    return difference


def write_waves(path, instances, peak=VCHAR, pulses=2, presets=(0, 1), splits=None, complements=None):
    """instances: one Q function each; complements: Q_N functions, VDD - Q
    unless given; splits: P - PB after each edge, one pair each."""
    if splits is None:
        splits = [(0.0, 0.0)] * len(instances)
    if complements is None:
        complements = [None] * len(instances)
    complements = [(lambda t, q=q: VDD - q(t)) if q_n is None else q_n for q, q_n in zip(instances, complements)]
    differences = [split_wave(pair) for pair in splits]
    lines = [" ".join(puf.columns_wanted(len(instances)))]
    for k in range(int(round(STOP / STEP)) + 1):
        t = k * STEP
        nodes = [level for difference in differences for level in (VDD + difference(t), VDD)]
        row = ([t, clock(t, peak, pulses), force(t, presets)] + [q(t) for q in instances]
               + [q_n(t) for q_n in complements] + nodes)
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_ops(path, ties, latch=LATCH, declared=None, marked=(0,), p=1.49993, pb=None, skip=(),
              reference=REFERENCE):
    """ties: {celsius: [tie nA of each instance]}."""
    instances = len(next(iter(ties.values())))
    lines = [f"instances {instances if declared is None else declared}"]
    lines += [f"marked {i}" for i in marked]
    for celsius, currents in ties.items():
        if celsius in skip:
            continue
        for i, tie in enumerate(currents):
            lines.append(f"op {celsius} {i} {p} {p if pb is None else pb} {tie} {latch[celsius]}")
        if celsius in reference:
            lines.append(f"reference {celsius} {reference[celsius]}")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_run(folder, answers, ties=None, splits=None, **ops):
    """A run folder from answers {celsius: [(after preset 0, after preset 1)]}
    and, if given, splits {celsius: [(P - PB after preset 0, after preset 1)]}."""
    folder.mkdir(parents=True, exist_ok=True)
    if ties is None:
        ties = {celsius: [-500.0 if pair[0] else 500.0 for pair in pairs] for celsius, pairs in answers.items()}
    write_ops(folder / "puf.txt", ties, **ops)
    for name, celsius in puf.TEMPERATURES.items():
        write_waves(folder / f"puf_{name}.txt", [q_wave(pair) for pair in answers[celsius]],
                    splits=None if splits is None else splits[celsius])
    return folder


def measure(folder, instances=2, seed=None):
    env = {"PATH": os.environ["PATH"]}
    if seed is not None:
        env["SIGNOFF_SEED"] = str(seed)
    command = [sys.executable, str(SCRIPT), str(folder / "puf.txt"), "--vdd", str(VDD),
               "--vchar", str(VCHAR), "--instances", str(instances)]
    result = subprocess.run(command, capture_output=True, text=True, env=env)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result, {name: float(value) for name, value in figures.items()}


def steady(pairs):
    return {27: pairs, -40: pairs, 125: pairs}


# Flip counter

def test_instance_that_differs_only_between_presets_is_flipped():
    answers = {"27": [(0, 1), (1, 1)], "m40": [(0, 1), (1, 1)], "125": [(1, 1), (1, 1)]}
    figures = puf.count(answers)
    assert figures["flip_m40"] == 0.5
    assert figures["flip_125"] == 0.5
    assert figures["preset_dependent_27"] == 1
    assert figures["preset_dependent_m40"] == 1
    assert figures["preset_dependent_125"] == 0


@pytest.mark.parametrize("base, other", [((1, 1), (0, 0)), ((0, 0), (1, 1))])
def test_flip_is_counted_in_both_directions(base, other):
    answers = {"27": [base, (1, 1)], "m40": [other, (1, 1)], "125": [base, (1, 1)]}
    figures = puf.count(answers)
    assert figures["flip_m40"] == 0.5
    assert figures["flip_125"] == 0.0


@pytest.mark.parametrize("longer", ["27", "m40"])
def test_unequal_answer_lists_fail_in_both_orders(longer):
    answers = {name: [(1, 1), (0, 0)] for name in puf.TEMPERATURES}
    answers[longer] = answers[longer] + [(1, 1)]
    with pytest.raises(puf.PufError, match="different instance counts"):
        puf.count(answers)


def test_missing_temperature_fails_the_counter():
    with pytest.raises(puf.PufError, match="no answers at m40"):
        puf.count({"27": [(1, 1)], "125": [(1, 1)]})


def test_ones_counts_both_presets_at_27_only():
    answers = {"27": [(1, 0), (1, 1)], "m40": [(0, 0), (0, 0)], "125": [(0, 0), (0, 0)]}
    assert puf.count(answers)["ones"] == 0.75


# Bounds

def test_upper_bound_at_0_of_64():
    # (1 - p)^64 = 0.05
    assert puf.upper_bound(0, 64) == pytest.approx(1 - 0.05 ** (1 / 64), abs=1e-9)
    assert puf.upper_bound(0, 64) == pytest.approx(0.04573, abs=1e-5)


def test_upper_bound_at_2_of_64():
    # (1 - p)^64 + 64 p (1 - p)^63 + 2016 p^2 (1 - p)^62 = 0.05 at p = 0.09512
    assert puf.upper_bound(2, 64) == pytest.approx(0.09512, abs=1e-5)
    p = 0.09512
    assert (1 - p) ** 64 + 64 * p * (1 - p) ** 63 + 2016 * p ** 2 * (1 - p) ** 62 == pytest.approx(0.05, abs=1e-4)


def test_upper_bound_of_a_full_count_is_one():
    assert puf.upper_bound(64, 64) == 1.0


@pytest.mark.parametrize("count, trials", [(64, 128), (0, 128), (128, 128), (30, 128)])
def test_ones_interval_holds_2_5_percent_in_each_tail(count, trials):
    lower, upper = puf.interval(count, trials)
    assert lower <= count / trials <= upper
    if count > 0:
        assert 1 - puf.binomial_cdf(count - 1, trials, lower) == pytest.approx(0.025, abs=1e-9)
    else:
        assert lower == 0.0
    if count < trials:
        assert puf.binomial_cdf(count, trials, upper) == pytest.approx(0.025, abs=1e-9)
    else:
        assert upper == 1.0


def test_ones_interval_is_symmetric_about_one_half():
    lower, upper = puf.interval(64, 128)
    assert lower == pytest.approx(1 - upper, abs=1e-9)
    assert lower == pytest.approx(0.4103, abs=1e-4)


# Post on records made here

def test_clean_run_gives_its_figures_and_writes_the_miss_list(tmp_path):
    answers = {27: [(1, 1), (0, 0)], -40: [(1, 1), (0, 1)], 125: [(0, 0), (0, 0)]}
    ties = {27: [-800.0, 900.0], -40: [-700.0, 100.0], 125: [-600.0, 1000.0]}
    folder = write_run(tmp_path / "run", answers, ties)
    result, figures = measure(folder, seed=7)
    assert result.returncode == 0, result.stderr
    assert figures["flip_m40"] == 0.5
    assert figures["flip_125"] == 0.5
    assert figures["preset_dependent_m40"] == 1
    assert figures["ones"] == 0.5
    assert figures["misses"] == 2
    assert figures["imbalance_27_na"] == pytest.approx(50.0)
    assert figures["imbalance_m40_xi0_na"] == pytest.approx(-700.0)
    listing = (folder / "puf_misses.txt").read_text().splitlines()
    assert listing[1:] == ["7 xi1 -40 0 0 1", "7 xi0 125 1 0 0"]
    assert "7 xi0 125 1 0 0" in result.stdout


def test_split_and_preset_pull_by_hand(tmp_path):
    # xi0: P 4 mV under PB after preset 0 and 2 mV under after preset 1;
    # xi1: 6 mV over, then 10 mV over. Mean of the four: (-4 - 2 + 6 + 10) / 4 = 2.5 mV,
    # pull: ((-2 + 4) + (10 - 6)) / 2 = 3 mV, and xi0's own: -3 mV.
    answers = steady([(1, 1), (0, 0)])
    splits = {celsius: [(-0.004, -0.002), (0.006, 0.010)] for celsius in answers}
    splits[125] = [(0.002, -0.004), (0.0, 0.0)]
    folder = write_run(tmp_path / "run", answers, splits=splits)
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    assert figures["split_27_mv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["preset_pull_m40_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["split_m40_xi0_mv"] == pytest.approx(-3.0, abs=1e-6)
    # the pull keeps its sign, so a preset that pushes the other way reads negative
    assert figures["preset_pull_125_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["split_125_mv"] == pytest.approx(-0.5, abs=1e-6)


def test_waveform_without_p_and_pb_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    path = folder / "puf_125.txt"
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = len(rows[0]) - 4
    path.write_text("\n".join(" ".join(row[:keep]) for row in rows) + "\n")
    result, _ = measure(folder)
    assert result.returncode == 2
    assert "v(xi0.p)" in result.stderr


@pytest.mark.parametrize("tie, predicted", [(1.0, 0), (-1.0, 1)])
def test_prediction_sense(tie, predicted):
    assert puf.predicted(tie) == predicted


@pytest.mark.parametrize("celsius, value, passes", [
    # -40 C must be at most 27 C's 0.05 nA over 1.5, 125 C at least 1.5 times it
    (-40, 0.0333, True), (-40, 0.0334, False), (125, 0.0751, True), (125, 0.0749, False),
])
def test_reference_current_just_inside_and_past_its_rise(tmp_path, celsius, value, passes):
    reference = dict(REFERENCE)
    reference[celsius] = value
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), reference=reference)
    result, figures = measure(folder)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert f"{celsius} C" in result.stderr and "temperature did not change" in result.stderr
        assert figures == {}


def test_reference_that_falls_with_temperature_fails(tmp_path):
    # the cold and hot values exchanged
    reference = {27: REFERENCE[27], -40: REFERENCE[125], 125: REFERENCE[-40]}
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), reference=reference)
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "temperature did not change" in result.stderr and figures == {}


def test_missing_reference_current_fails(tmp_path):
    reference = {27: REFERENCE[27], -40: REFERENCE[-40]}
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), reference=reference)
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "no reference current at 125 C" in result.stderr and figures == {}


@pytest.mark.parametrize("pb, passes", [(1.49993 + 0.0009, True), (1.49993 + 0.0011, False)])
def test_held_levels_just_inside_and_past_their_tolerance(tmp_path, pb, passes):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), pb=pb)
    result, _ = measure(folder)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "were not held" in result.stderr


@pytest.mark.parametrize("offset, passes", [(0.004, True), (0.006, False), (-0.006, False)])
def test_clock_peak_just_inside_and_past_vchar(tmp_path, offset, passes):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_125.txt", [q_wave((1, 1)), q_wave((0, 0))], peak=VCHAR + offset)
    result, _ = measure(folder)
    assert (result.returncode == 0) == passes, result.stderr


@pytest.mark.parametrize("held, passes", [(0.17, True), (0.19, False)])
def test_preset_just_inside_and_past_its_rail_share(tmp_path, held, passes):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_m40.txt", [q_wave((1, 1), held=(held, None)), q_wave((0, 0))])
    result, _ = measure(folder)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "preset 0 was not held" in result.stderr


def test_answer_read_while_clock_is_high(tmp_path):
    # an answer that settles after the read is not seen; one before it is
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_27.txt", [q_wave((1, 1), settle=3.7e-9), q_wave((0, 0), settle=3.9e-9)])
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    assert figures["ones"] == 0.5
    write_waves(folder / "puf_27.txt", [q_wave((1, 1), settle=4.2e-9), q_wave((0, 0))])
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    assert figures["ones"] == 0.25


def test_answer_between_the_rails_counts_as_unsettled(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_27.txt", [q_wave((0.6, 1)), q_wave((0, 0))])
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    # 1.08 V is above half of VDD, so the answer reads as 1
    assert figures["unsettled"] == 1
    assert figures["ones"] == 0.5


@pytest.mark.parametrize("q_n, unsettled", [(0.17, 0), (0.19, 2), (1.80, 2)])
def test_q_n_just_inside_past_its_rail_share_and_equal_to_q(tmp_path, q_n, unsettled):
    # xi0 answers 1 at both edges, and from the first edge on its Q_N sits at
    # q_n instead of 0 V, so both readings count; 10 % of 1.8 V is 0.18 V
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_m40.txt", [q_wave((1, 1)), q_wave((0, 0))],
                complements=[lambda t: q_n if t > EDGES[0] + 1e-9 else VDD - q_wave((1, 1))(t), None])
    result, figures = measure(folder)
    assert result.returncode == 0, result.stderr
    assert figures["unsettled"] == unsettled


def test_missing_preset_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_125.txt", [q_wave((1, 1), presets=(0, 0)), q_wave((0, 0), presets=(0, 0))],
                presets=(0, 0))
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "not one of each" in result.stderr and figures == {}


def test_missing_clock_pulse_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_125.txt", [q_wave((1, 1)), q_wave((0, 0))], pulses=1)
    result, _ = measure(folder)
    assert result.returncode == 2
    assert "presets [0]" in result.stderr


@pytest.mark.parametrize("name", ["puf.txt", "puf_m40.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    (folder / name).unlink()
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "cannot read" in result.stderr and "Traceback" not in result.stderr
    assert figures == {}


def test_missing_temperature_in_the_operating_points_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), skip=(125,))
    result, _ = measure(folder)
    assert result.returncode == 2
    assert "0 operating points at 125 C" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("ops_garbled.txt", "line 5: cannot read"),
    ("ops_unknown_temperature.txt", "line 4: 25 C is not one"),
    ("ops_repeated.txt", "line 4: instance 0 at 27 C a second time"),
])
def test_garbled_operating_point_line_fails(tmp_path, case, message):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    shutil.copy(CASES / case, folder / "puf.txt")
    result, figures = measure(folder)
    assert result.returncode == 2
    assert message in result.stderr and figures == {}


def test_garbled_answer_line_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    shutil.copy(CASES / "waves_garbled.txt", folder / "puf_27.txt")
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "puf_27.txt line 4: not a number" in result.stderr and figures == {}


@pytest.mark.parametrize("declared, instances, message", [
    (3, 2, "ran 3 instances, not 2"),
    (2, 64, "ran 2 instances, not 64"),
])
def test_instance_count_other_than_the_decks_fails(tmp_path, declared, instances, message):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]), declared=declared)
    result, _ = measure(folder, instances=instances)
    assert result.returncode == 2
    assert message in result.stderr


def test_waveform_with_another_instance_count_fails(tmp_path):
    folder = write_run(tmp_path / "run", steady([(1, 1), (0, 0)]))
    write_waves(folder / "puf_m40.txt", [q_wave((1, 1)), q_wave((0, 0)), q_wave((1, 1))])
    result, _ = measure(folder)
    assert result.returncode == 2
    assert "column 6 is v(q2), not v(qn0)" in result.stderr


# Deck and generator

def generate(*arguments):
    result = subprocess.run(["tclsh", str(GENERATOR), *arguments], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_generator_writes_64_instances_and_names_itself():
    deck = generate()
    assert deck.splitlines()[1] == "* Written by benches/puf_deck.tcl."
    assert sum(line.startswith("XI") for line in deck.splitlines()) == 64


def test_deck_writes_the_columns_the_post_reads():
    lines = [line for line in generate("2").splitlines() if line.startswith("wrdata ")]
    assert [line.split()[1] for line in lines] == [f"puf_{name}.txt" for name in puf.TEMPERATURES]
    for line in lines:
        assert ["time"] + line.split()[2:] == puf.columns_wanted(2)


def test_deck_sets_each_temperature_by_option_and_never_resets():
    deck = generate("2")
    assert re.findall(r"^option temp = (\S+)$", deck, re.MULTILINE) == ["27", "-40", "125"]
    assert not re.search(r"^\s*reset\b", deck, re.MULTILINE)


@pytest.mark.parametrize("count", ["1", "many"])
def test_generator_refuses_bad_instance_count(count):
    result = subprocess.run(["tclsh", str(GENERATOR), count], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "INSTANCES" in result.stderr


# ngspice runs of the 2-instance deck on the nominal schematic

DELTA = 0.02


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl")
    result = subprocess.run(["tclsh", "gen/cdl.tcl", str(out), "sapuf_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return (out / "sapuf_1.cdl").read_text()


def with_offset(netlist, delta):
    """N6's gate on VPWR - delta."""
    lines = netlist.splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("XN6 "))
    fields = lines[index].split()
    assert fields[1:5] == ["Y", "VPWR", "S", "VNB"], lines[index]
    fields[2] = "N6G"
    lines[index] = " ".join(fields)
    lines.insert(lines.index(".ends sapuf_1"), f"VOFFSET VPWR N6G {delta}")
    return "\n".join(lines) + "\n"


def header(netlist_path):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    return [f".lib {library} tt", f".param vdd={VDD} vchar={VCHAR}", f".include {netlist_path}"]


def run_deck(folder, title, body, netlist):
    """Returns the run folder and ngspice's output."""
    folder.mkdir(parents=True)
    (folder / "sapuf_1.cdl").write_text(netlist)
    deck = "\n".join([title] + header(folder / "sapuf_1.cdl") + [body]) + "\n"
    (folder / "run.sp").write_text(deck)
    spiceinit.write(folder)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert "error" not in log.lower(), log[-2000:]
    return folder, log


def body_of(deck):
    return "\n".join(deck.splitlines()[1:])


@pytest.fixture(scope="module")
def offset_runs(tmp_path_factory, schematic):
    """The 2-instance deck with N6's gate DELTA below VPWR and DELTA above it."""
    out = tmp_path_factory.mktemp("offset")
    body = body_of(generate("2"))
    return {sign: run_deck(out / name, f"* sapuf_1 with N6's gate at VPWR - {sign * DELTA}", body,
                           with_offset(schematic, sign * DELTA))[0]
            for sign, name in ((1, "weak_n6"), (-1, "strong_n6"))}


@pytest.mark.parametrize("sign, answer", [(1, 1), (-1, 0)])
def test_prediction_and_transient_agree_on_a_forced_offset(offset_runs, sign, answer):
    # A weaker N6 lets PB sink less, so P falls and Q answers 1
    result, figures = measure(offset_runs[sign])
    assert result.returncode == 0, result.stderr
    assert figures["misses"] == 0
    assert figures["ones"] == answer
    assert figures["flip_m40"] == 0 and figures["flip_125"] == 0
    for name in puf.TEMPERATURES:
        assert puf.predicted(figures[f"imbalance_{name}_xi0_na"]) == answer


def test_imbalance_agrees_with_a_plain_operating_point(tmp_path, offset_runs, schematic):
    """P and PB each on its own source at vhold, no switches, at 27 C."""
    body = "\n".join([
        "VDD vdd 0 {vdd}",
        "VCLK clk 0 {vchar}",
        "VP p 0 {vdd - 0.3}",
        "VPB pb 0 {vdd - 0.3}",
        "XI0 clk 0 0 vdd vdd q0 qn0 sapuf_1",
        "VQ xi0.p p 0",
        "VQB xi0.pb pb 0",
        ".control",
        "option temp = 27",
        "op",
        "let tie_na = (i(vq) - i(vqb)) * 1e9 / 2",
        "print tie_na",
        ".endc",
        ".end",
    ])
    _, log = run_deck(tmp_path / "op", "* sapuf_1 tie current at a plain operating point", body,
                      with_offset(schematic, DELTA))
    plain = float(re.search(r"^tie_na = (\S+)$", log, re.MULTILINE).group(1))
    _, figures = measure(offset_runs[1])
    assert plain < 0
    assert figures["imbalance_27_xi0_na"] == pytest.approx(plain, rel=0.02)


def test_reset_before_the_cold_run_fails_the_bench(tmp_path, schematic):
    """R8: reset puts the temperature back to 27 C and keeps the mismatch."""
    lines = generate("2").splitlines()
    index = lines.index("option temp = -40")
    lines.insert(index + 1, "reset")
    title = "* deliberate test bug: a reset after option temp = -40 puts the cold run back at 27 C"
    folder, _ = run_deck(tmp_path / "reset", title, "\n".join(lines[1:]), with_offset(schematic, DELTA))
    result, figures = measure(folder)
    assert result.returncode == 2
    assert "-40 C" in result.stderr and "temperature did not change" in result.stderr
    assert figures == {}
