# ----------------------------------------------------------------------------
# make_load.py  Writes the weight-store load bench and its read schedule
# ----------------------------------------------------------------------------

import argparse
import pathlib
import sys

WORDS         = 8
BITS          = 8
ADDRESS_BITS  = 3
STAGES        = BITS + ADDRESS_BITS

# timing, ns
PERIOD        = 20.0
CLOCK_EDGE    = 1.0
SIGNAL_EDGE   = 1.0
CLOCK_RISE    = 10.0    # rising edge after the start of a shift cycle, where din changes
SAMPLE_DELAY  = 15.0    # dout sampled this long after the rising edge that brings the bit
STROBE_GUARD  = 5.0     # clock low this long before a strobe rises and after it falls
READ_SETUP    = 10.0    # re high this long before the capture edge
CAPTURE_HIGH  = 10.0
TAIL          = 5.0     # run on past the last sample

# The sign cell with 114 fF on each storage node is written at ss_cold by a pulse of 5.71 ns at the
# least, so the bench holds more than twice that.
WE_PULSE      = 12.0

# tran step, which also caps the largest time step
STEP          = 5.0

# solver options, the reason stated in the deck
OPTIONS       = "klu bypass=1"

# Every word differs from every other in at least four bits and every column holds four ones, so the
# sign bit changes; no word is the inverse of another, so the inverse pattern holds eight new words.
PATTERN_SEED  = 0b00010111

# Word 4 is written after word 5, so an aliased word line 5 keeps word 4's data. Both read orders
# together read every word after every other word's read, so a read that disturbs another word is seen.
WRITE_ORDER   = (7, 6, 5, 4, 3, 2, 1, 0)
READ_ORDERS   = ((0, 1, 2, 3, 4, 5, 6, 7), (7, 6, 5, 4, 3, 2, 1, 0))


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

def rotate(word, places):
    places %= BITS
    return ((word << places) | (word >> (BITS - places))) & ((1 << BITS) - 1)


def patterns():
    """Each pattern as one word a word address, bit 0 the least significant."""
    fixed = [rotate(PATTERN_SEED, address) for address in range(WORDS)]
    inverse = [word ^ ((1 << BITS) - 1) for word in fixed]
    return [("fixed", fixed), ("inverse", inverse)]


def plan():
    """The operations in order: (kind, word address, pattern name, read pass, word).

    Each pattern is written in the write order, then read in each read order in turn.
    """
    operations = []
    for name, words in patterns():
        for address in WRITE_ORDER:
            operations.append(("write", address, name, 0, words[address]))
        for number, order in enumerate(READ_ORDERS, 1):
            for address in order:
                operations.append(("read", address, name, number, words[address]))
    return operations


def shifted_bits(address, word):
    """din levels in shift order: a2, a1, a0, d7 down to d0."""
    address_bits = [(address >> k) & 1 for k in reversed(range(ADDRESS_BITS))]
    data_bits = [(word >> k) & 1 for k in reversed(range(BITS))]
    return address_bits + data_bits


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

class Wave:
    """A piecewise-linear source built from level changes, each taking the source's edge time."""

    def __init__(self, level, edge):
        self.points = [(0.0, level)]
        self.edge = edge

    def set(self, time, level):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time < last_time - 1e-9:
            raise ValueError(f"level change at {time} ns before {last_time} ns")
        if time > last_time + 1e-9:
            self.points.append((time, last_level))
        self.points.append((time + self.edge, level))

    def pwl(self, indent):
        """The pwl text, four points a line, continued with '+'."""
        pairs = [f"{time:.3f}n {level}" for time, level in self.points]
        lines = ["  ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
        return "pwl(" + ("\n+" + " " * indent).join(lines) + ")"


def build(operations):
    """The four sources, the reads with the times of their capture edges, the shift edges and the stop time."""
    high, low = "{vdd}", "0"
    level = {0: low, 1: high}
    clock = Wave(low, CLOCK_EDGE)
    data = Wave(low, SIGNAL_EDGE)
    write = Wave(low, SIGNAL_EDGE)
    read = Wave(low, SIGNAL_EDGE)
    shifts = []
    captures = []
    time = 0.0

    def shift(bit):
        nonlocal time
        data.set(time, level[bit])
        clock.set(time + CLOCK_RISE, high)
        clock.set(time + PERIOD, low)
        shifts.append(time + CLOCK_RISE)
        time += PERIOD

    for kind, address, name, number, word in operations:
        # a read shifts in the inverse of the word it expects, so a capture that fails shows in every bit
        fill = word if kind == "write" else word ^ ((1 << BITS) - 1)
        for bit in shifted_bits(address, fill):
            shift(bit)

        # strobe slot with the clock stopped low
        time += STROBE_GUARD
        if kind == "write":
            write.set(time, high)
            time += WE_PULSE
            write.set(time, low)
        else:
            read.set(time, high)
            time += READ_SETUP
            clock.set(time, high)
            captures.append(((kind, address, name, number, word), time))
            time += CAPTURE_HIGH
            clock.set(time, low)
            time += STROBE_GUARD
            read.set(time, low)
        time += STROBE_GUARD

    # the last word out
    for _ in range(STAGES - 1):
        shift(0)
    return clock, data, write, read, captures, shifts, time - PERIOD + CLOCK_RISE + SAMPLE_DELAY + TAIL


def samples(captures, shifts):
    """(time in ns, word address, bit, expected level, pattern, read pass) of every bit read back.

    Bit j of a captured word reaches dout after 10 - j further shift edges.
    """
    rows = []
    for (kind, address, name, number, word), capture in captures:
        following = [edge for edge in shifts if edge > capture]
        if len(following) < STAGES - 1:
            raise ValueError(f"the read of word {address} at {capture} ns is followed by {len(following)} shift edges")
        for bit in range(BITS):
            edge = following[STAGES - 1 - bit - 1]
            rows.append((edge + SAMPLE_DELAY, address, bit, (word >> bit) & 1, name, number))
    return sorted(rows)


# ----------------------------------------------------------------------------
# Deck and schedule
# ----------------------------------------------------------------------------

def deck(operations):
    clock, data, write, read, captures, shifts, stop = build(operations)
    lines = [
        "Weight store, eight words and their inverse loaded and read back twice through the loader",
        "* ----------------------------------------------------------------------------",
        "* load.sp  Generated by benches/tab_row/make_load.py, not edited",
        "* ----------------------------------------------------------------------------",
        "",
        "* The default reltol and trtol are kept: with reltol at 3e-3 or 1e-2 one step can cross a buffered",
        "* clock or word-line edge whole and a latch settles on the wrong side. On the extracted store these",
        "* options read the same bits as trtol=1 at tt, ss_cold and ff_hot.",
        f".option {OPTIONS}",
        "",
        "* supply",
        "vdd     vdd     0       {vdd}",
        "vss     vss     0       0",
        "",
        f"* clock of {PERIOD:g} ns period with {CLOCK_EDGE:g} ns edges, stopped low around each strobe;",
        "* a read's one capture edge falls inside its re pulse",
        f"vclk    clk     0       {clock.pwl(24)}",
        "",
        f"* data, changed at each falling clock edge, {SIGNAL_EDGE:g} ns edges",
        f"vdin    din     0       {data.pwl(24)}",
        "",
        f"* strobes, {SIGNAL_EDGE:g} ns edges; we held high {WE_PULSE:g} ns a write, re {READ_SETUP:g} ns before the capture edge",
        f"vwe     we      0       {write.pwl(24)}",
        f"vre     re      0       {read.pwl(24)}",
        "",
        "xdut din dout clk we re vdd vss weight_store",
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:g}n {stop:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata load.dat v(dout)",
        ".endc",
        "",
        ".end",
    ]
    return "\n".join(lines) + "\n", samples(captures, shifts)


def schedule(rows):
    lines = ["time_ns,word,bit,expected,pattern,read"]
    lines += [f"{time:.3f},{word},{bit},{expected},{name},{number}" for time, word, bit, expected, name, number in rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_load.py")
    parser.add_argument("--out", default=str(pathlib.Path(__file__).parent), help="folder of the deck and schedule")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    text, rows = deck(plan())
    (out / "load.sp").write_text(text)
    (out / "load_reads.csv").write_text(schedule(rows))
    print(f"{out / 'load.sp'}: {len(rows)} bits read back")
    return 0


if __name__ == "__main__":
    sys.exit(main())
