# ----------------------------------------------------------------------------
# test_load_bench.py  The weight-store load bench and its post script
# ----------------------------------------------------------------------------

import csv
import importlib.util
import itertools
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, printed

from goplin.analysis import load, post
from goplin.analysis.load import MARGIN, THRESHOLD, Scheduled, compare, read_back, read_schedule
from goplin.analysis.waveform import AnalysisError

BENCH  = ROOT / "benches" / "tab_row"
DECK   = BENCH / "load.sp"
READS  = BENCH / "load_reads.csv"
CASES  = ROOT / "tests" / "cases" / "load"
VDD    = 1.8


@pytest.fixture(scope="module")
def generator():
    spec = importlib.util.spec_from_file_location("make_load", BENCH / "make_load.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def schedule_rows(path=READS):
    with open(path) as handle:
        return list(csv.DictReader(handle))


# ----------------------------------------------------------------------------
# Deck sources
# ----------------------------------------------------------------------------

def pwl_points(text, source):
    """(time in ns, level) pairs of one pwl source of the deck, the supply as 'vdd'."""
    match = re.search(rf"^{source}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.S | re.M)
    assert match, f"no pwl source {source}"
    words = match.group(1).replace("+", " ").split()
    return [(float(words[k].rstrip("n")), words[k + 1].strip("{}")) for k in range(0, len(words), 2)]


def edges(points):
    """(start, end, new level) of every level change."""
    return [(a[0], b[0], b[1]) for a, b in zip(points, points[1:]) if a[1] != b[1]]


def level_at(points, time):
    """The level of a pwl source at a time, or None while it moves."""
    for start, end, level in edges(points):
        if start < time < end:
            return None
    level = points[0][1]
    for point_time, point_level in points:
        if point_time <= time:
            level = point_level
    return level


def pulses(points):
    """(rise start, fall end) of every high pulse."""
    changes = edges(points)
    rises = [start for start, _, level in changes if level == "vdd"]
    falls = [end for _, end, level in changes if level == "0"]
    assert len(rises) == len(falls)
    return list(zip(rises, falls))


@pytest.fixture(scope="module")
def sources():
    text = DECK.read_text()
    return {name: pwl_points(text, source) for name, source in
            (("clk", "vclk"), ("din", "vdin"), ("we", "vwe"), ("re", "vre"))}


# ----------------------------------------------------------------------------
# Bit-level model of the loader and array
# ----------------------------------------------------------------------------

def model_dout(sources, fault=None):
    """dout after every rising clock edge, [(time in ns, bit)], of a bit-level loader driven by the deck.

    fault 'decoder_alias' opens word 5 with word 4; 'stage_transparent' makes stage 4 follow stage 3.
    """
    chain = [None] * 11
    memory = {word: [None] * 8 for word in range(8)}
    events = [(start, "clock") for start, _, level in edges(sources["clk"]) if level == "vdd"]
    events += [(start, "write") for start, _ in pulses(sources["we"])]
    found = []

    def words(address):
        opened = [address]
        if fault == "decoder_alias" and address == 4:
            opened.append(5)
        return opened

    for time, kind in sorted(events):
        address = None if None in chain[8:] else chain[8] + 2 * chain[9] + 4 * chain[10]
        if kind == "write":
            for word in words(address):
                memory[word] = list(chain[:8])
            continue
        if level_at(sources["re"], time) == "vdd":
            # a blb pulled low by any opened cell that holds a 1 reads 1
            for bit in range(8):
                stored = [memory[word][bit] for word in words(address)]
                chain[bit] = None if None in stored else max(stored)
        else:
            chain = [1 if level_at(sources["din"], time) == "vdd" else 0] + chain[:-1]
        if fault == "stage_transparent":
            chain[4] = chain[3]
        found.append((time, chain[10]))
    return found


def model_errors(rows, found):
    times = [time for time, _ in found]
    errors = 0
    for row in rows:
        index = int(np.searchsorted(times, float(row["time_ns"]))) - 1
        errors += index < 0 or found[index][1] != int(row["expected"])
    return errors


def test_model_of_the_clean_loader_reads_every_bit(sources):
    assert model_errors(schedule_rows(), model_dout(sources)) == 0


@pytest.mark.parametrize("fault", ["decoder_alias", "stage_transparent"])
def test_model_of_each_planted_fault_gives_bit_errors(sources, fault):
    assert model_errors(schedule_rows(), model_dout(sources, fault)) >= 8


def test_alias_is_caught_at_the_writes_alone(sources, generator):
    """Word 4 is written after word 5, so the aliased word 5 holds word 4's data whatever a read does."""
    order = list(generator.WRITE_ORDER)
    assert order.index(5) < order.index(4)
    rows = schedule_rows()
    words = dict(generator.patterns())
    wrong = [row for row in rows if row["word"] == "5" and
             int(row["expected"]) != (words[row["pattern"]][4] >> int(row["bit"])) & 1]
    assert len(wrong) == 4 * bin(words["fixed"][4] ^ words["fixed"][5]).count("1")


# ----------------------------------------------------------------------------
# Generated files and plan
# ----------------------------------------------------------------------------

def test_committed_deck_and_schedule_are_the_generator_output(generator, tmp_path):
    assert generator.main(["--out", str(tmp_path)]) == 0
    for name in ("load.sp", "load_reads.csv"):
        assert (tmp_path / name).read_text() == (BENCH / name).read_text(), f"{name} is stale"


def test_every_word_is_distinct_and_every_column_sees_both_values(generator):
    patterns = dict(generator.patterns())
    assert set(patterns) == {"fixed", "inverse"}
    fixed, inverse = patterns["fixed"], patterns["inverse"]
    assert len(set(fixed)) == 8 and len(set(fixed) | set(inverse)) == 16
    for one, other in itertools.combinations(fixed, 2):
        assert bin(one ^ other).count("1") >= 4
    for bit in range(8):
        assert {(word >> bit) & 1 for word in fixed} == {0, 1}
    assert all(word ^ flipped == 0xFF for word, flipped in zip(fixed, inverse))


def test_every_word_is_read_twice_in_two_orders_before_the_inverse(generator):
    operations = generator.plan()
    assert [kind for kind, *_ in operations] == (["write"] * 8 + ["read"] * 16) * 2
    for half, name in enumerate(("fixed", "inverse")):
        block = operations[24 * half:24 * (half + 1)]
        assert {operation[2] for operation in block} == {name}
        assert sorted(address for _, address, *_ in block[:8]) == list(range(8))
        first = [address for _, address, _, number, _ in block[8:16] if number == 1]
        second = [address for _, address, _, number, _ in block[16:] if number == 2]
        assert sorted(first) == sorted(second) == list(range(8))
        assert first != second


def test_every_read_is_followed_by_a_read_of_every_other_word(generator):
    operations = generator.plan()
    for half in range(2):
        reads = [address for kind, address, *_ in operations[24 * half:24 * (half + 1)] if kind == "read"]
        for one, other in itertools.permutations(range(8), 2):
            assert other in reads[reads.index(one) + 1:], f"word {other} is not read after word {one}"


def test_schedule_covers_256_bits_once_each():
    rows = schedule_rows()
    keys = {(row["pattern"], row["read"], row["word"], row["bit"]) for row in rows}
    assert len(rows) == len(keys) == 2 * 2 * 8 * 8


def test_a_level_change_before_the_last_point_is_refused(generator):
    wave = generator.Wave("0", 1.0)
    wave.set(2.0, "{vdd}")
    with pytest.raises(ValueError):
        wave.set(1.0, "0")


# ----------------------------------------------------------------------------
# Timing of the sources
# ----------------------------------------------------------------------------

def test_sources_never_step_back_in_time(sources):
    for name, points in sources.items():
        times = [time for time, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), name


def test_clock_has_its_stated_period_and_edges(sources, generator):
    changes = edges(sources["clk"])
    assert {round(end - start, 6) for start, end, _ in changes} == {generator.CLOCK_EDGE}
    rises = [start for start, _, level in changes if level == "vdd"]
    assert min(b - a for a, b in zip(rises, rises[1:])) == pytest.approx(generator.PERIOD)
    assert "with 1 ns edges" in DECK.read_text()


def test_clock_stays_low_while_we_is_high(sources):
    for rise, fall in pulses(sources["we"]):
        assert all(level_at(sources["clk"], time) == "0" for time in np.arange(rise, fall + 1e-9, 0.25))


def test_we_pulse_is_the_stated_pulse(sources, generator):
    widths = {round(fall - rise - generator.SIGNAL_EDGE, 6) for rise, fall in pulses(sources["we"])}
    assert widths == {generator.WE_PULSE}
    assert len(pulses(sources["we"])) == 16


def test_each_read_has_one_capture_edge_inside_re(sources, generator):
    clock = edges(sources["clk"])
    for rise, fall in pulses(sources["re"]):
        assert level_at(sources["clk"], rise) == "0" and level_at(sources["clk"], fall) == "0"
        inside = [(start, end, level) for start, end, level in clock if rise < start and end < fall]
        assert [level for *_, level in inside] == ["vdd", "0"]
        assert inside[0][0] - rise == pytest.approx(generator.READ_SETUP)
    assert len(pulses(sources["re"])) == 32


def test_data_settles_before_and_holds_after_every_shift_edge(sources):
    data = edges(sources["din"])
    for start, _, level in edges(sources["clk"]):
        if level == "vdd":
            assert all(end <= start - 8 or begin >= start + 8 for begin, end, _ in data)


def test_every_sample_is_late_in_a_quiet_clock_phase(sources):
    changes = edges(sources["clk"])
    for row in schedule_rows():
        time = float(row["time_ns"])
        before = max(end for _, end, level in changes if end <= time)
        after = min((start for start, _, _ in changes if start >= time), default=np.inf)
        assert time - before >= 4 and after - time >= 4
        assert level_at(sources["we"], time) == "0" and level_at(sources["re"], time) == "0"


def test_run_ends_past_the_last_sample_with_a_5_ns_step():
    match = re.search(r"^tran\s+(\S+)n\s+(\S+)n$", DECK.read_text(), re.M)
    assert match and float(match.group(1)) == 5
    assert float(match.group(2)) > max(float(row["time_ns"]) for row in schedule_rows())


# ----------------------------------------------------------------------------
# Hand-made run
# ----------------------------------------------------------------------------

def test_hand_made_run_counts_three_errors():
    """Samples every 20 ns from 100 ns against 10110100 at 1.8 V: 1 reads at 1.35 V or more, 0 at 0.45 V or less.

    100 ns 1.80 V (1), 120 ns 0 V (0), 140 ns halfway up a 0 to 1.8 V ramp 0.90 V (x, an error),
    160 ns 1.80 V (1), 180 ns 1.80 V against a written 0 (an error), 200 ns halfway up a 1.0 to 1.8 V
    ramp 1.40 V (1), 220 ns 0.50 V (x, an error), 240 ns 0.40 V (0).
    """
    found = read_back(CASES, CASES / "load_reads.csv")
    assert (found.bit_errors, found.bits_checked) == (3, 8)
    [row] = load.words(found, VDD)
    assert row[1:6] == (6, "fixed", "1", "10110100", "10x111x0")
    assert row[6] == pytest.approx(0.0, abs=1e-9)
    assert [bit.level for bit in found.bits] == pytest.approx([1.8, 0.0, 0.9, 1.8, 1.8, 1.4, 0.5, 0.4])


def test_reads_of_the_case_schedule():
    path = CASES / "load_reads.csv"
    entries = read_schedule(path)
    assert len(entries) == 8
    assert entries[0] == Scheduled(pytest.approx(100e-9, rel=1e-12), 6, 7, "1", "fixed", "1", f"{path}, line 2")
    assert [entry.bit for entry in entries] == list(range(7, -1, -1))


def test_load_command_prints_the_table():
    done = subprocess.run([sys.executable, "-m", "goplin.analysis.load", str(CASES), "--schedule",
                           str(CASES / "load_reads.csv"), "--vdd", "1.8"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split() == ["time_ns", "word", "pattern", "read", "written", "found", "least_mv"]
    assert lines[1].split() == ["100.000", "6", "fixed", "1", "10110100", "10x111x0", "0.0"]
    assert lines[-2:] == ["bit_errors = 3", "bits_checked = 8"]


# ----------------------------------------------------------------------------
# Runs built from the schedule
# ----------------------------------------------------------------------------

SETTLE = 14.0   # ns before a sample at which the ideal dout takes the bit


def ideal_levels(rows):
    """{row index: level in V} of the bits as written."""
    return {index: VDD * int(row["expected"]) for index, row in enumerate(rows)}


def write_run(folder, rows, levels, stop=None):
    """load.dat of a dout that steps to each row's level SETTLE ns before its sample and holds it, up to stop
    (5 ns past the last sample unless given)."""
    times, values = [0.0], [0.0]
    for index, row in sorted(enumerate(rows), key=lambda item: float(item[1]["time_ns"])):
        step = float(row["time_ns"]) - SETTLE
        times += [step, step + 0.1]
        values += [values[-1], levels[index]]
    stop = max(float(row["time_ns"]) for row in rows) + 5 if stop is None else stop
    keep = [k for k, time in enumerate(times) if time < stop]
    times, values = [times[k] for k in keep] + [stop], [values[k] for k in keep] + [values[keep[-1]]]
    lines = [f" {'time':<17} {'v(dout)':<17}"]
    lines += [f"{time * 1e-9: .10e} {value: .10e} " for time, value in zip(times, values)]
    (folder / "load.dat").write_text("\n".join(lines) + "\n")
    return folder


def find(rows, pattern, number, word):
    return [index for index, row in enumerate(rows)
            if (row["pattern"], row["read"], row["word"]) == (pattern, str(number), str(word))]


def test_ideal_run_reads_every_bit(tmp_path):
    rows = schedule_rows()
    found = read_back(write_run(tmp_path, rows, ideal_levels(rows)), READS)
    assert (found.bit_errors, found.bits_checked) == (0, 256)


def test_word_one_bit_off(tmp_path):
    rows = schedule_rows()
    levels = ideal_levels(rows)
    index = find(rows, "fixed", 1, 3)[5]
    levels[index] = VDD - levels[index]
    assert read_back(write_run(tmp_path, rows, levels), READS).bit_errors == 1


def test_word_right_on_the_first_read_and_wrong_on_the_second(tmp_path, generator):
    rows = schedule_rows()
    levels = ideal_levels(rows)
    words = dict(generator.patterns())["inverse"]
    for index in find(rows, "inverse", 2, 6):
        levels[index] = VDD * ((words[2] >> int(rows[index]["bit"])) & 1)
    found = read_back(write_run(tmp_path, rows, levels), READS)
    assert found.bit_errors == bin(words[6] ^ words[2]).count("1") == 4
    assert {(bit.entry.read, bit.entry.word) for bit in found.bits if bit.found != bit.entry.expected} == {("2", 6)}


def test_two_words_swapped(tmp_path, generator):
    rows = schedule_rows()
    levels = ideal_levels(rows)
    words = dict(generator.patterns())["fixed"]
    for one, other in ((1, 7), (7, 1)):
        for index in find(rows, "fixed", 2, one):
            levels[index] = VDD * ((words[other] >> int(rows[index]["bit"])) & 1)
    found = read_back(write_run(tmp_path, rows, levels), READS)
    assert found.bit_errors == 2 * bin(words[1] ^ words[7]).count("1") == 8


@pytest.mark.parametrize("shift", [-20.0, 20.0])
def test_bits_sampled_one_cycle_off(tmp_path, shift):
    """Each bit then reads the level that the ideal dout holds 20 ns away, counted here from the rows."""
    rows = schedule_rows()
    write_run(tmp_path, rows, ideal_levels(rows), stop=max(float(row["time_ns"]) for row in rows) + 25)
    moved = tmp_path / "moved.csv"
    with open(moved, "w") as handle:
        handle.write(",".join(load.HEADER) + "\n")
        for row in rows:
            handle.write(f"{float(row['time_ns']) + shift:.3f},{row['word']},{row['bit']},{row['expected']},"
                         f"{row['pattern']},{row['read']}\n")
    steps = sorted((float(row["time_ns"]) - SETTLE, int(row["expected"])) for row in rows)
    wanted = 0
    for row in rows:
        held = [bit for time, bit in steps if time <= float(row["time_ns"]) + shift]
        wanted += (held[-1] if held else 0) != int(row["expected"])
    found = read_back(tmp_path, moved)
    assert found.bit_errors == wanted
    assert wanted > 64


def test_truncated_waveform_fails(tmp_path):
    rows = schedule_rows()
    last = max(float(row["time_ns"]) for row in rows)
    write_run(tmp_path, rows, ideal_levels(rows), stop=last - 1)
    with pytest.raises(AnalysisError, match="load_reads.csv, line .*outside the waveform"):
        read_back(tmp_path, READS)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(AnalysisError, match="load.dat: no such file"):
        read_back(tmp_path, READS)


def test_missing_schedule_fails(tmp_path):
    shutil.copy(CASES / "load.dat", tmp_path / "load.dat")
    with pytest.raises(AnalysisError, match="absent.csv: no such file"):
        read_back(tmp_path, tmp_path / "absent.csv")


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(dout)", "v(dn)")), "no column v(dout)"),
    (lambda lines: lines.__setitem__(5, lines[5].replace("e-07", "e-0?", 1)), "not a row of numbers"),
    (lambda lines: lines.__setitem__(5, lines[5].rsplit(None, 1)[0]), "1 fields"),
    (lambda lines: lines.__setitem__(5, lines[5].rsplit(None, 1)[0] + " nan"), "not finite"),
    (lambda lines: lines.__setitem__(6, lines[5]), "time does not increase"),
])
def test_garbled_waveform_fails(tmp_path, change, words):
    lines = (CASES / "load.dat").read_text().splitlines()
    change(lines)
    (tmp_path / "load.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match=re.escape(words)):
        read_back(tmp_path, CASES / "load_reads.csv")


@pytest.mark.parametrize("line, words", [
    ("150,6,1,0,fixed,2", None),
    ("150,8,1,0,fixed,2", "word '8' is none of 0 to 7"),
    ("150,-1,1,0,fixed,2", "word '-1'"),
    ("150,6,8,0,fixed,2", "bit '8' is none of 0 to 7"),
    ("150,6,1.0,0,fixed,2", "bit '1.0'"),
    ("150,6,1,2,fixed,2", "expected value '2'"),
    ("150,6,1,,fixed,2", "expected value ''"),
    ("150,6,1,0,,2", "empty"),
    ("150,6,1,0,fixed", "5 fields"),
    ("150,6,1,0,fixed,2,3", "7 fields"),
    ("ten,6,1,0,fixed,2", "not a number"),
    ("nan,6,1,0,fixed,2", "not finite"),
    ("150,6,0,0,fixed,1", "scheduled on line 9 too"),
])
def test_garbled_schedule_line_fails(tmp_path, line, words):
    reads = tmp_path / "reads.csv"
    reads.write_text((CASES / "load_reads.csv").read_text() + line + "\n")
    if words is None:
        assert read_back(CASES, reads).bits_checked == 9
        return
    with pytest.raises(AnalysisError, match=f"reads.csv, line 10: .*{re.escape(words)}"):
        read_back(CASES, reads)


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    (",".join(load.HEADER) + "\n", "no bits"),
    ("time_ns,word,bit,value,pattern,read\n100,0,0,1,fixed,1\n", "header"),
])
def test_empty_or_unheaded_schedule_fails(tmp_path, text, words):
    (tmp_path / "reads.csv").write_text(text)
    with pytest.raises(AnalysisError, match=words):
        read_back(CASES, tmp_path / "reads.csv")


def test_empty_schedule_in_a_comparison_fails():
    with pytest.raises(AnalysisError, match="no bits"):
        compare(np.array([0.0, 1e-9]), np.zeros(2), [], VDD)


def test_short_or_unequal_waveform_in_a_comparison_fails():
    entry = Scheduled(0.5e-9, 0, 0, "1", "fixed", "1", "reads.csv, line 2")
    with pytest.raises(AnalysisError, match="fewer than 2 points"):
        compare(np.array([0.0]), np.array([1.8]), [entry], VDD)
    with pytest.raises(AnalysisError, match="differ in length"):
        compare(np.array([0.0, 1e-9]), np.array([1.8]), [entry], VDD)


# ----------------------------------------------------------------------------
# Threshold and supply
# ----------------------------------------------------------------------------

def flat_run(folder, level):
    (folder / "load.dat").write_text(f" time v(dout)\n 0 {level!r}\n 1e-06 {level!r}\n")
    return folder


@pytest.mark.parametrize("level, expected, found", [
    ((THRESHOLD + MARGIN) * VDD * 1.001, "1", "1"),
    ((THRESHOLD + MARGIN) * VDD * 0.999, "1", "x"),
    ((THRESHOLD - MARGIN) * VDD * 0.999, "0", "0"),
    ((THRESHOLD - MARGIN) * VDD * 1.001, "0", "x"),
    (VDD, "0", "1"),
    (0.0, "1", "0"),
])
def test_level_just_either_side_of_the_margin(tmp_path, level, expected, found):
    reads = tmp_path / "reads.csv"
    reads.write_text(",".join(load.HEADER) + f"\n500,0,0,{expected},fixed,1\n")
    result = read_back(flat_run(tmp_path, level), reads)
    assert result.bits[0].found == found
    assert result.bit_errors == (found != expected)


@pytest.mark.parametrize("supply, found", [("1.62", "1"), ("1.98", "x")])
def test_threshold_follows_the_corner_supply(tmp_path, monkeypatch, supply, found):
    monkeypatch.setenv("SIGNOFF_VDD", supply)
    reads = tmp_path / "reads.csv"
    reads.write_text(",".join(load.HEADER) + "\n500,0,0,1,fixed,1\n")
    assert read_back(flat_run(tmp_path, 1.3), reads).bits[0].found == found


@pytest.mark.parametrize("value, words", [
    (None, "SIGNOFF_VDD is not set"),
    ("", "SIGNOFF_VDD is not set"),
    ("1.8V", "not a number"),
    ("nan", "not a positive supply"),
    ("0", "not a positive supply"),
    ("-1.8", "not a positive supply"),
])
def test_missing_or_garbled_supply_fails(monkeypatch, value, words):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD")
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(AnalysisError, match=words):
        read_back(CASES, CASES / "load_reads.csv")


@pytest.mark.parametrize("levels", [(1.7, 1.5), (1.5, 1.7)])
def test_least_distance_of_a_word_in_either_order(tmp_path, levels):
    (tmp_path / "load.dat").write_text(" time v(dout)\n 0 {0}\n 1.5e-08 {0}\n 2.5e-08 {1}\n 1e-07 {1}\n"
                                       .format(*levels))
    reads = tmp_path / "reads.csv"
    reads.write_text(",".join(load.HEADER) + "\n10,2,1,1,fixed,1\n30,2,0,1,fixed,1\n")
    [row] = load.words(read_back(tmp_path, reads), VDD)
    assert row[4:] == ("11", "11", pytest.approx(0.6))


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_load_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "load.dat", tmp_path / "load.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(load.SCHEDULE_ENV, str(CASES / "load_reads.csv"))
    assert post.main(["load"]) == 0
    assert printed(capsys.readouterr().out) == {"bit_errors": 3, "bits_checked": 8}


def test_post_load_takes_the_bench_schedule_by_default(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "load.dat", tmp_path / "load.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(load.SCHEDULE_ENV, raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["load"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "benches/tab_row/load_reads.csv: no such file" in captured.err


def test_post_load_without_a_supply_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "load.dat", tmp_path / "load.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(load.SCHEDULE_ENV, str(CASES / "load_reads.csv"))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["load"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_VDD is not set" in captured.err


def test_post_load_without_its_waveform_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(load.SCHEDULE_ENV, str(CASES / "load_reads.csv"))
    assert post.main(["load"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err
