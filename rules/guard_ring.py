# ----------------------------------------------------------------------------
# guard_ring.py  Guard-ring rule for MOS devices
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import gzip
import os
import pathlib
import sys

import klayout.db as db

# The rule runs as a script from the project root or a copy of it, so goplin comes from beside it.
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from goplin import kits  # noqa: E402

GDS_HEAD = b"\x00\x06\x00\x02"
GZIP     = b"\x1f\x8b"

EXIT_PASS  = 0
EXIT_FAIL  = 1
EXIT_ERROR = 2


class GuardRingError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Miss:
    kind: str
    x: float
    y: float

    def line(self):
        if self.kind == "unclassified":
            return f"unclassified gate at ({self.x:.3f}, {self.y:.3f})"
        return f"unringed {self.kind} at ({self.x:.3f}, {self.y:.3f})"


@dataclasses.dataclass
class Result:
    cell: str
    devices: int
    unringed: list

    @property
    def passed(self):
        return self.devices > 0 and not self.unringed

    def lines(self):
        if self.passed:
            return [f"GUARD RING PASS: {self.devices} devices, each inside a closed ring of the matching tap"]
        return [miss.line() for miss in self.unringed] + [
            f"GUARD RING FAIL: {len(self.unringed)} of {self.devices} devices "
            f"are not inside a closed ring of the matching tap"]


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_layout(path):
    if not os.path.isfile(path):
        raise GuardRingError(f"{path}: no such GDS file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
        if head[:2] == GZIP:
            with gzip.open(path, "rb") as stream:
                head = stream.read(4)
    except OSError as error:
        raise GuardRingError(f"{path}: cannot be read ({error})") from error
    if head != GDS_HEAD:
        raise GuardRingError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GuardRingError(f"{path}: unreadable GDS ({error})") from error
    return layout


def top_cell(layout, path, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise GuardRingError(f"{path}: no cell named '{name}'")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise GuardRingError(f"{path}: holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GuardRingError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]


def flat_regions(kit, layout, cell):
    try:
        return kit.mos_regions(layout, cell)
    except kits.KitError as error:
        raise GuardRingError(f"kit {kit.name} cannot be checked: {error}") from error


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------

def holes(taps):
    # The merge inside holes() follows the coherence flag of the region it is
    # called on, not that of the layers the taps were cut from.
    taps.min_coherence = True
    return taps.holes().merged()


def centres(region, kind, dbu):
    found = []
    for polygon in region.each():
        centre = polygon.bbox().center()
        found.append(Miss(kind, round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return found


# A device is one gate (poly over diff), as KLayout's MOS extractor counts them
# before parallel devices are combined, so every finger of a row counts. The
# kit sorts the gates by the body they sit in: an nfet outside n-well needs a
# p-tap ring, and a pfet inside n-well needs an n-tap ring. On SKY130 a gate
# wholly outside n-well that overlaps nsdm is an nfet, and one wholly inside
# n-well that overlaps psdm is a pfet. On SG13G2, which has no n implant, a
# gate outside n-well that touches no pSD is an nfet, and one inside n-well
# that overlaps pSD is a pfet. Any other gate is unclassified and counts as a
# miss.
#
# A gate is ringed when it lies inside a hole of a merged polygon of the
# matching tap. The edge cases are decided as shown below.
#
#   case                                      result
#   gate edge on the inner edge of a ring     ringed, the hole is closed
#   gate over a ring bar, by any amount       unringed
#   ring of the other tap type only           unringed
#   ring with a bar missing                   unringed, no hole is formed
#   bars that meet at a corner point only     unringed, no hole is formed
#   gate inside two nested rings              ringed
#   gate across an n-well edge                unclassified
#   gate without its own implant              unclassified
#
# Bars that meet only at a corner are kept apart by merging with minimum
# coherence, because a single point of tap carries no current round the ring.

def check_layout(layout, kit, cell):
    regions = flat_regions(kit, layout, cell)
    gates, nfet, pfet = regions["gates"], regions["nfet"], regions["pfet"]
    unclassified = gates.not_in(nfet).not_in(pfet)

    # gates outside every hole of the matching tap
    misses = (centres(nfet.not_inside(holes(regions["ptap"])), "nfet", layout.dbu)
              + centres(pfet.not_inside(holes(regions["ntap"])), "pfet", layout.dbu)
              + centres(unclassified, "unclassified", layout.dbu))
    misses.sort(key=lambda miss: (miss.x, miss.y, miss.kind))
    return Result(cell.name, gates.count(), misses)


def check(path, kit, cell=None):
    """Judge a GDS file against a kit, given by name or as a kit object.

    A case that cannot be judged raises GuardRingError, or the loader's error for an unknown kit.
    """
    if isinstance(kit, str):
        kit = kits.load(kit)
    layout = read_layout(path)
    top = top_cell(layout, path, cell)
    result = check_layout(layout, kit, top)
    if result.devices == 0:
        raise GuardRingError(f"{path}: cell {top.name} holds no MOS devices (no poly over diff)")
    return result


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Every MOS device inside a closed ring of the matching tap.")
    parser.add_argument("gds")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.gds, arguments.kit, arguments.cell)
    except (GuardRingError, kits.KitError) as error:
        print(f"GUARD RING ERROR: {error}", file=sys.stderr)
        return EXIT_ERROR
    print("\n".join(result.lines()))
    return EXIT_PASS if result.passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
