# ----------------------------------------------------------------------------
# test_write_pulse.py  Shortest we pulse that writes the sign cell
# ----------------------------------------------------------------------------

import importlib.util

import numpy as np
import pytest

from goplin.analysis.stage_timing import TimingError
from goplin.analysis.waveform import AnalysisError

from conftest import fake_ngspice

VDD   = 1.62
WIDTH = 5e-9
EDGE  = 0.1e-9
STEP  = 0.05e-9


@pytest.fixture
def study(root):
    spec = importlib.util.spec_from_file_location("write_pulse", root / "benches" / "tab_row" / "write_pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp(time, start, level_from, level_to):
    fraction = np.clip((time - start) / EDGE + 0.5, 0, 1)
    return level_from + (level_to - level_from) * fraction


def waveform(study, path, value=1, q_end=None, chain=None, held=None, stop=None, header=None, bench=None):
    """A run as wrdata writes it: the word in the chain, a write of value with the bench's pulse."""
    bench = bench or study.STORE
    start, fall = bench.we_start + EDGE / 2, bench.we_start + WIDTH + EDGE / 2
    time = np.arange(0, fall + (stop if stop is not None else 20e-9), STEP)
    old = 1 - value if held is None else held
    we = ramp(time, start, 0, VDD) - ramp(time, fall, 0, VDD)
    word = ramp(time, start + 0.6e-9, 0, VDD) - ramp(time, fall + 1.2e-9, 0, VDD)
    driven = VDD - ramp(time, start + 0.25e-9, 0, VDD) + ramp(time, fall + 1.1e-9, 0, VDD)
    other = VDD - ramp(time, start + 0.5e-9, 0, 0.7 * VDD) + ramp(time, fall + 1.1e-9, 0, 0.7 * VDD)
    lines = {value: driven, 1 - value: other}
    new = VDD * value if q_end is None else q_end
    cell = ramp(time, start + 3e-9, old * VDD, new)
    cellb = ramp(time, start + 3e-9, (1 - old) * VDD, VDD * (1 - value))
    stages = chain or study.stage_values(study.word(value))
    columns = [time, we, word, lines[0], lines[1], cell, cellb]
    names = header or [bench.columns[role] for role in ("time", "we", "word", "line0", "line1", "cell", "cellb")]
    if bench.chain:
        columns += [np.full_like(time, bit * VDD) for bit in stages]
        names = names + list(bench.chain) if header is None else names
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows))
    return path


# ----------------------------------------------------------------------------
# Word
# ----------------------------------------------------------------------------

def test_the_word_addresses_word_0_and_puts_the_value_in_stage_7(study):
    bits = study.word(1)
    assert len(bits) == 11 and bits[study.SIGN] == 1
    stages = study.stage_values(bits)
    assert stages[7] == 1
    assert stages[8:] == [0, 0, 0]
    assert study.stage_values(study.word(0))[7] == 0


def test_a_word_of_the_wrong_length_or_value_is_refused(study):
    with pytest.raises(AnalysisError, match="holds 11"):
        study.stage_values([0] * 10)
    with pytest.raises(AnalysisError, match="neither 0 nor 1"):
        study.word(2)


def test_the_deck_holds_every_schematic_and_setting(study):
    corner = study.corner_named("ss_cold")
    text = study.deck(corner, 1, 2e-9, 114e-15, 1e-9)
    for name in ("shift_stage", "loader", "sram_bitcell", "sram_array_8x8", "weight_store"):
        assert f"{name}.spice" in text
    assert "bit_3=1" in text and "held=0" in text and "load=1.14e-13" in text and "step=5n" in text
    assert ".option reltol" not in text
    assert ".option reltol=1e-2" in study.deck(corner, 1, 2e-9, 0, 1e-9, options="reltol=1e-2")


def test_the_path_bench_takes_the_loader_without_its_chain(study, root):
    text = (root / "schematics" / "sky130" / "loader.spice").read_text()
    subcircuit = study.loader_write(text)
    instances = [line.split()[0] for line in subcircuit.splitlines()[1:] if line.strip() and line[0] == "x"]
    assert not any(name.startswith(("xmx", "xst", "xck", "xout")) for name in instances)
    assert sum(name.startswith("xcol") for name in instances) == 8
    assert sum(name.startswith("xwl") for name in instances) == 8
    assert subcircuit.splitlines()[0].split()[1:4] == ["loader_write", "we", "re"]
    assert "q10 qb0" in subcircuit.splitlines()[0]


def test_a_loader_without_its_chain_is_refused(study, root):
    text = (root / "schematics" / "sky130" / "loader.spice").read_text()
    with pytest.raises(TimingError, match="chain, clock and dout instances"):
        study.loader_write(text.replace("xst10  d10", "xlast  d10"))
    with pytest.raises(TimingError, match="defines loader 0 times"):
        study.loader_write(text.replace(".subckt loader ", ".subckt loader2 "))


def test_the_path_deck_defines_the_loader_without_its_chain(study):
    text = study.deck(study.corner_named("tt"), 0, 2e-9, 0.0, 1e-9, bench=study.PATH)
    assert ".subckt loader_write" in text and "step=10p" in text and "held=1" in text


def test_an_unknown_corner_is_refused(study):
    with pytest.raises(TimingError, match="no corner nocorner"):
        study.corner_named("nocorner")


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value", [1, 0])
def test_a_clean_write_is_seen_with_its_edges(study, tmp_path, value):
    write = study.read_write(waveform(study, tmp_path / "write.dat", value), value, VDD)
    assert write.written
    assert write.events["we_fall"] == pytest.approx(WIDTH, abs=1e-12)
    assert write.events["wl_rise"] == pytest.approx(0.6e-9, abs=1e-12)
    assert write.events["line_fall"] == pytest.approx(0.25e-9, abs=1e-12)
    assert write.events["line_rise"] == pytest.approx(WIDTH + 1.1e-9, abs=1e-12)
    assert write.events["wl_fall"] == pytest.approx(WIDTH + 1.2e-9, abs=1e-12)
    assert write.events["cell_flip"] == pytest.approx(3e-9, abs=1e-12)
    assert write.split == pytest.approx(VDD, abs=1e-9)
    assert write.other_low == pytest.approx(0.3 * VDD, abs=1e-9)


def test_the_path_bench_needs_no_chain(study, tmp_path):
    path = waveform(study, tmp_path / "write.dat", 0, bench=study.PATH)
    assert study.read_write(path, 0, VDD, study.PATH).written


@pytest.mark.parametrize("share, written", [(0.099, True), (0.101, False)])
def test_a_cell_just_either_side_of_its_rail_band(study, tmp_path, share, written):
    path = waveform(study, tmp_path / "write.dat", 1, q_end=VDD * (1 - share))
    assert study.read_write(path, 1, VDD).written is written


def test_a_write_that_does_not_flip_the_cell_fails(study, tmp_path):
    write = study.read_write(waveform(study, tmp_path / "write.dat", 1, q_end=0.0), 1, VDD)
    assert not write.written


def test_a_word_that_was_not_shifted_in_is_an_error(study, tmp_path):
    chain = study.stage_values(study.word(1))
    chain[9] = 1
    with pytest.raises(AnalysisError, match="stage 9 .* not shifted in"):
        study.read_write(waveform(study, tmp_path / "write.dat", 1, chain=chain), 1, VDD)


def test_a_cell_that_already_holds_the_value_is_an_error(study, tmp_path):
    with pytest.raises(AnalysisError, match="does not hold 0"):
        study.read_write(waveform(study, tmp_path / "write.dat", 1, held=1), 1, VDD)


def test_a_run_that_ends_before_the_write_is_an_error(study, tmp_path):
    with pytest.raises(AnalysisError, match="before the write"):
        study.read_write(waveform(study, tmp_path / "write.dat", 1, stop=-study.STORE.we_start + 2e-9), 1, VDD)


def test_a_missing_or_garbled_waveform_is_an_error(study, tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        study.read_write(tmp_path / "absent.dat", 1, VDD)
    path = waveform(study, tmp_path / "write.dat", 1)
    lines = path.read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    path.write_text("\n".join(lines))
    with pytest.raises(AnalysisError, match="fields under a header"):
        study.read_write(path, 1, VDD)


def test_a_waveform_without_the_cell_is_an_error(study, tmp_path):
    columns = study.STORE.columns
    names = [columns["time"], columns["we"], columns["word"], columns["line0"], columns["line1"],
             "v(xdut.xarray.xr0.xc6.q)", columns["cellb"], *study.STORE.chain]
    with pytest.raises(AnalysisError, match="no column"):
        study.read_write(waveform(study, tmp_path / "write.dat", 1, header=names), 1, VDD)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("widths, value", [((2e-9, 3e-9), 0), ((3e-9, 2e-9), 1)])
def test_the_longer_of_the_two_values_is_the_case_figure(study, widths, value):
    write = study.Write(True, {}, 0.0, 0.0)
    found = {1: study.Shortest(1, widths[0], 0, write, 12), 0: study.Shortest(0, widths[1], 0, write, 12)}
    assert study.worst_value(found).value == value
    assert study.worst_value(found).width == 3e-9


def test_a_cell_that_no_pulse_writes_fails_the_search(study, tmp_path, monkeypatch):
    def never(corner, folder, value, width, load, clock_rise, step, options, bench, schematics):
        return study.Write(False, {}, 0.0, 0.0)
    monkeypatch.setattr(study, "simulate", never)
    with pytest.raises(AnalysisError, match="passing end"):
        study.shortest(study.corner_named("tt"), tmp_path, 1, 0.0, 1e-9)


def test_the_search_closes_on_the_width_within_its_resolution(study, tmp_path, monkeypatch):
    def threshold(corner, folder, value, width, load, clock_rise, step, options, bench, schematics):
        return study.Write(width >= 2.345e-9, {"width": width}, 0.0, 0.0)
    monkeypatch.setattr(study, "simulate", threshold)
    found = study.shortest(study.corner_named("tt"), tmp_path, 1, 0.0, 1e-9)
    resolution = (study.WIDTHS[1] - study.WIDTHS[0]) / 2 ** study.STEPS
    assert found.failing < 2.345e-9 <= found.width
    assert found.width - found.failing == pytest.approx(resolution)
    assert found.runs == study.STEPS + 2


def test_a_failing_ngspice_fails_the_write(study, tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'Error: unknown subckt: weight_store'\nexit 0\n")
    with pytest.raises(TimingError, match="unknown subckt"):
        study.simulate(study.corner_named("tt"), tmp_path / "run", 1, 2e-9, 0.0, 1e-9)


def test_the_report_lists_a_failed_case_as_an_error(study):
    case = study.CASES[0]
    text = study.report([(case, (AnalysisError("the word was not shifted in"), 0.0))], study.STEPS)
    assert "ERROR the word was not shifted in" in text


def test_one_width_is_reported_for_both_values_and_a_miss_is_seen(study, tmp_path, monkeypatch):
    def threshold(corner, folder, value, width, load, clock_rise, step, options, bench, schematics):
        events = {name: 1e-9 for name in study.EVENTS}
        return study.Write(value == 1, events, 0.5, 0.1)
    monkeypatch.setattr(study, "simulate", threshold)
    case = study.CASES[0]
    found, _ = study.run_width(case, tmp_path, 2e-9)
    text = study.width_report([(case, (found, 0.0))], 2e-9)
    assert f"{case.name:<24}     1     yes" in text
    assert f"{case.name:<24}     0      no" in text


def test_a_width_outside_the_search_is_refused(study, capsys):
    assert study.main(["--cases", "tt_unloaded", "--width", "20e-9"]) == 2
    assert "a width between" in capsys.readouterr().err
