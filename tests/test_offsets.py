"""Offset share study tests"""

import csv
import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import offsets  # noqa: E402
from offsets import (ALL, GROUPS, NONE, Group, Stats, StudyError, check_inert, check_parts, config_text,  # noqa: E402
                     largest, members, mos_instances, part_sigma, read_row_values, read_samples, residual, rewrite,
                     shares, statistics_of)
from kaolin.tables import Mismatch  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offsets"
NETLIST = CASES / "netlist.spice"
CORNER = "ss_cold"
COUNT = 4

# Case groups of the case netlist
PAIR = Group("pair", "input pair", ("amp.XMP1", "amp.XMP2"), True)
LOAD = Group("load", "mirror load", ("amp.XMN1", "amp.XMN2"), True)
REST = Group("rest", "tail and follower", ("amp.XMT", "follow.*"), True)
CASE_GROUPS = (PAIR, LOAD, REST)


def deck_output(offset_mv):
    """Return the case's ngspice output with its offset_mv line set to a value.

    deck_output.txt is ngspice's output of sample 1 of the op bench at
    ss_cold, from signoff sim signoff/blh.toml op --schematic on the netlist
    of commit 0ff2394. The project ignores *.log files, so the case keeps it
    under another name.
    """
    lines = (CASES / "deck_output.txt").read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("offset_mv = "))
    lines[index] = f"offset_mv = {offset_mv}"
    return "\n".join(lines) + "\n"


def write_run(folder, nominal, values, row_values=None):
    """Lay out one run folder as signoff sim leaves it, with values.csv holding the row's statistic."""
    runs = folder / "spec" / "op"
    for name, value in [(CORNER, nominal)] + [(f"{CORNER}_sample_{index}", value)
                                             for index, value in enumerate(values, start=1)]:
        (runs / name).mkdir(parents=True, exist_ok=True)
        (runs / name / "run.log").write_text(deck_output(value) if isinstance(value, float) else value)
    if row_values is None:
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        row_values = (mean - 3 * sigma, mean + 3 * sigma)
    where = f"{CORNER}, 3sigma of {len(values)} samples"
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["supply_current", CORNER, "0.701", "uA", "schematic"])
        for value in row_values:
            writer.writerow([offsets.ROW, where, repr(value), "mV", "schematic"])
    (folder / offsets.RECORD).write_text('{"command": "case", "commit": "0ff2394", "seconds": 1.0, "status": 0}\n')


# Reading signoff's output

def test_samples_are_read_in_order(tmp_path):
    write_run(tmp_path, 4.3395, [10.43, -1.5, 2.25, 7.0])
    nominal, values = read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)
    print(nominal, values)
    assert nominal == 4.3395
    assert values == [10.43, -1.5, 2.25, 7.0]


@pytest.mark.parametrize("line", ["offset_mv = nan", "offset_mv = 4.3x", "offset_mv = ", "offset_mv = 1_000",
                                  "offset_mv = inf"])
def test_garbled_value_of_a_sample_fails(tmp_path, line):
    write_run(tmp_path, 4.3395, [10.43, -1.5, 2.25, 7.0])
    log = tmp_path / "spec" / "op" / f"{CORNER}_sample_3" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = 2.25", line))
    print(line)
    with pytest.raises(StudyError, match="offset_mv"):
        read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)


def test_missing_value_of_a_sample_fails(tmp_path):
    write_run(tmp_path, 4.3395, [10.43, -1.5, 2.25, 7.0])
    log = tmp_path / "spec" / "op" / f"{CORNER}_sample_2" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("offset_mv")))
    with pytest.raises(StudyError, match="missing.*offset_mv"):
        read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)


def test_ngspice_error_in_place_of_the_output_fails(tmp_path):
    error = "Error: The operating point could not be simulated successfully.\n"
    write_run(tmp_path, 4.3395, [10.43, -1.5, error, 7.0], row_values=(0.0, 1.0))
    with pytest.raises(StudyError, match="offset_mv"):
        read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)


def test_missing_nominal_output_fails(tmp_path):
    write_run(tmp_path, 4.3395, [10.43, -1.5, 2.25, 7.0])
    (tmp_path / "spec" / "op" / CORNER / "run.log").unlink()
    with pytest.raises(StudyError, match="no bench output"):
        read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)


@pytest.mark.parametrize("values, message", [([1.0, 2.0, 3.0], r"lacks \[4\]"), ([1.0, 2.0, 3.0, 4.0, 5.0], r"holds \[5\]")])
def test_missing_or_extra_sample_fails(tmp_path, values, message):
    write_run(tmp_path, 4.3395, values)
    with pytest.raises(StudyError, match=message):
        read_samples(tmp_path, "op", CORNER, "offset_mv", COUNT)


def test_row_values_are_read_from_values_csv(tmp_path):
    write_run(tmp_path, 4.3395, [1.0, 2.0, 3.0, 4.0], row_values=(15.67, -5.51))
    assert read_row_values(tmp_path / "spec" / "values.csv", CORNER, COUNT) == (-5.51, 15.67)


@pytest.mark.parametrize("row_values", [(15.67,), (15.67, "1.2.3"), (15.67, ""), (15.67, -5.5, 3.0)])
def test_garbled_or_missing_row_values_fail(tmp_path, row_values):
    write_run(tmp_path, 4.3395, [1.0, 2.0, 3.0, 4.0], row_values=row_values)
    print(row_values)
    with pytest.raises(StudyError, match="not two numbers"):
        read_row_values(tmp_path / "spec" / "values.csv", CORNER, COUNT)


def test_row_values_of_another_sample_count_are_not_taken(tmp_path):
    write_run(tmp_path, 4.3395, [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(StudyError, match="3sigma of 40 samples"):
        read_row_values(tmp_path / "spec" / "values.csv", CORNER, 40)


def test_missing_values_csv_fails(tmp_path):
    with pytest.raises(StudyError, match="no .*values.csv"):
        read_row_values(tmp_path / "spec" / "values.csv", CORNER, COUNT)


def test_samples_that_disagree_with_signoffs_row_fail(tmp_path):
    runs = tmp_path / "runs"
    write_run(runs / f"pair_{CORNER}", 4.3395, [1.0, 2.0, 3.0, 4.0])
    stats = offsets.read_run(runs, "pair", CORNER, "op", "offset_mv", COUNT)
    print(stats)
    write_run(runs / f"pair_{CORNER}", 4.3395, [1.0, 2.0, 3.0, 4.5], row_values=(stats.low, stats.high))
    with pytest.raises(StudyError, match="signoff's row"):
        offsets.read_run(runs, "pair", CORNER, "op", "offset_mv", COUNT)


# Statistics and shares by hand

def test_statistics_match_a_hand_calculation():
    # Mean 2.5, sigma sqrt(((1.5)^2 + (0.5)^2) * 2 / 3) = 1.29099
    stats = statistics_of(4.0, [1.0, 2.0, 3.0, 4.0])
    print(stats)
    assert stats.mean == pytest.approx(2.5)
    assert stats.sigma == pytest.approx(1.29099, abs=1e-5)
    assert stats.low == pytest.approx(2.5 - 3.87298, abs=1e-5)
    assert stats.high == pytest.approx(2.5 + 3.87298, abs=1e-5)


def test_one_sample_gives_no_sigma():
    with pytest.raises(StudyError, match="no sigma"):
        statistics_of(4.0, [1.0])


def test_shares_match_a_hand_calculation():
    # all 2.5 mV, pair 1.5 mV and load 2 mV: 2.25/6.25 = 0.36 and 4/6.25 = 0.64
    groups = CASE_GROUPS + (Group(ALL, "", ("*.*",), False), Group(NONE, "", (), False))
    sigmas = {"pair": 1.5, "load": 2.0, "rest": 0.25, ALL: 2.5, NONE: 0.0}
    each, total = shares(sigmas, groups)
    print(each, total)
    assert each == pytest.approx({"pair": 0.36, "load": 0.64, "rest": 0.01})
    assert total == pytest.approx(1.01)


def test_part_groups_alone_make_the_sum():
    groups = (PAIR, Group("pair_half", "", ("amp.XMP1",), False), Group(ALL, "", ("*.*",), False))
    each, total = shares({"pair": 1.0, "pair_half": 0.5, ALL: 2.0}, groups)
    assert each == pytest.approx({"pair": 0.25, "pair_half": 0.0625})
    assert total == pytest.approx(0.25)


def test_all_without_spread_gives_no_share():
    with pytest.raises(StudyError, match="no spread"):
        shares({"pair": 1.0, "load": 1.0, "rest": 0.0, ALL: 0.0, NONE: 0.0}, CASE_GROUPS)


@pytest.mark.parametrize("values, expected", [({"pair": 0.12, "load": 0.80}, "load"),
                                              ({"load": 0.80, "pair": 0.12}, "load"),
                                              ({"pair": 0.80, "load": 0.12}, "pair"),
                                              ({"load": 0.12, "pair": 0.80}, "pair"),
                                              ({"pair": 0.5, "load": 0.5}, "pair")])
def test_largest_share_in_both_orders(values, expected):
    print(values)
    assert largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(StudyError):
        largest({})


def sample_stats(nominal, values):
    return Stats(nominal, statistics.fmean(values), statistics.stdev(values), 0.0, 0.0, tuple(values))


def test_residual_matches_a_hand_calculation():
    # Shifts of all 1.0, -2.0 and 3.0 against parts summing to 0.9, -2.0 and 3.2:
    # left 0.1, 0 and -0.2, rms sqrt(0.05 / 3) = 0.129099
    stats = {
        (ALL, CORNER): sample_stats(4.0, [5.0, 2.0, 7.0]),
        ("pair", CORNER): sample_stats(4.0, [4.5, 3.0, 5.0]),
        ("load", CORNER): sample_stats(4.0, [4.4, 3.0, 6.2]),
        ("rest", CORNER): sample_stats(4.0, [4.0, 4.0, 4.0]),
    }
    found = residual(stats, CORNER, CASE_GROUPS)
    print(found)
    assert found == pytest.approx(0.129099, abs=1e-6)


@pytest.mark.parametrize("left, passes", [(0.099, True), (0.101, False), (-0.101, False)])
def test_residual_just_inside_and_past_its_limit(left, passes):
    # all shifts of +1 and -1 give a sigma of sqrt(4/3); the pair adds left to the first and
    # subtracts it from the second, so the rms of what is left is left * sqrt(2/4)
    sigma = math.sqrt(4 / 3)
    shift = left * sigma * math.sqrt(2)
    stats = {
        (ALL, CORNER): sample_stats(0.0, [1.0, -1.0, 1.0, -1.0]),
        ("pair", CORNER): sample_stats(0.0, [1.0 - shift, -1.0 + shift, 1.0, -1.0]),
        ("load", CORNER): sample_stats(0.0, [0.0] * 4),
        ("rest", CORNER): sample_stats(0.0, [0.0] * 4),
    }
    print(left, residual(stats, CORNER, CASE_GROUPS))
    if passes:
        assert offsets.check_residual(stats, CORNER, CASE_GROUPS) == pytest.approx(abs(left) * sigma)
    else:
        with pytest.raises(StudyError, match="did not draw the samples of all"):
            offsets.check_residual(stats, CORNER, CASE_GROUPS)


def test_correlation_matches_a_hand_calculation():
    # Shifts -1, 0, 1 and -1, 1, 0: covariance 1 / 2, variances 1 and 1, correlation 0.5
    stats = {("pair", CORNER): sample_stats(0.0, [1.0, 2.0, 3.0]), ("load", CORNER): sample_stats(0.0, [1.0, 3.0, 2.0])}
    assert offsets.correlation(stats, CORNER, "pair", "load") == pytest.approx(0.5)
    stats["load", CORNER] = sample_stats(0.0, [2.0, 2.0, 2.0])
    with pytest.raises(StudyError, match="no spread"):
        offsets.correlation(stats, CORNER, "pair", "load")


# Checks of the runs

def inert_stats(none_values, pair_nominal=4.3395):
    stats = {(name, CORNER): sample_stats(4.3395, [3.0, 5.0, 6.0]) for name in offsets.GROUP_NAMES}
    stats["pair", CORNER] = sample_stats(pair_nominal, [3.0, 5.0, 6.0])
    stats[NONE, CORNER] = sample_stats(4.3395, none_values)
    return stats


@pytest.mark.parametrize("shift, inert", [(0.9e-4, True), (1.1e-4, False), (-1.1e-4, False)])
def test_group_without_mismatch_just_inside_and_past_its_tolerance(shift, inert):
    stats = inert_stats([4.3395, 4.3395 + shift, 4.3395])
    print(shift)
    if inert:
        check_inert(stats, CORNER)
    else:
        with pytest.raises(StudyError, match="not off"):
            check_inert(stats, CORNER)


def test_group_whose_nominal_moves_fails():
    with pytest.raises(StudyError, match="nominal offset of pair"):
        check_inert(inert_stats([4.3395] * 3, pair_nominal=4.3397), CORNER)


def test_all_must_give_the_row_of_the_configuration(tmp_path):
    every = statistics_of(4.3395, [1.0, 2.0, 3.0, 4.0, 9.0])
    first = statistics_of(4.3395, [1.0, 2.0, 3.0, 4.0])
    write_run(tmp_path / f"{offsets.ROW_RUN}_{CORNER}", 4.3395, [1.0, 2.0, 3.0, 4.0])
    assert offsets.check_row(tmp_path, every, CORNER, COUNT) == first
    write_run(tmp_path / f"{offsets.ROW_RUN}_{CORNER}", 4.3395, [1.0, 2.0, 3.0, 4.1])
    with pytest.raises(StudyError, match="do not draw the row's samples"):
        offsets.check_row(tmp_path, every, CORNER, COUNT)


# Netlist rewrite

def instance_lines(text):
    """Return the instance lines of a netlist by instance name."""
    return {line.split()[0]: line for line in text.splitlines() if line[:1] in ("X", "x")}


def test_case_netlist_gives_its_mos_instances():
    found = [(subcircuit, name) for _, subcircuit, name in mos_instances(NETLIST.read_text())]
    print(found)
    assert found == [("amp", "XMT"), ("amp", "XMP1"), ("amp", "XMP2"), ("amp", "XMN1"), ("amp", "XMN2"),
                     ("follow", "XMF"), ("follow", "XMI")]


@pytest.mark.parametrize("group", CASE_GROUPS, ids=lambda group: group.name)
def test_mm_ok_lands_outside_the_group_only(group):
    text = NETLIST.read_text()
    inside = {name for _, name in members(group, mos_instances(text))}
    lines = instance_lines(rewrite(text, group))
    mos = {name for _, _, name in mos_instances(text)}
    print(group.name, sorted(inside))
    for name in mos:
        switched = lines[name].endswith(" mm_ok=0")
        assert switched == (name not in inside), lines[name]
        assert lines[name].count("mm_ok") == (0 if name in inside else 1)
    assert "mm_ok" not in lines["XC1"] and "mm_ok" not in lines["Xamp"] and "mm_ok" not in lines["Xfollow"]


def test_each_switched_off_device_has_a_draw_copy_after_it():
    text = NETLIST.read_text()
    rewritten = rewrite(text, PAIR).splitlines()
    original = instance_lines(text)
    for name in ("XMT", "XMN1", "XMN2", "XMF", "XMI"):
        index = next(number for number, line in enumerate(rewritten) if line.split()[:1] == [name])
        copy = rewritten[index + 1].split()
        words = original[name].split()
        print(rewritten[index + 1])
        assert copy[0] == f"{name}_draw"
        assert copy[1:5] == [words[4]] * 4
        assert copy[5:] == words[5:]
    assert not any(line.startswith(("XMP1_draw", "XMP2_draw")) for line in rewritten)
    assert "XMF_draw src src src src sg13_hv_pmos w=0.3u l=0.4u ng=1" in rewritten


def test_rewrite_keeps_every_other_line():
    text = NETLIST.read_text()
    rewritten = rewrite(text, LOAD)
    kept = [line for line in rewritten.splitlines() if not line.endswith(" mm_ok=0") and "_draw " not in line]
    assert kept == [line for line in text.splitlines() if line not in
                    [instance_lines(text)[name] for name in ("XMT", "XMP1", "XMP2", "XMF", "XMI")]]


def test_group_of_every_device_leaves_the_netlist_as_it_is():
    text = NETLIST.read_text()
    assert rewrite(text, Group(ALL, "", ("*.*",), False)) == text


def test_group_of_no_device_switches_every_device_off():
    text = NETLIST.read_text()
    lines = instance_lines(rewrite(text, Group(NONE, "", (), False)))
    assert all(lines[name].endswith(" mm_ok=0") for _, _, name in mos_instances(text))


@pytest.mark.parametrize("patterns", [("amp.XMP3",), ("amp.XMP1", "follow.XMP1"), ("erramp.*",), ("amp.XC1",)])
def test_group_that_matches_no_instance_fails(patterns):
    print(patterns)
    with pytest.raises(StudyError, match="matches no MOS instance"):
        rewrite(NETLIST.read_text(), Group("typo", "", patterns, True))


def test_names_match_in_any_case():
    assert members(Group("pair", "", ("AMP.xmp1",), True), mos_instances(NETLIST.read_text())) == [("amp", "XMP1")]


@pytest.mark.parametrize("old, new, message", [
    ("XMT tail PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1", "XMT tail PB VDD VDD sg13_hv_pmos w=2u\n+ l=4u ng=1",
     "continues a line"),
    ("XMT tail PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1", "XMT tail PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 mm_ok=1",
     "already sets mm_ok"),
    ("XMT tail PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1", "XMT tail PB VDD sg13_hv_pmos w=2u l=4u ng=1", "not four"),
    (".subckt top VDD VSS INP INN OUT PB", "XMZ a b c d sg13_hv_nmos w=1u l=1u\n.subckt top VDD VSS INP INN OUT PB",
     "outside every subcircuit"),
    ("XMT tail", "XMT_draw a b c d sg13_hv_nmos w=1u l=1u\nXMT tail", "already holds an instance XMT_draw"),
])
def test_netlist_the_rewrite_cannot_read_fails(old, new, message):
    text = NETLIST.read_text()
    assert text.count(old) == 1
    print(message)
    with pytest.raises(StudyError, match=message):
        rewrite(text.replace(old, new), PAIR)


def test_netlist_without_mos_fails():
    with pytest.raises(StudyError, match="no MOS instance"):
        mos_instances("* empty\n.subckt a x\nR1 x 0 1k\n.ends a\n")


def test_part_groups_must_hold_each_device_once():
    instances = mos_instances(NETLIST.read_text())
    check_parts(CASE_GROUPS, instances)
    with pytest.raises(StudyError, match="XMI of follow is in no group"):
        check_parts((PAIR, LOAD, Group("rest", "", ("amp.XMT", "follow.XMF"), True)), instances)
    with pytest.raises(StudyError, match="XMP1 of amp is in pair and rest"):
        check_parts((PAIR, LOAD, Group("rest", "", ("amp.XMT", "amp.XMP1", "follow.*"), True)), instances)


def test_study_groups_split_the_block_netlist():
    instances = mos_instances(offsets.NETLIST.read_text())
    check_parts(GROUPS, instances)
    for group in GROUPS:
        print(group.name, offsets.device_list(members(group, instances)))


def test_configuration_points_every_schematic_at_the_group_netlist():
    base = offsets.CONFIG.read_text()
    text = config_text(base, "build/offsets/groups/pair/blh.spice")
    assert text.count('schematic = "build/offsets/groups/pair/blh.spice"') == base.count('schematic = "cells/blh.spice"')
    assert 'schematic = "cells/blh.spice"' not in text
    with pytest.raises(StudyError, match="no line schematic"):
        config_text(base.replace('schematic = "cells/blh.spice"', 'schematic = "cells/other.spice"'), "x.spice")


# Kaolin's prediction

def test_pelgrom_part_matches_a_hand_calculation():
    # pMOS pair: hypot(4.4331 mV um * 18, 5.7933e-3) / 18 * sqrt(2 / 21.92 um2) = 1.3426 mV
    # nMOS load at gm/I_D 30.37: hypot(6.8355 mV um * 30.37, 6.6009e-3) / 18 * sqrt(2 / 37 um2) = 2.6827 mV
    pair = part_sigma(Mismatch(a_vt=4.4331e-3, a_beta=5.7933e-3), 18.0, 18.0, 21.92)
    load = part_sigma(Mismatch(a_vt=6.8355e-3, a_beta=6.6009e-3), 30.37, 18.0, 37.0)
    print(pair, load)
    assert pair == pytest.approx(1.3426, rel=1e-3)
    assert load == pytest.approx(2.6827, rel=1e-3)


def test_pelgrom_parts_give_kaolins_offset_sigma():
    predicted = offsets.pelgrom(("tt",))
    pair, load, total = predicted["tt"]
    print(predicted)
    assert math.hypot(pair, load) == pytest.approx(total, rel=1e-9)


def test_pelgrom_at_an_unknown_corner_fails():
    with pytest.raises(StudyError, match="no Pelgrom prediction"):
        offsets.pelgrom(("nowhere",))


# Whole study on case runs

@pytest.fixture
def case_study(tmp_path, monkeypatch):
    """Lay out runs of every group at ss_cold with four samples, in which all is the sum of the parts.

    The pair and load give the spread, tail and nl a little, and the other
    parts none, so that the shares are 0.2, 0.8 and small.
    """
    pair = [1.0, -1.0, 1.0, -1.0]
    load = [2.0, 2.0, -2.0, -2.0]
    tail = [0.01, 0.0, 0.0, -0.01]
    nominal = 4.3395
    shifts = {name: [0.0] * COUNT for name in offsets.GROUP_NAMES}
    shifts.update({"pair": pair, "load": load, "tail": tail, "load_diode": [0.1, 0.0, -0.1, 0.0]})
    shifts[ALL] = [a + b + c for a, b, c in zip(pair, load, tail)]
    runs = tmp_path / "runs"
    for name, values in shifts.items():
        write_run(runs / f"{name}_{CORNER}", nominal, [nominal + value for value in values])
    write_run(runs / f"{offsets.ROW_RUN}_{CORNER}", nominal, [nominal + value for value in shifts[ALL]])
    monkeypatch.setattr(offsets, "RUNS", runs)
    monkeypatch.setattr(offsets, "RESULTS", tmp_path / "offsets.txt")
    monkeypatch.setattr(offsets, "read_row", lambda paths: ("op", "offset_mv", (CORNER,), COUNT))
    return tmp_path


def run_study(capsys):
    print("offsets --no-run")
    status = offsets.main(["--no-run"])
    out, err = capsys.readouterr()
    print(out)
    print(err)
    return status, out, err


def table_row(text, corner, group):
    """Return the cells of a group's row in the table of a corner."""
    block = text[text.index(f"op.offset_mv at {corner}"):]
    return next(line.split() for line in block.splitlines() if line.split()[:1] == [group])


def test_case_runs_give_the_shares(case_study, capsys):
    status, _, _ = run_study(capsys)
    text = (case_study / "offsets.txt").read_text()
    assert status == 0
    # sigma of all: shifts 3.01, 1, -1 and -3.01 about 0, sqrt((2 * 3.01^2 + 2) / 3) = 2.5897
    assert table_row(text, CORNER, ALL)[3] == "2.5897"
    # pair (4/3) / 6.7067 = 0.1988, load (16/3) / 6.7067 = 0.7952, and with the tail's
    # covariance with both the sum is 0.994
    assert table_row(text, CORNER, "pair")[4] == "0.1988"
    assert table_row(text, CORNER, "load")[4] == "0.7952"
    assert "sum of the shares of pair, load, tail, nl, lp, output, bias, startup: 0.994" in text
    assert "largest share: load" in text
    assert "rms of all less the sum of the parts, per sample: 0.0000" in text
    assert "correlation of pair and load over the samples: 0.000" in text
    assert f"row {offsets.ROW} from the first {COUNT} samples of all" in text


def test_case_run_without_mismatch_off_fails_the_study(case_study, capsys):
    write_run(case_study / "runs" / f"{NONE}_{CORNER}", 4.3395, [4.3395, 4.8395, 4.3395, 4.3395])
    status, _, err = run_study(capsys)
    assert status == 1 and "not off" in err
    assert not (case_study / "offsets.txt").exists()


def test_case_run_with_a_garbled_sample_fails_the_study(case_study, capsys):
    log = case_study / "runs" / f"load_{CORNER}" / "spec" / "op" / f"{CORNER}_sample_3" / "run.log"
    log.write_text(log.read_text().replace("offset_mv = ", "offset_mv = x"))
    status, _, err = run_study(capsys)
    assert status == 1 and "offset_mv" in err
    assert not (case_study / "offsets.txt").exists()


def test_case_run_missing_a_group_fails_the_study(case_study, capsys):
    (case_study / "runs" / f"lp_{CORNER}" / offsets.RECORD).unlink()
    status, _, err = run_study(capsys)
    assert status == 1 and "record of lp" in err


def test_fewer_samples_than_the_row_are_refused(case_study, capsys):
    status = offsets.main(["--no-run", "--samples", "3"])
    _, err = capsys.readouterr()
    print(err)
    assert status == 1 and "fewer than" in err


def test_another_sample_count_has_its_own_runs_and_table():
    runs, results = offsets.places(200, 40)
    print(runs, results)
    assert runs == offsets.RUNS.with_name("runs_200")
    assert results == offsets.RESULTS.with_name("offsets_200.txt")
    assert offsets.places(40, 40) == (offsets.RUNS, offsets.RESULTS)
