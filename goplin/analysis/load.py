# ----------------------------------------------------------------------------
# load.py  Bits read back through the weight-store loader
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy as np

from .waveform import AnalysisError, check_increasing, read_columns

WORDS        = 8
BITS         = 8
THRESHOLD    = 0.5      # share of the supply that divides a 0 from a 1
MARGIN       = 0.25     # share of the supply either side of the threshold inside which a bit is an error
WAVEFORM     = "load.dat"
OUTPUT       = "v(dout)"
SCHEDULE     = "benches/tab_row/load_reads.csv"
SCHEDULE_ENV = "LOAD_READS"
SUPPLY_ENV   = "SIGNOFF_VDD"
HEADER       = ["time_ns", "word", "bit", "expected", "pattern", "read"]
UNDECIDED    = "x"


@dataclasses.dataclass(frozen=True)
class Scheduled:
    time: float         # s
    word: int
    bit: int
    expected: str
    pattern: str
    read: str
    where: str          # file and line


@dataclasses.dataclass(frozen=True)
class Bit:
    entry: Scheduled
    level: float        # V at the sample instant
    found: str          # 0, 1 or x inside the margin


@dataclasses.dataclass(frozen=True)
class Comparison:
    bit_errors: int
    bits_checked: int
    bits: list


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def supply(text=None):
    """The corner's supply in V, from the sign-off's environment unless given."""
    text = os.environ.get(SUPPLY_ENV) if text is None else text
    if text is None or not text.strip():
        raise AnalysisError(f"{SUPPLY_ENV} is not set")
    try:
        value = float(text)
    except ValueError:
        raise AnalysisError(f"{SUPPLY_ENV} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise AnalysisError(f"{SUPPLY_ENV} '{text}' is not a positive supply")
    return value


def read_schedule(path):
    """Every bit of the load bench to compare, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")
    lines = [(number, row) for number, row in enumerate(csv.reader(path.read_text(errors="replace").splitlines()), 1)
             if any(field.strip() for field in row)]
    if not lines:
        raise AnalysisError(f"{path}: empty")
    header = [field.strip() for field in lines[0][1]]
    if header != HEADER:
        raise AnalysisError(f"{path}: the header reads '{','.join(header)}', not '{','.join(HEADER)}'")

    found = []
    seen = {}
    for number, row in lines[1:]:
        where = f"{path}, line {number}"
        fields = [field.strip() for field in row]
        if len(fields) != len(HEADER):
            raise AnalysisError(f"{where}: {len(fields)} fields, {len(HEADER)} are needed")
        time, word, bit, expected, pattern, read = fields
        try:
            time = float(time) * 1e-9
        except ValueError:
            raise AnalysisError(f"{where}: the time '{time}' is not a number") from None
        if not math.isfinite(time):
            raise AnalysisError(f"{where}: the time is not finite")
        if not re.fullmatch(r"[0-9]+", word) or int(word) >= WORDS:
            raise AnalysisError(f"{where}: the word '{word}' is none of 0 to {WORDS - 1}")
        if not re.fullmatch(r"[0-9]+", bit) or int(bit) >= BITS:
            raise AnalysisError(f"{where}: the bit '{bit}' is none of 0 to {BITS - 1}")
        if expected not in ("0", "1"):
            raise AnalysisError(f"{where}: the expected value '{expected}' is neither 0 nor 1")
        if not pattern or not read:
            raise AnalysisError(f"{where}: the pattern or read field is empty")
        key = (pattern, read, int(word), int(bit))
        if key in seen:
            raise AnalysisError(f"{where}: bit {bit} of word {word}, {pattern} read {read}, is scheduled on {seen[key]} too")
        seen[key] = f"line {number}"
        found.append(Scheduled(time, int(word), int(bit), expected, pattern, read, where))
    if not found:
        raise AnalysisError(f"{path}: no bits")
    return found


def schedule_path():
    return pathlib.Path(os.environ.get(SCHEDULE_ENV) or SCHEDULE)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def decide(level, vdd):
    if level >= (THRESHOLD + MARGIN) * vdd:
        return "1"
    if level <= (THRESHOLD - MARGIN) * vdd:
        return "0"
    return UNDECIDED


def compare(time, dout, schedule, vdd):
    """Each scheduled bit against dout at its sample instant."""
    time, dout = np.asarray(time, float), np.asarray(dout, float)
    if len(time) < 2 or dout.shape != time.shape:
        raise AnalysisError("time and dout differ in length or hold fewer than 2 points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(dout)):
        raise AnalysisError("time or dout holds a value that is not finite")
    check_increasing(time, "time")
    if not schedule:
        raise AnalysisError("no bits are scheduled")

    bits = []
    for entry in schedule:
        if not time[0] <= entry.time <= time[-1]:
            raise AnalysisError(f"{entry.where}: the sample at {entry.time * 1e9:.6g} ns is outside the waveform "
                                f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
        level = float(np.interp(entry.time, time, dout))
        bits.append(Bit(entry, level, decide(level, vdd)))
    errors = sum(bit.found != bit.entry.expected for bit in bits)
    return Comparison(errors, len(bits), bits)


def read_back(folder, schedule=None, vdd=None):
    """The comparison of one run folder's load.dat with the schedule."""
    vdd = supply() if vdd is None else vdd
    entries = read_schedule(schedule_path() if schedule is None else schedule)
    columns = read_columns(pathlib.Path(folder) / WAVEFORM, ["time", OUTPUT], 2)
    return compare(columns["time"], columns[OUTPUT], entries, vdd)


def figures(folder):
    found = read_back(folder)
    return {"bit_errors": found.bit_errors, "bits_checked": found.bits_checked}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def words(found, vdd):
    """One row a word read: (first sample in s, word, pattern, read, written, found, least distance from the
    threshold in V), bits written and found from bit 7 down."""
    groups = {}
    for bit in found.bits:
        entry = bit.entry
        groups.setdefault((entry.pattern, entry.read, entry.word), []).append(bit)
    rows = []
    for (pattern, read, word), members in groups.items():
        members = sorted(members, key=lambda bit: -bit.entry.bit)
        written = "".join(bit.entry.expected for bit in members)
        seen = "".join(bit.found for bit in members)
        least = min(abs(bit.level - THRESHOLD * vdd) for bit in members)
        rows.append((min(bit.entry.time for bit in members), word, pattern, read, written, seen, least))
    return sorted(rows)


def table(found, vdd):
    lines = [f"{'time_ns':>10}  {'word':>4}  {'pattern':<8}  {'read':<4}  {'written':<8}  {'found':<8}  {'least_mv':>8}"]
    for time, word, pattern, read, written, seen, least in words(found, vdd):
        lines.append(f"{time * 1e9:>10.3f}  {word:>4}  {pattern:<8}  {read:<4}  {written:<8}  {seen:<8}  "
                     f"{least * 1e3:>8.1f}")
    lines.append(f"bit_errors = {found.bit_errors}")
    lines.append(f"bits_checked = {found.bits_checked}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplin.analysis.load",
                                     description="Bits read back in one run folder of the load bench")
    parser.add_argument("folder")
    parser.add_argument("--schedule", help=f"bits of the bench (default ${SCHEDULE_ENV}, else {SCHEDULE})")
    parser.add_argument("--vdd", help=f"supply in V (default ${SUPPLY_ENV})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        vdd = supply(arguments.vdd)
        found = read_back(arguments.folder, arguments.schedule, vdd)
    except AnalysisError as error:
        print(f"load: {error}", file=sys.stderr)
        return 1
    print(table(found, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main())
