# ----------------------------------------------------------------------------
# primitives/diff_pair.py  Common-centroid pair with shared source
# ----------------------------------------------------------------------------

from ..kits import KitError
from .rows import alternating, finger_row


def pattern(fingers):
    """ABBA, repeated, for fingers of each device."""
    if fingers < 2 or fingers % 2:
        raise KitError(f"diff pair: finger count {fingers} per device is not even and at least 2")
    return ["a", "b", "b", "a"] * (fingers // 2)


def diff_pair(kit, layout, kind, w, l, fingers, nets, name="pair", order=None):
    """Devices a and b in ABBA order on one diffusion, a dummy at each end.

    nets maps 'a' and 'b' to (source, gate, drain); both sources must be one net. Gate a is
    contacted above the row and gate b below it.
    """
    if set(nets) != {"a", "b"}:
        raise KitError(f"diff pair: nets are given for {sorted(nets)}, not for a and b")
    if nets["a"][0] != nets["b"][0]:
        raise KitError(f"diff pair: sources {nets['a'][0]} and {nets['b'][0]} are not shared")
    sides = {nets["a"][1]: "top", nets["b"][1]: "bottom"}
    if nets["a"][1] == nets["b"][1]:
        sides = {nets["a"][1]: "top"}
    return finger_row(kit, layout, kind, w, l, alternating(pattern(fingers)), nets, sides, order, name)
