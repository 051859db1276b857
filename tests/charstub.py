"""The characteriser's table code on the ideal cells of tests/cases/char/fake_spice.tcl, and stubbed ngspice answers."""
import pytest

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def output_table_body(family, call, settings=""):
    """Tcl that runs one output table at one slew and one load and prints its timing."""
    return (f"set {family}::slews {{0.01}}\nset {family}::loads {{0.0005}}\n{settings}\n"
            f"set table [{call}]\n"
            f"foreach key {{{' '.join(TIMING)}}} {{\n"
            "    puts \"$key [dict get $table $key]\"\n"
            "}")


def check_ideal_timing(result, delay):
    """The fake's delay, and 20 % to 80 % of its 50 ps ramp for the transition."""
    assert result.returncode == 0, result.stderr
    figures = {key: float(value) for key, value in (line.split() for line in result.stdout.splitlines())}
    assert set(figures) == set(TIMING)
    assert figures["cell_rise"] == pytest.approx(delay, abs=1e-6)
    assert figures["cell_fall"] == pytest.approx(delay, abs=1e-6)
    assert figures["rise_transition"] == pytest.approx(0.03, abs=1e-6)
    assert figures["fall_transition"] == pytest.approx(0.03, abs=1e-6)


def leakage_answer(index, power, vectors):
    """ngspice's answer to the leakage print of copy index: the power, then each vector."""
    names = " ".join(f"v({name}{index})" for name in vectors)
    command = f"print -(1.80 * i(vpwr{index}) + 1.80 * i(vpb{index})) {names}"
    return (f"ngspice 12 -> {command}\n"
            f"-(1.80*i(vpwr{index}) + 1.80 * i(vpb{index})) = {power}\n"
            + "".join(f"v({name}{index}) = {value}\n" for name, value in vectors.items()))


def stubbed_leakage_body(answers, op, call):
    """Tcl that answers op with op and each print by its copy's answer, then runs call."""
    return "\n".join(
        [f"set op {{{op}}}", "set answers {}"]
        + [f"dict set answers {index} {{{text}}}" for index, text in answers.items()]
        + ["proc spice::ask {session command} {",
           "    if {$command eq \"op\"} { return $::op }",
           "    regexp {i\\(vpwr(\\d+)\\)} $command -> index",
           "    return [dict get $::answers $index]",
           "}",
           f"dict for {{state power}} [dict get [{call}] leakage] {{",
           "    puts \"$state $power\"",
           "}"])
