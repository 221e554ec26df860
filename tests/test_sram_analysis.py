# ----------------------------------------------------------------------------
# test_sram_analysis.py  Noise margins and bit comparison of the weight store
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import printed

from goplin.analysis import pattern, post, snm
from goplin.analysis.pattern import SENSE_MARGIN, Scheduled, compare, read_back, read_schedule
from goplin.analysis.snm import SNM_POINTS, SPAN, butterfly, read_butterflies
from goplin.analysis.waveform import AnalysisError
from goplin.sizing import corners

ROOT     = pathlib.Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "sram"
REAL     = CASES / "snm_tt"
READS    = CASES / "pattern_reads.csv"
BENCH    = ROOT / "benches" / "weight_sram" / "snm.sp"
BITCELL  = ROOT / "schematics" / "sky130" / "sram_bitcell.spice"
VDD      = 1.8
STEP     = 5e-3
NGSPICE  = 60           # s, limit of one run of the noise-margin bench


def wrdata(path, columns):
    """A file laid out as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    rows = np.column_stack(list(columns.values()))
    lines = ["".join(f" {name:<17}" for name in columns)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def inverter(force, high, low, start, end):
    """Output of an ideal inverter that falls linearly from high to low between start and end."""
    return np.interp(force, [start, end], [high, low])


def sweep(points=round(VDD / STEP) + 1, supply=VDD):
    return np.linspace(0, supply, points)


def write_butterfly(folder, mode, first, second, points=round(VDD / STEP) + 1, supply=VDD):
    """mode_q.dat and mode_qb.dat of two inverters, each given as (high, low, start, end)."""
    force = sweep(points, supply)
    wrdata(folder / f"{mode}_q.dat", {"v-sweep": force, "force": force, "sense": inverter(force, *first)})
    wrdata(folder / f"{mode}_qb.dat", {"v-sweep": force, "force": force, "sense": inverter(force, *second)})


# ----------------------------------------------------------------------------
# Hand-built butterflies
# ----------------------------------------------------------------------------

# qb = f(q): 1.75 V below q = 0.70 V, 0.10 V above q = 0.74 V
# q = g(qb): 1.70 V below qb = 1.00 V, 0.15 V above qb = 1.04 V
F_CURVE = (1.75, 0.10, 0.70, 0.74)
G_CURVE = (1.70, 0.15, 1.00, 1.04)
UPPER   = 0.553787      # V
LOWER   = 0.901509      # V


def test_hand_built_butterfly(tmp_path):
    """Lobes of two steep piecewise-linear inverters, worked out in closed form.

    f falls with slope k = 1.65 / 0.04 = 41.25 and g with slope m = 1.55 / 0.04 = 38.75 (in q per qb). Moving a
    square's lower-left corner up a flat part or out along a steep part only shrinks it, so each lobe's square has
    its lower-left corner on a knee of the other curve.

    Upper-left lobe: the corner is g's knee (0.15, 1.04). The line of slope 1 from it, qb = q + 0.89, meets f's
    falling part qb = 1.75 - 41.25 (q - 0.70) at q = (1.75 + 28.875 - 0.89) / 42.25 = 0.703787, so the side is
    0.703787 - 0.15 = 0.553787 V. The diagonal would be 0.783172 V.

    Lower-right lobe: the corner is f's knee (0.74, 0.10). The line q = qb + 0.64 meets g's falling part
    q = 1.70 - 38.75 (qb - 1.00) at qb = (1.70 + 38.75 - 0.64) / 39.75 = 1.001509, so the side is 0.901509 V.

    The margin is the upper-left lobe, 553.787 mV. The knees lie on the 5 mV grid, so the sampled curves are the
    exact ones."""
    write_butterfly(tmp_path, "hold", F_CURVE, G_CURVE)
    write_butterfly(tmp_path, "read", F_CURVE, G_CURVE)
    found = read_butterflies(tmp_path)["hold"]
    assert found.crossings == 3
    assert found.upper.side == pytest.approx(UPPER, abs=1e-6)
    assert found.lower.side == pytest.approx(LOWER, abs=1e-6)
    assert found.margin == pytest.approx(UPPER, abs=1e-6)
    assert found.upper.corner == pytest.approx((0.15, 1.04), abs=1e-9)
    assert found.lower.corner == pytest.approx((0.74, 0.10), abs=1e-9)


def test_unequal_lobes_in_both_orders(tmp_path):
    """The read butterfly is the hold one mirrored about q = qb, so its lobes swap."""
    write_butterfly(tmp_path, "hold", F_CURVE, G_CURVE)
    write_butterfly(tmp_path, "read", G_CURVE, F_CURVE)
    found = snm.figures(tmp_path)
    assert found == pytest.approx({
        "hold_snm_mv": UPPER * 1e3, "read_snm_mv": UPPER * 1e3,
        "hold_lobe_upper_mv": UPPER * 1e3, "hold_lobe_lower_mv": LOWER * 1e3,
        "read_lobe_upper_mv": LOWER * 1e3, "read_lobe_lower_mv": UPPER * 1e3}, abs=1e-3)


# g falls between qb = 0.12 and 0.16 V, so the lower-right lobe closes as f's low level rises. The lobe is
# (1.70 + 38.75 * 0.12 - 0.74 - 38.75 * low) / 39.75 and is gone from low = 0.144774 V.
NARROW_G = (1.70, 0.15, 0.12, 0.16)


@pytest.mark.parametrize("mirrored", [False, True])
def test_narrow_third_crossing_keeps_a_small_margin(mirrored):
    """f's low level at 0.140 V leaves a lower-right lobe of (5.61 - 5.425) / 39.75 = 4.654 mV."""
    force = sweep()
    first, second = inverter(force, 1.75, 0.140, 0.70, 0.74), inverter(force, *NARROW_G)
    if mirrored:
        first, second = second, first
    found = butterfly(force, first, force, second)
    assert found.crossings == 3
    assert found.margin == pytest.approx(4.654e-3, abs=1e-6)
    assert (found.upper if mirrored else found.lower).side == pytest.approx(4.654e-3, abs=1e-6)
    assert (found.lower if mirrored else found.upper).side > 0.5


@pytest.mark.parametrize("mirrored", [False, True])
def test_single_crossing_reads_no_margin_and_no_lobe(mirrored):
    """f's low level at 0.150 V closes the lower-right lobe, and the curves cross once. The open region past the
    one stable point, over 0.5 V across, is no lobe."""
    force = sweep()
    first, second = inverter(force, 1.75, 0.150, 0.70, 0.74), inverter(force, *NARROW_G)
    if mirrored:
        first, second = second, first
    found = butterfly(force, first, force, second)
    assert found.crossings == 1
    assert found.margin <= 0
    assert found.upper.side <= 0
    assert found.lower.side <= 0


def test_tails_past_the_stable_points_are_no_lobe():
    """Past the stable point (0.15, 1.75) the curves part by 0.1 V along q + qb, a tail of 50 mV, which must not be
    taken for a lower-right lobe of a cell whose own lower-right lobe is 4.654 mV."""
    force = sweep()
    found = butterfly(force, inverter(force, 1.75, 0.140, 0.70, 0.74), force, inverter(force, *NARROW_G))
    assert found.lower.side == pytest.approx(4.654e-3, abs=1e-6)


# Rail-to-rail inverters put both stable points on the ends of the sweep, where a simulator leaves residues of
# about 1 uV. f falls from 1.8 V to 0 V between q = 0.80 and 0.84 V, and g between qb = 0.90 and 0.94 V.
RAIL_F = (0.80, 0.84)
RAIL_G = (0.90, 0.94)


def rail_butterfly(left, right):
    """f and g from rail to rail, with the residue left added to both ends of f and right to both ends of g."""
    force = sweep()
    first = inverter(force, VDD, 0.0, *RAIL_F)
    second = inverter(force, VDD, 0.0, *RAIL_G)
    first[force <= RAIL_F[0]] += left
    first[force >= RAIL_F[1]] += left
    second[force <= RAIL_G[0]] += right
    second[force >= RAIL_G[1]] += right
    return butterfly(force, first, force, second)


@pytest.mark.parametrize("left, right", [(1e-6, -1e-6), (-1e-6, 1e-6), (1e-6, 1e-6), (-1e-6, -1e-6)],
                         ids=["up_down", "down_up", "both_up", "both_down"])
def test_stable_points_on_the_sweep_ends_are_crossings(left, right):
    """Lobes of (0.80 - 0) = 0.80 V and (0.90 - 0) = 0.90 V less the 40 mV ramps: the upper-left corner is g's knee
    (0, 0.94), and the line qb = q + 0.94 meets f's ramp at q = (1.8 + 45 * 0.80 - 0.94) / 46 = 0.801304 V."""
    found = rail_butterfly(left, right)
    assert found.crossings == 3
    assert found.margin == pytest.approx(min(found.upper.side, found.lower.side))
    assert found.upper.side == pytest.approx(0.801304, abs=1e-5)


@pytest.mark.parametrize("residue, meets", [(0.45e-4, True), (0.55e-4, False)])
def test_residue_just_either_side_of_the_touch(residue, meets):
    """f stays that far under the rail at both ends while g keeps to it. Along the line of slope 1 through g's end
    the curves then differ by twice the residue in q + qb, just under or just over the 0.1 mV within which they meet."""
    found = rail_butterfly(-residue, 0.0)
    assert (found.crossings == 3) is meets
    assert (found.margin > 0.5) is meets


def test_meetings_in_both_orders():
    """A run of close points is one meeting, a change of side between far points another, in either direction."""
    places = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    gap = np.array([5e-5, -5e-5, 0.2, 0.1, -0.1, 0.0])
    assert snm.meetings(places, gap) == [(0.0, 1.0), pytest.approx((3.5, 3.5)), (5.0, 5.0)]
    assert snm.meetings(-places[::-1], -gap[::-1]) == [(-5.0, -5.0), pytest.approx((-3.5, -3.5)), (-1.0, 0.0)]


def test_real_run_with_stable_points_on_the_rails():
    """The snm bench on an SG13G2 schematic attempt (pull-ups 0.6/0.13 um) at ss_cold, as signoff sim wrote it. Its
    hold curves end 1 uV apart with the same sign at both ends, which a plain change of sign read as a lost lobe."""
    found = read_butterflies(CASES / "snm_rail_ends")
    for mode in snm.MODES:
        assert found[mode].crossings == 3
    assert found["hold"].margin * 1e3 == pytest.approx(481.250, abs=1e-3)
    assert found["read"].margin * 1e3 == pytest.approx(277.004, abs=1e-3)


# ----------------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------------

def test_real_run_gives_the_printed_figures():
    """The snm bench on the schematic at tt, as signoff sim wrote it: hold 704.938 mV, read 416.599 mV."""
    found = read_butterflies(REAL)
    assert found["hold"].margin * 1e3 == pytest.approx(704.938, abs=1e-3)
    assert found["read"].margin * 1e3 == pytest.approx(416.599, abs=1e-3)
    for mode in snm.MODES:
        assert found[mode].crossings == 3
        assert found[mode].upper.side == pytest.approx(found[mode].lower.side, abs=1e-6)


def test_reads_the_rows_as_ngspice_writes_them():
    curve = snm.read_curve(REAL / "read_q.dat")
    assert len(curve.force) == 361
    assert curve.force[0] == pytest.approx(1.8465547809e-04, rel=1e-10)
    assert curve.sense[-1] == pytest.approx(1.6468080489e-01, rel=1e-10)


def test_plot_command_draws_a_png(tmp_path):
    picture = tmp_path / "butterfly.png"
    done = subprocess.run([sys.executable, "-m", "goplin.analysis.snm", str(REAL), "--plot", str(picture)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert "read_snm_mv = 416.599" in done.stdout
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ----------------------------------------------------------------------------
# Limits of the curves
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("points, passes", [(SNM_POINTS - 1, False), (SNM_POINTS, True)])
def test_row_count_just_either_side_of_the_least(tmp_path, points, passes):
    for mode in snm.MODES:
        write_butterfly(tmp_path, mode, F_CURVE, G_CURVE, points=points)
    if passes:
        assert read_butterflies(tmp_path)["hold"].margin > 0.5
    else:
        with pytest.raises(AnalysisError, match=f"hold_q.dat: {SNM_POINTS - 1} points"):
            read_butterflies(tmp_path)


@pytest.mark.parametrize("share, passes", [(SPAN * 0.99, True), (SPAN * 1.01, False)])
def test_sweep_start_just_either_side_of_the_limit(tmp_path, share, passes):
    for mode in snm.MODES:
        write_butterfly(tmp_path, mode, F_CURVE, G_CURVE)
    force = sweep()
    force[0] = -share * VDD
    wrdata(tmp_path / "read_qb.dat", {"v-sweep": sweep(), "force": force, "sense": inverter(force, *G_CURVE)})
    if passes:
        assert read_butterflies(tmp_path)["read"].margin == pytest.approx(UPPER, abs=1e-6)
    else:
        with pytest.raises(AnalysisError, match="read_qb.dat: the sweep starts at"):
            read_butterflies(tmp_path)


@pytest.mark.parametrize("share, passes", [(SPAN * 0.99, True), (SPAN * 1.01, False)])
@pytest.mark.parametrize("mode", snm.MODES)
def test_sweep_ends_just_either_side_of_the_limit(tmp_path, share, passes, mode):
    for each in snm.MODES:
        write_butterfly(tmp_path, each, F_CURVE, G_CURVE)
    write_butterfly(tmp_path, mode, F_CURVE, G_CURVE, supply=VDD * (1 + share))
    if passes:
        assert read_butterflies(tmp_path)[mode].margin > 0.5
    else:
        with pytest.raises(AnalysisError, match=f"{mode}_q.dat at .* V, more than 1% apart"):
            read_butterflies(tmp_path)


# ----------------------------------------------------------------------------
# Missing and garbled curves
# ----------------------------------------------------------------------------

def copied_run(tmp_path):
    for path in REAL.glob("*.dat"):
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


@pytest.mark.parametrize("name", ["hold_q.dat", "hold_qb.dat", "read_q.dat", "read_qb.dat"])
def test_missing_curve_fails(tmp_path, name):
    (copied_run(tmp_path) / name).unlink()
    with pytest.raises(AnalysisError, match=f"{name}: no such file"):
        read_butterflies(tmp_path)


@pytest.mark.parametrize("header", ["v-sweep sense force", "v-sweep force", "v-sweep force sense extra", ""])
def test_wrong_header_fails(tmp_path, header):
    path = copied_run(tmp_path) / "read_qb.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[1:]]) + "\n")
    with pytest.raises(AnalysisError, match="read_qb.dat: the header reads"):
        read_butterflies(tmp_path)


@pytest.mark.parametrize("change, words", [
    (lambda line: line.replace("e-01", "e-0?"), "not a row of numbers"),
    (lambda line: line.rsplit(None, 1)[0], "2 fields"),
    (lambda line: line + " 0.5", "4 fields"),
    (lambda line: line.rsplit(None, 1)[0] + " nan", "not finite"),
    (lambda line: line.rsplit(None, 1)[0] + " inf", "not finite"),
])
def test_garbled_line_fails(tmp_path, change, words):
    path = copied_run(tmp_path) / "hold_qb.dat"
    lines = path.read_text().splitlines()
    lines[200] = change(lines[200])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match=f"hold_qb.dat.*{words}"):
        read_butterflies(tmp_path)


def test_short_file_fails(tmp_path):
    path = copied_run(tmp_path) / "hold_q.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    with pytest.raises(AnalysisError, match="hold_q.dat: 19 points"):
        read_butterflies(tmp_path)


def test_force_that_does_not_rise_fails(tmp_path):
    path = copied_run(tmp_path) / "read_q.dat"
    lines = path.read_text().splitlines()
    lines[101] = lines[100]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match="read_q.dat, line 102: the forced node does not rise"):
        read_butterflies(tmp_path)


def test_curve_that_does_not_invert_fails(tmp_path):
    for mode in snm.MODES:
        write_butterfly(tmp_path, mode, F_CURVE, G_CURVE)
    force = sweep()
    wrdata(tmp_path / "hold_q.dat", {"v-sweep": force, "force": force, "sense": 1.2 * force})
    with pytest.raises(AnalysisError, match="hold_q.dat: the sensed node rises"):
        read_butterflies(tmp_path)


# ----------------------------------------------------------------------------
# R14: one instance a run
# ----------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    scale = {"": 1, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "m": 1e-3}
    assert match and match[2].lower() in scale, f"cannot read the value '{text}'"
    return float(match[1]) * scale[match[2].lower()]


def bench_lines():
    lines = [line.split("*", 1)[0].strip() for line in BENCH.read_text().splitlines()[1:]]
    lines = [line for line in lines if line]
    at = lines.index(".control")
    return lines[:at], lines[at + 1:lines.index(".endc")]


def test_bench_forces_one_instance_through_altered_resistors():
    elements, control = bench_lines()
    instances = [line.split() for line in elements if line[0].lower() == "x"]
    cells = [words for words in instances if words[-1] == "sram_bitcell"]
    assert len(cells) == 1, f"{len(cells)} instances of sram_bitcell"
    storage = {f"{cells[0][0]}.q": "q", f"{cells[0][0]}.qb": "qb"}

    # forcing sources and the resistor of each
    words = {line.split()[0].lower(): line.split() for line in elements if line[0].lower() in "vr"}
    resistors = {name: fields for name, fields in words.items() if name[0] == "r"}
    swept = [line.split()[1].lower() for line in control if line.split()[0] == "dc"]
    assert set(swept) == {"vfq", "vfqb"}
    reaches = {}
    for source in set(swept):
        node = words[source][1]
        assert words[source][2] == "0" and node not in storage
        through = [name for name, fields in resistors.items() if node in fields[1:3]]
        assert len(through) == 1, f"{source} drives {len(through)} resistors"
        far = [end for end in resistors[through[0]][1:3] if end != node]
        assert far[0] in storage
        reaches[source] = (through[0], far[0])
    assert {far for _, far in reaches.values()} == set(storage)

    # resistor values through the control script
    values = {name: number(fields[3]) for name, fields in resistors.items()}
    altered, sweeps = set(), 0
    pending = None
    for line in control:
        fields = line.replace("=", " = ").split()
        if fields[0] == "alter" and fields[1].lower() in resistors:
            values[fields[1].lower()] = number(fields[-1])
            altered.add(fields[1].lower())
        elif fields[0] == "dc":
            if sweeps:
                assert altered >= set(resistors), f"sweep {sweeps + 1} follows no alteration of {set(resistors) - altered}"
            resistor, far = reaches[fields[1].lower()]
            assert values[resistor] <= 10
            assert all(value >= 1e9 for name, value in values.items() if name != resistor)
            altered, sweeps, pending = set(), sweeps + 1, far
        elif fields[0] == "let" and fields[1] == "force":
            assert line.endswith(f"v({pending})")
        elif fields[0] == "wrdata":
            assert fields[1].endswith(f"_{storage[pending]}.dat")
    assert sweeps == 4


def run_bench(folder, schematic):
    """The noise-margin bench at SKY130 tt on schematic, in folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder.mkdir(parents=True)
    shutil.copy(schematic, folder / "cell.spice")
    lines = BENCH.read_text().splitlines()
    header = corners.header("sky130", corners.Corner("tt", "tt", VDD, 27))
    deck = folder / "run.sp"
    deck.write_text("\n".join([lines[0], *header, ".include cell.spice", *lines[1:]]) + "\n")
    (folder / ".spiceinit").write_text(corners.spiceinit("sky130"))
    assert "set num_threads=1" in deck.read_text()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=NGSPICE)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice timed out after {NGSPICE} s on {deck}")
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice failed on {deck}: {done.stdout[-500:]}"
    return read_butterflies(folder)


@pytest.fixture(scope="module")
def weak_pull_down(tmp_path_factory):
    """The symmetric bitcell and a copy whose xpdl is half as wide (w=0.42 against 0.84)."""
    folder = tmp_path_factory.mktemp("weak_pull_down")
    text = BITCELL.read_text()
    weak, count = re.subn(r"(?m)^(xpdl\s.*\bw=)0\.84\b", r"\g<1>0.42", text)
    assert count == 1
    (folder / "weak.spice").write_text(weak)
    return folder, run_bench(folder / "symmetric", BITCELL), run_bench(folder / "weak", folder / "weak.spice")


def test_weak_pull_down_shrinks_its_own_read_lobe(weak_pull_down):
    """xpdl holds q low, so its state is the upper-left lobe (q low, qb high). A weaker xpdl loses more of the read
    current from bl, q rises further, and that lobe shrinks (found 416.6 to 275.0 mV). xpdl belongs only to the
    inverter that drives q, so the other half of the butterfly, qb = f(q), stays put, and the sweep that forces qb
    is the one that sees the change: both halves are drawn from the one instance."""
    folder, symmetric, weak = weak_pull_down
    assert weak["read"].crossings == 3
    assert weak["read"].upper.side < symmetric["read"].upper.side - 0.1

    q_symmetric, qb_symmetric = symmetric["read"].first
    q_weak, qb_weak = weak["read"].first
    assert np.max(np.abs(np.interp(q_symmetric, q_weak, qb_weak) - qb_symmetric)) < 1e-3
    assert np.max(np.abs(weak["read"].second[0] - symmetric["read"].second[0])) > 0.1


@pytest.mark.xfail(strict=True, reason="xpdl is also the pull-down of the inverter that bounds the lower-right lobe: "
                                       "the weaker device moves that inverter's switching point up, and the "
                                       "lower-right read lobe grows from 416.6 to 443.3 mV")
def test_weak_pull_down_leaves_the_other_read_lobe(weak_pull_down):
    """The lower-right read lobe (q high, qb low) is held by xpdr, which is unchanged."""
    folder, symmetric, weak = weak_pull_down
    assert weak["read"].lower.side == pytest.approx(symmetric["read"].lower.side, abs=5e-3)


# ----------------------------------------------------------------------------
# Bit comparison
# ----------------------------------------------------------------------------

def pattern_run(folder, diffs, times=(0.0, 10e-9, 20e-9)):
    """pattern.dat holding each column's difference constant over times."""
    columns = {"time": np.array(times)}
    for column, diff in enumerate(diffs):
        columns[f"diff{column}"] = np.full(len(times), diff)
    wrdata(folder / "pattern.dat", columns)
    return folder


def schedule(folder, *lines):
    path = folder / "reads.csv"
    path.write_text("\n".join(["time_ns,row,pattern,read,bits", *lines]) + "\n")
    return path


def test_case_reads_back_every_bit():
    found = read_back(CASES / "pattern", READS)
    assert (found.bit_errors, found.bits_checked) == (0, 64)
    assert [read.found for read in found.reads] == [read.written for read in found.reads]
    read = found.reads[4]
    assert read.time == pytest.approx(30e-9, rel=1e-12)
    assert (read.row, read.pattern, read.read, read.written, read.found) == (2, "checker", "1", "01010101", "01010101")
    assert read.smallest == pytest.approx(0.2)


def test_reads_of_the_case_schedule():
    entries = read_schedule(READS)
    assert len(entries) == 8
    assert entries[0] == Scheduled(10e-9, 0, "zeros", "1", "00000000", f"{READS}, line 2")


@pytest.mark.parametrize("diff, bit, errors, found", [
    (SENSE_MARGIN * 1.001, "1", 0, "1"),
    (SENSE_MARGIN * 0.999, "1", 1, "x"),
    (-SENSE_MARGIN * 1.001, "0", 0, "0"),
    (-SENSE_MARGIN * 0.999, "0", 1, "x"),
    (SENSE_MARGIN, "1", 0, "1"),
    (-SENSE_MARGIN, "0", 0, "0"),
    (0.3, "0", 1, "1"),
    (-0.3, "1", 1, "0"),
])
def test_difference_just_either_side_of_the_sense_margin(tmp_path, diff, bit, errors, found):
    diffs = [0.3] * 8
    diffs[3] = diff
    bits = "11" + "1" + bit + "1111"
    result = read_back(pattern_run(tmp_path, diffs), schedule(tmp_path, f"10,4,ones,1,{bits}"))
    assert (result.bit_errors, result.bits_checked) == (errors, 8)
    assert result.reads[0].found == "111" + found + "1111"


@pytest.mark.parametrize("least", [0, 7])
def test_least_difference_in_either_column(tmp_path, least):
    diffs = [0.3 + 0.01 * column for column in range(8)]
    diffs[least] = -0.15
    result = read_back(pattern_run(tmp_path, diffs), schedule(tmp_path, "10,0,mixed,1," + "".join(
        "0" if value < 0 else "1" for value in diffs)))
    assert result.bit_errors == 0
    assert result.reads[0].smallest == pytest.approx(0.15)


def test_difference_is_interpolated_between_samples(tmp_path):
    columns = {"time": np.array([0.0, 10e-9])}
    for column in range(8):
        columns[f"diff{column}"] = np.array([-0.3, 0.3])
    wrdata(tmp_path / "pattern.dat", columns)
    found = read_back(tmp_path, schedule(tmp_path, "6.8,0,ones,1,11111111", "3.2,0,zeros,1,00000000",
                                         "5,0,ones,1,11111111"))
    assert [read.smallest for read in found.reads] == pytest.approx([0.108, 0.108, 0.0])
    assert [read.found for read in found.reads] == ["1" * 8, "0" * 8, "x" * 8]
    assert (found.bit_errors, found.bits_checked) == (8, 24)


@pytest.mark.parametrize("time, passes", [(0, True), (20, True), (19.999, True), (20.001, False), (-0.001, False)])
def test_read_time_just_inside_and_outside_the_waveform(tmp_path, time, passes):
    reads = schedule(tmp_path, f"{time},0,ones,1,11111111")
    pattern_run(tmp_path, [0.3] * 8)
    if passes:
        assert read_back(tmp_path, reads).bit_errors == 0
    else:
        with pytest.raises(AnalysisError, match="reads.csv, line 2: the read at .* outside the waveform"):
            read_back(tmp_path, reads)


def test_both_reads_of_a_row_are_counted(tmp_path):
    found = read_back(pattern_run(tmp_path, [0.3] * 8), schedule(tmp_path, "5,2,ones,1,11111111", "15,2,ones,2,11111111"))
    assert found.bits_checked == 16


@pytest.mark.parametrize("line, words", [
    ("10,8,ones,1,11111111", "row '8' is none of 0 to 7"),
    ("10,-1,ones,1,11111111", "row '-1'"),
    ("10,1.0,ones,1,11111111", "row '1.0'"),
    ("10,7,ones,1,1111111", "not 8 characters"),
    ("10,7,ones,1,111111111", "not 8 characters"),
    ("10,7,ones,1,1111111a", "not 8 characters"),
    ("10,7,ones,1", "4 fields"),
    ("10,7,ones,1,11111111,1", "6 fields"),
    ("ten,7,ones,1,11111111", "not a number"),
    ("nan,7,ones,1,11111111", "not finite"),
    ("10,7,,1,11111111", "empty"),
])
def test_garbled_schedule_line_fails(tmp_path, line, words):
    pattern_run(tmp_path, [0.3] * 8)
    reads = schedule(tmp_path, "5,0,ones,1,11111111", line)
    with pytest.raises(AnalysisError, match=f"reads.csv, line 3: .*{re.escape(words)}"):
        read_back(tmp_path, reads)


def test_row_seven_is_the_last_row(tmp_path):
    pattern_run(tmp_path, [0.3] * 8)
    assert read_back(tmp_path, schedule(tmp_path, "5,7,ones,1,11111111")).reads[0].row == 7


@pytest.mark.parametrize("text, words", [
    ("time_ns,row,pattern,read,bits\n", "no reads"),
    ("", "empty"),
    ("time,row,pattern,read,bits\n5,0,ones,1,11111111\n", "header"),
])
def test_empty_or_unheaded_schedule_fails(tmp_path, text, words):
    pattern_run(tmp_path, [0.3] * 8)
    (tmp_path / "reads.csv").write_text(text)
    with pytest.raises(AnalysisError, match=words):
        read_back(tmp_path, tmp_path / "reads.csv")


def test_missing_files_fail(tmp_path):
    reads = schedule(tmp_path, "5,0,ones,1,11111111")
    with pytest.raises(AnalysisError, match="pattern.dat: no such file"):
        read_back(tmp_path, reads)
    pattern_run(tmp_path, [0.3] * 8)
    with pytest.raises(AnalysisError, match="absent.csv: no such file"):
        read_back(tmp_path, tmp_path / "absent.csv")


@pytest.mark.parametrize("change, words", [
    (lambda lines: lines.__setitem__(0, lines[0].replace("diff7", "diffx")), "no column diff7"),
    (lambda lines: lines.__setitem__(20, lines[20].replace("e-01", "e-0?", 1)), "not a row of numbers"),
    (lambda lines: lines.__setitem__(20, lines[20].rsplit(None, 1)[0]), "8 fields"),
    (lambda lines: lines.__setitem__(20, lines[20].rsplit(None, 1)[0] + " nan"), "not finite"),
    (lambda lines: lines.__setitem__(21, lines[20]), "time does not increase"),
])
def test_garbled_waveform_fails(tmp_path, change, words):
    shutil.copy(CASES / "pattern" / "pattern.dat", tmp_path / "pattern.dat")
    lines = (tmp_path / "pattern.dat").read_text().splitlines()
    change(lines)
    (tmp_path / "pattern.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match=words):
        read_back(tmp_path, READS)


def test_non_finite_sample_fails():
    time = np.array([0.0, 10e-9, 20e-9])
    diffs = [np.full(3, 0.3) for _ in range(8)]
    diffs[5][1] = math.nan
    with pytest.raises(AnalysisError, match="not finite"):
        compare(time, diffs, [Scheduled(5e-9, 0, "ones", "1", "11111111", "reads.csv, line 2")])


def test_empty_schedule_in_a_comparison_fails():
    with pytest.raises(AnalysisError, match="no reads"):
        compare(np.array([0.0, 1e-9]), [np.zeros(2)] * 8, [])


def test_pattern_command_prints_the_table(tmp_path):
    done = subprocess.run([sys.executable, "-m", "goplin.analysis.pattern", str(CASES / "pattern"), "--schedule", str(READS)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].split() == ["time_ns", "row", "pattern", "read", "written", "found", "least_mv"]
    assert lines[5].split() == ["30.0000", "2", "checker", "1", "01010101", "01010101", "200.0"]
    assert lines[-2:] == ["bit_errors = 0", "bits_checked = 64"]


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_post_snm_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(copied_run(tmp_path)))
    assert post.main(["snm"]) == 0
    assert printed(capsys.readouterr().out) == pytest.approx({
        "hold_snm_mv": 704.938, "read_snm_mv": 416.599,
        "hold_lobe_upper_mv": 704.938, "hold_lobe_lower_mv": 704.938,
        "read_lobe_upper_mv": 416.599, "read_lobe_lower_mv": 416.599}, abs=1e-3)


def test_post_pattern_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pattern" / "pattern.dat", tmp_path / "pattern.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(pattern.SCHEDULE_ENV, str(READS))
    assert post.main(["pattern"]) == 0
    assert printed(capsys.readouterr().out) == {"bit_errors": 0, "bits_checked": 64}


def test_post_pattern_takes_the_bench_schedule_by_default(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pattern" / "pattern.dat", tmp_path / "pattern.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv(pattern.SCHEDULE_ENV, raising=False)
    monkeypatch.chdir(tmp_path)
    assert post.main(["pattern"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "benches/weight_sram/pattern_reads.csv: no such file" in captured.err


@pytest.mark.parametrize("bench", ["snm", "pattern"])
def test_post_without_its_files_fails(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(pattern.SCHEDULE_ENV, str(READS))
    assert post.main([bench]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such file" in captured.err


def test_post_snm_of_a_lost_lobe_prints_no_margin(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, "hold", F_CURVE, G_CURVE)
    write_butterfly(tmp_path, "read", (1.75, 0.150, 0.70, 0.74), NARROW_G)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["snm"]) == 0
    values = printed(capsys.readouterr().out)
    assert values["read_snm_mv"] <= 0
    assert values["hold_snm_mv"] == pytest.approx(UPPER * 1e3, abs=1e-3)


@pytest.mark.parametrize("mirrored", [False, True])
def test_post_snm_of_a_lost_lobe_prints_every_lobe_at_zero_or_less(tmp_path, monkeypatch, capsys, mirrored):
    """A read butterfly that crosses once prints both lobes at zero or less, beside a hold butterfly whose lobes
    are printed as they are."""
    first, second = (1.75, 0.150, 0.70, 0.74), NARROW_G
    if mirrored:
        first, second = second, first
    write_butterfly(tmp_path, "hold", F_CURVE, G_CURVE)
    write_butterfly(tmp_path, "read", first, second)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["snm"]) == 0
    values = printed(capsys.readouterr().out)
    assert values["read_snm_mv"] <= 0
    assert values["read_lobe_upper_mv"] <= 0
    assert values["read_lobe_lower_mv"] <= 0
    assert values["hold_lobe_upper_mv"] == pytest.approx(UPPER * 1e3, abs=1e-3)
    assert values["hold_lobe_lower_mv"] == pytest.approx(LOWER * 1e3, abs=1e-3)


def test_snm_command_of_a_lost_lobe_prints_every_lobe_at_zero_or_less(tmp_path, capsys):
    write_butterfly(tmp_path, "hold", (1.75, 0.150, 0.70, 0.74), NARROW_G)
    write_butterfly(tmp_path, "read", F_CURVE, G_CURVE)
    assert snm.main([str(tmp_path)]) == 0
    values = printed(capsys.readouterr().out)
    assert values["hold_crossings"] == 1
    assert max(values["hold_snm_mv"], values["hold_lobe_upper_mv"], values["hold_lobe_lower_mv"]) <= 0
    assert values["read_snm_mv"] == pytest.approx(UPPER * 1e3, abs=1e-3)


def test_post_module_exits_non_zero_on_a_garbled_curve(tmp_path):
    path = copied_run(tmp_path) / "read_q.dat"
    path.write_text(path.read_text().replace("e-01", "e-0?", 1))
    done = subprocess.run([sys.executable, "-m", "goplin.analysis.post", "snm"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=120)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "read_q.dat" in done.stderr
