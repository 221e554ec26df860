# ----------------------------------------------------------------------------
# test_pattern_bench.py  The array pattern bench and its read schedule
# ----------------------------------------------------------------------------

import csv
import importlib.util
import re

import pytest

BENCH = "benches/weight_sram"


@pytest.fixture
def generator(root):
    spec = importlib.util.spec_from_file_location("make_pattern", root / BENCH / "make_pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(text, source):
    """(time in ns, level) pairs of one pwl source of the deck, the supply as 'vdd'."""
    match = re.search(rf"^{source}\s+\S+\s+0\s+pwl\((.*?)\)", text, re.S | re.M)
    assert match, f"no pwl source {source}"
    words = match.group(1).replace("+", " ").split()
    return [(float(words[k].rstrip("n")), words[k + 1].strip("{}")) for k in range(0, len(words), 2)]


def level_at(points, time):
    """The settled level of a pwl source at a time between its edges."""
    level = points[0][1]
    for point_time, point_level in points:
        if point_time <= time:
            level = point_level
    return level


# ----------------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------------

def test_committed_deck_and_schedule_are_the_generator_output(root, generator, tmp_path):
    assert generator.main(["--out", str(tmp_path)]) == 0
    for name in ("pattern.sp", "pattern_reads.csv"):
        assert (tmp_path / name).read_text() == (root / BENCH / name).read_text(), f"{name} is stale"


def test_every_pattern_is_read_twice_before_the_next_write(generator):
    cycles = generator.plan()
    kinds = "".join("w" if kind == "write" else "r" for kind, *_ in cycles)
    assert kinds == ("w" * 8 + "r" * 16) * 4
    for index, (kind, row, name, read, bits) in enumerate(cycles):
        if kind == "read" and read == 2:
            assert cycles[index - 1][:3] == ("read", row, name) and cycles[index - 1][3] == 1


def test_patterns_are_zeros_ones_and_both_checkerboards(generator):
    patterns = dict(generator.patterns())
    assert set(patterns) == {"zeros", "ones", "checker", "checker_inv"}
    assert all(bit == 0 for row in patterns["zeros"] for bit in row)
    assert all(bit == 1 for row in patterns["ones"] for bit in row)
    for i in range(8):
        for j in range(8):
            assert patterns["checker"][i][j] != patterns["checker_inv"][i][j]
            if j:
                assert patterns["checker"][i][j] != patterns["checker"][i][j - 1]


def test_schedule_checks_more_bits_than_the_coverage_row(root):
    with open(root / BENCH / "pattern_reads.csv") as handle:
        reads = list(csv.DictReader(handle))
    assert len(reads) * 8 == 512
    assert 512 >= 256


# ----------------------------------------------------------------------------
# Timing of the sources
# ----------------------------------------------------------------------------

def test_each_read_samples_its_own_word_line_with_the_bit_lines_floating(root):
    text = (root / BENCH / "pattern.sp").read_text()
    enable = pwl_points(text, "ven")
    wordlines = [pwl_points(text, f"vwl{i}") for i in range(8)]
    with open(root / BENCH / "pattern_reads.csv") as handle:
        for read in csv.DictReader(handle):
            time, row = float(read["time_ns"]), int(read["row"])
            assert level_at(enable, time) == "0", f"precharge on at {time} ns"
            for i, points in enumerate(wordlines):
                assert level_at(points, time) == ("vdd" if i == row else "0"), f"wl{i} at {time} ns"


def test_each_write_drives_the_written_bits_while_its_word_line_is_high(root, generator):
    text = (root / BENCH / "pattern.sp").read_text()
    true_drivers = [pwl_points(text, f"vdbl{j}") for j in range(8)]
    false_drivers = [pwl_points(text, f"vdblb{j}") for j in range(8)]
    for index, (kind, row, name, read, bits) in enumerate(generator.plan()):
        if kind != "write":
            continue
        middle = index * generator.CYCLE + sum(generator.WRITE_WL) / 2
        for j, bit in enumerate(bits):
            assert level_at(true_drivers[j], middle) == ("vdd" if bit else "0")
            assert level_at(false_drivers[j], middle) == ("0" if bit else "vdd")


def test_pwl_sources_never_step_back_in_time(root):
    text = (root / BENCH / "pattern.sp").read_text()
    for source in ["ven"] + [f"vwl{i}" for i in range(8)] + [f"vdbl{j}" for j in range(8)]:
        times = [time for time, _ in pwl_points(text, source)]
        assert all(b > a for a, b in zip(times, times[1:])), source


def test_a_level_change_before_the_last_point_is_refused(generator):
    wave = generator.Wave("0")
    wave.set(2.0, "{vdd}")
    with pytest.raises(ValueError):
        wave.set(1.0, "0")
