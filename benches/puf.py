#!/usr/bin/env python3
"""Flips, preset dependence, ones and DC-prediction misses of the PUF bench.

As the bench's post it reads puf.txt and the three waveform files that
benches/puf.sp writes in the run folder, and takes VDD and vchar from
signoff's environment. It writes the miss list to puf_misses.txt beside them.
"""

import functools
import math
import os
import sys

import post
import wrdata

# Name in the file names and figures, and temperature in C, as the deck runs them
TEMPERATURES = {"27": 27, "m40": -40, "125": 125}
BASE = "27"
PRESETS = (0, 1)
# Q is read this long after the 50 % point of the CLK edge, with CLK still high
READ_DELAY = 4.0e-9
# and the preset is checked this long before it, after its switches opened
PRESET_CHECK = 0.5e-9
# P - PB is read this long after the 50 % point, as CLK reaches vchar and
# before the latch has amplified the difference
SPLIT_DELAY = 0.05e-9
LEVEL_TOLERANCE = 0.005
RAIL_SHARE = 0.1
# P and PB of one held instance may differ by their currents through 1 ohm
HOLD_TOLERANCE = 1e-3
# The current of the deck's reference nfet, in weak inversion, must rise at
# least this much from -40 to 27 C and from 27 to 125 C. It rises by an order
# of magnitude or more, while the latch current can stand still between 27
# and 125 C (at ss_100C_1v60 it moved by 0.7 %). A run that stayed at one
# temperature repeats the current to the last digit.
REFERENCE_RISE = 1.5
CONFIDENCE = 0.95
MISS_COLUMNS = "seed instance temp_c predicted answer_preset0 answer_preset1"


class PufError(Exception):
    pass


value_at = functools.partial(post.value_at, error=PufError)


# Confidence bounds

def binomial_cdf(count, trials, share):
    """Probability of at most count successes in trials at the share given."""
    return sum(math.comb(trials, k) * share ** k * (1 - share) ** (trials - k) for k in range(count + 1))


def solve(function, target, low, high):
    """The share in [low, high] at which the falling function reaches target."""
    for _ in range(200):
        middle = (low + high) / 2
        if function(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def upper_bound(count, trials, confidence=CONFIDENCE):
    """One-sided exact (Clopper-Pearson) upper bound of a share."""
    if count >= trials:
        return 1.0
    return solve(lambda share: binomial_cdf(count, trials, share), 1 - confidence, count / trials, 1.0)


def interval(count, trials, confidence=CONFIDENCE):
    """Two-sided exact (Clopper-Pearson) interval of a share."""
    tail = (1 - confidence) / 2
    lower = 0.0
    if count > 0:
        lower = solve(lambda share: binomial_cdf(count - 1, trials, share), 1 - tail, 0.0, count / trials)
    return lower, upper_bound(count, trials, 1 - tail)


# Counting

def flipped(base, other):
    """An instance flips when any of its four answers, both presets at 27 C and
    at the other temperature, differs from the rest."""
    return len(set(base) | set(other)) > 1


def preset_dependent(pair):
    return pair[0] != pair[1]


def check_lists(answers):
    lengths = {name: len(pairs) for name, pairs in answers.items()}
    if len(set(lengths.values())) > 1:
        shown = ", ".join(f"{count} at {name}" for name, count in lengths.items())
        raise PufError(f"the temperatures have different instance counts: {shown}")


def count(answers):
    """Figures of the answers {temperature name: [(preset 0 answer, preset 1 answer)]}."""
    missing = [name for name in TEMPERATURES if name not in answers]
    if missing:
        raise PufError(f"no answers at {', '.join(missing)}")
    check_lists(answers)
    instances = len(answers[BASE])
    figures = {}
    for name in TEMPERATURES:
        if name == BASE:
            continue
        flips = sum(flipped(base, other) for base, other in zip(answers[BASE], answers[name]))
        figures[f"flip_{name}"] = flips / instances
        figures[f"flip_{name}_upper95"] = upper_bound(flips, instances)
    for name in TEMPERATURES:
        figures[f"preset_dependent_{name}"] = sum(preset_dependent(pair) for pair in answers[name])
    ones = sum(sum(pair) for pair in answers[BASE])
    trials = len(PRESETS) * instances
    figures["ones"] = ones / trials
    figures["ones_lower95"], figures["ones_upper95"] = interval(ones, trials)
    return figures


# Operating points

def parse_ops(path, instances):
    """Returns the marked instances, {temperature name: [(p, pb, tie nA, sink uA)]}
    and {temperature name: reference current nA} from the deck's lines:
    instances N, marked I, op TEMP I P PB TIE SINK, reference TEMP NA."""
    names = {celsius: name for name, celsius in TEMPERATURES.items()}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as fault:
        raise PufError(f"cannot read {path}: {fault.strerror}")
    declared = None
    marked = []
    ops = {name: {} for name in TEMPERATURES}
    references = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        where = f"{path} line {number}"
        try:
            if fields[:1] == ["instances"] and len(fields) == 2 and declared is None:
                declared = int(fields[1])
            elif fields[:1] == ["marked"] and len(fields) == 2:
                marked.append(int(fields[1]))
            elif fields[:1] == ["reference"] and len(fields) == 3:
                celsius, value = int(fields[1]), float(fields[2])
                if celsius not in names or names[celsius] in references or not math.isfinite(value):
                    raise ValueError
                references[names[celsius]] = value
            elif fields[:1] == ["op"] and len(fields) == 7:
                celsius, instance = int(fields[1]), int(fields[2])
                values = tuple(float(field) for field in fields[3:])
                if celsius not in names:
                    raise PufError(f"{where}: {celsius} C is not one of the bench's temperatures")
                if not all(math.isfinite(value) for value in values):
                    raise PufError(f"{where}: a value is not finite")
                if instance in ops[names[celsius]]:
                    raise PufError(f"{where}: instance {instance} at {celsius} C a second time")
                ops[names[celsius]][instance] = values
            else:
                raise ValueError
        except ValueError:
            raise PufError(f"{where}: cannot read '{line.strip()[:60]}'")

    if declared is None:
        raise PufError(f"{path} does not give the deck's instance count")
    if declared != instances:
        raise PufError(f"{path}: the deck ran {declared} instances, not {instances}")
    for name, found in ops.items():
        if sorted(found) != list(range(instances)):
            raise PufError(f"{path}: {len(found)} operating points at {TEMPERATURES[name]} C, "
                           f"not one for each of the {instances} instances")
    for instance in marked:
        if not 0 <= instance < instances:
            raise PufError(f"{path}: the marked instance {instance} is not in the deck")
    missing = [str(TEMPERATURES[name]) for name in TEMPERATURES if name not in references]
    if missing:
        raise PufError(f"{path}: no reference current at {', '.join(missing)} C")
    return marked, {name: [found[i] for i in range(instances)] for name, found in ops.items()}, references


def check_ops(ops, references):
    """P and PB must be held together, and the reference current must rise
    from -40 to 27 C and on to 125 C. Returns the mean latch current in uA at
    each temperature."""
    latch = {}
    for name, rows in ops.items():
        for instance, (p, pb, _, _) in enumerate(rows):
            if abs(p - pb) > HOLD_TOLERANCE:
                raise PufError(f"P and PB of xi{instance} are {p:.4f} V and {pb:.4f} V at "
                               f"{TEMPERATURES[name]} C, so they were not held at the operating point")
        latch[name] = sum(row[3] for row in rows) / len(rows)
    for colder, warmer in (("m40", "27"), ("27", "125")):
        if not references[warmer] >= REFERENCE_RISE * references[colder] > 0:
            raise PufError(f"the reference current is {references[colder]:.6g} nA at {TEMPERATURES[colder]} C "
                           f"and {references[warmer]:.6g} nA at {TEMPERATURES[warmer]} C, less than a rise of "
                           f"{REFERENCE_RISE:g} times, so the temperature did not change")
    return latch


def predicted(tie_na):
    """A current from P to PB means PB sinks more, so PB falls and Q answers 0."""
    return 0 if tie_na > 0 else 1


# Waveforms

def columns_wanted(instances):
    outputs = [f"v(q{i})" for i in range(instances)] + [f"v(qn{i})" for i in range(instances)]
    nodes = [f"v(xi{i}.{node})" for i in range(instances) for node in ("p", "pb")]
    return ["time", "v(clk)", "v(force)"] + outputs + nodes


def edges(columns, vchar):
    """The 50 % time of each CLK pulse, whose peak must be vchar."""
    time, clock = columns["time"], columns["v(clk)"]
    found = []
    rises = post.crossings(time, clock, 0.25 * vchar, rising=True)
    falls = post.crossings(time, clock, 0.25 * vchar, rising=False)
    if len(rises) != len(falls):
        raise PufError("a CLK pulse has no falling edge in the record")
    for rise, fall in zip(rises, falls):
        peak = max(value for t, value in zip(time, clock) if rise <= t <= fall)
        if abs(peak - vchar) > LEVEL_TOLERANCE:
            raise PufError(f"a CLK pulse peaks at {peak:.4f} V, not vchar ({vchar} V)")
        found.append(post.crossing(time, clock, peak / 2, 0.0, fall, True, last=True))
    return found


def settled(q, q_n, vdd):
    """Q within 10 % of VDD of a rail, and Q_N within as much of the other."""
    rail = vdd if q > vdd / 2 else 0.0
    return abs(q - rail) <= RAIL_SHARE * vdd and abs(q_n - (vdd - rail)) <= RAIL_SHARE * vdd


def read_answers(columns, instances, vdd, vchar, celsius):
    """Returns [(answer after preset 0, after preset 1)], [(P - PB in V just
    after the edge, after preset 0 and after preset 1)] and the count of
    answers whose Q and Q_N were not at opposite rails."""
    time = columns["time"]
    found = edges(columns, vchar)
    presets = [1 if value_at(time, columns["v(force)"], at) > vdd / 2 else 0 for at in found]
    if sorted(presets) != list(PRESETS):
        raise PufError(f"at {celsius} C the CLK pulses follow presets {presets}, not one of each of {list(PRESETS)}")

    answers = [[None, None] for _ in range(instances)]
    splits = [[None, None] for _ in range(instances)]
    unsettled = 0
    for at, preset in zip(found, presets):
        read = at + READ_DELAY
        if value_at(time, columns["v(clk)"], read) < vchar - LEVEL_TOLERANCE:
            raise PufError(f"at {celsius} C CLK is no longer high {READ_DELAY * 1e9:g} ns after the edge")
        for i in range(instances):
            q = columns[f"v(q{i})"]
            before = value_at(time, q, at - PRESET_CHECK)
            if abs(before - preset * vdd) > RAIL_SHARE * vdd:
                raise PufError(f"at {celsius} C q{i} is at {before:.3f} V before the edge, "
                               f"so the preset {preset} was not held")
            level = value_at(time, q, read)
            answers[i][preset] = 1 if level > vdd / 2 else 0
            if not settled(level, value_at(time, columns[f"v(qn{i})"], read), vdd):
                unsettled += 1
            split = at + SPLIT_DELAY
            splits[i][preset] = (value_at(time, columns[f"v(xi{i}.p)"], split)
                                 - value_at(time, columns[f"v(xi{i}.pb)"], split))
    return [tuple(pair) for pair in answers], [tuple(pair) for pair in splits], unsettled


def split_figures(splits, marked):
    """P - PB in mV as CLK reaches vchar, over both presets: its mean and, for
    the marked instances, their own. A negative split means P falls first, so
    Q answers 1. The preset pull is how far the split moves from preset 0 to
    preset 1, averaged over the instances."""
    figures = {}
    for name, pairs in splits.items():
        figures[f"split_{name}_mv"] = 1e3 * sum(sum(pair) for pair in pairs) / (2 * len(pairs))
        figures[f"preset_pull_{name}_mv"] = 1e3 * sum(pair[1] - pair[0] for pair in pairs) / len(pairs)
        for instance in marked:
            figures[f"split_{name}_xi{instance}_mv"] = 1e3 * sum(splits[name][instance]) / 2
    return figures


# Misses

def misses(answers, ops, seed):
    """Rows of the miss list: every instance and temperature at which either
    transient answer differs from the DC prediction."""
    rows = []
    for name, celsius in TEMPERATURES.items():
        for instance, (pair, op) in enumerate(zip(answers[name], ops[name])):
            guess = predicted(op[2])
            if any(answer != guess for answer in pair):
                rows.append(f"{seed} xi{instance} {celsius} {guess} {pair[0]} {pair[1]}")
    return rows


def imbalance(ops, marked):
    figures = {}
    for name, rows in ops.items():
        figures[f"imbalance_{name}_na"] = sum(row[2] for row in rows) / len(rows)
        for instance in marked:
            figures[f"imbalance_{name}_xi{instance}_na"] = rows[instance][2]
    return figures


def report(args, path, vdd, vchar):
    folder = os.path.dirname(path) or "."
    marked, ops, references = parse_ops(path, args.instances)
    check_ops(ops, references)
    answers = {}
    splits = {}
    unsettled = 0
    for name, celsius in TEMPERATURES.items():
        columns = wrdata.read(os.path.join(folder, f"puf_{name}.txt"), columns_wanted(args.instances), PufError)
        answers[name], splits[name], count_unsettled = read_answers(columns, args.instances, vdd, vchar, celsius)
        unsettled += count_unsettled

    figures = count(answers)
    rows = misses(answers, ops, os.environ.get("SIGNOFF_SEED", "-"))
    figures["misses"] = len(rows)
    figures["unsettled"] = unsettled
    figures.update(imbalance(ops, marked))
    figures.update(split_figures(splits, marked))

    listing = "\n".join([MISS_COLUMNS] + rows) + "\n"
    try:
        with open(os.path.join(folder, "puf_misses.txt"), "w") as handle:
            handle.write(listing)
    except OSError as fault:
        raise PufError(f"cannot write the miss list in {folder}: {fault.strerror}")
    post.print_figures(figures)
    print(listing, end="")


def main(argv=None):
    return post.run(argv, __doc__, report, tool="puf", error=PufError, record="puf.txt", clock="vchar",
                    options={"--instances": {"type": int, "default": 64}})


if __name__ == "__main__":
    sys.exit(main())
