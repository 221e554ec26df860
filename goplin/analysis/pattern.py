# ----------------------------------------------------------------------------
# pattern.py  Bits read back from the 8x8 weight store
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

ROWS         = 8
COLUMNS      = 8
SENSE_MARGIN = 0.1      # V, least |v(bl) - v(blb)| that decides a bit
WAVEFORM     = "pattern.dat"
SCHEDULE     = "benches/weight_sram/pattern_reads.csv"
SCHEDULE_ENV = "PATTERN_READS"
HEADER       = ["time_ns", "row", "pattern", "read", "bits"]
DIFFS        = [f"diff{column}" for column in range(COLUMNS)]
BITS         = re.compile(f"[01]{{{COLUMNS}}}")
UNDECIDED    = "x"


@dataclasses.dataclass(frozen=True)
class Scheduled:
    time: float         # s
    row: int
    pattern: str
    read: str
    bits: str           # written, column 0 first
    where: str          # file and line


@dataclasses.dataclass(frozen=True)
class Read:
    time: float         # s
    row: int
    pattern: str
    read: str
    written: str        # column 0 first
    found: str          # 0, 1 or x for a bit inside the sense margin
    smallest: float     # V, least |v(bl) - v(blb)| of the columns


@dataclasses.dataclass(frozen=True)
class Comparison:
    bit_errors: int
    bits_checked: int
    reads: list


# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------

def read_schedule(path):
    """Every read of the pattern bench, in file order."""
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
    for number, row in lines[1:]:
        where = f"{path}, line {number}"
        fields = [field.strip() for field in row]
        if len(fields) != len(HEADER):
            raise AnalysisError(f"{where}: {len(fields)} fields, {len(HEADER)} are needed")
        time, row_text, pattern, read, bits = fields
        try:
            time = float(time) * 1e-9
        except ValueError:
            raise AnalysisError(f"{where}: the time '{time}' is not a number") from None
        if not math.isfinite(time):
            raise AnalysisError(f"{where}: the time is not finite")
        if not re.fullmatch(r"[0-9]+", row_text) or int(row_text) >= ROWS:
            raise AnalysisError(f"{where}: the row '{row_text}' is none of 0 to {ROWS - 1}")
        if not pattern or not read:
            raise AnalysisError(f"{where}: the pattern or read field is empty")
        if not BITS.fullmatch(bits):
            raise AnalysisError(f"{where}: the bits '{bits}' are not {COLUMNS} characters of 0 and 1")
        found.append(Scheduled(time, int(row_text), pattern, read, bits, where))
    if not found:
        raise AnalysisError(f"{path}: no reads")
    return found


def schedule_path():
    return pathlib.Path(os.environ.get(SCHEDULE_ENV) or SCHEDULE)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def decide(diff):
    if diff >= SENSE_MARGIN:
        return "1"
    if diff <= -SENSE_MARGIN:
        return "0"
    return UNDECIDED


def compare(time, diffs, schedule):
    """Each scheduled read against the bitline differences, diffs holding one array a column."""
    time = np.asarray(time, float)
    diffs = [np.asarray(diff, float) for diff in diffs]
    if len(diffs) != COLUMNS:
        raise AnalysisError(f"{len(diffs)} bitline differences, {COLUMNS} are needed")
    if len(time) < 2 or any(diff.shape != time.shape for diff in diffs):
        raise AnalysisError("time and the bitline differences differ in length or hold fewer than 2 points")
    if not np.all(np.isfinite(time)):
        raise AnalysisError("time holds a value that is not finite")
    check_increasing(time, "time")
    if not schedule:
        raise AnalysisError("no reads are scheduled")

    reads = []
    errors = 0
    for entry in schedule:
        if not time[0] <= entry.time <= time[-1]:
            raise AnalysisError(f"{entry.where}: the read at {entry.time * 1e9:.6g} ns is outside the waveform "
                                f"({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
        samples = np.array([np.interp(entry.time, time, diff) for diff in diffs])
        if not np.all(np.isfinite(samples)):
            raise AnalysisError(f"{entry.where}: a bitline difference at {entry.time * 1e9:.6g} ns is not finite")
        found = "".join(decide(sample) for sample in samples)
        errors += sum(bit != written for bit, written in zip(found, entry.bits))
        reads.append(Read(entry.time, entry.row, entry.pattern, entry.read, entry.bits, found,
                          float(np.min(np.abs(samples)))))
    return Comparison(errors, COLUMNS * len(reads), reads)


def read_back(folder, schedule=None):
    """The comparison of one run folder's pattern.dat with the schedule of reads."""
    entries = read_schedule(schedule_path() if schedule is None else schedule)
    columns = read_columns(pathlib.Path(folder) / WAVEFORM, ["time", *DIFFS], 2)
    return compare(columns["time"], [columns[name] for name in DIFFS], entries)


def figures(folder):
    found = read_back(folder)
    return {"bit_errors": found.bit_errors, "bits_checked": found.bits_checked}


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(found):
    lines = [f"{'time_ns':>10}  {'row':>3}  {'pattern':<12}  {'read':<4}  {'written':<8}  {'found':<8}  {'least_mv':>8}"]
    for read in found.reads:
        lines.append(f"{read.time * 1e9:>10.4f}  {read.row:>3}  {read.pattern:<12}  {read.read:<4}  {read.written:<8}  "
                     f"{read.found:<8}  {read.smallest * 1e3:>8.1f}")
    lines.append(f"bit_errors = {found.bit_errors}")
    lines.append(f"bits_checked = {found.bits_checked}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m goplin.analysis.pattern",
                                     description="Bits read back in one run folder of the pattern bench")
    parser.add_argument("folder")
    parser.add_argument("--schedule", help=f"reads of the bench (default ${SCHEDULE_ENV}, else {SCHEDULE})")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)

    try:
        found = read_back(arguments.folder, arguments.schedule)
    except AnalysisError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
