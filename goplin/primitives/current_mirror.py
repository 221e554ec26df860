# ----------------------------------------------------------------------------
# primitives/current_mirror.py  Reference and ratioed outputs about a centroid
# ----------------------------------------------------------------------------

from ..kits import KitError
from .rows import folded


def pattern(outputs, fingers):
    """R O1 .. ON ON .. O1 R, repeated, for fingers of each device."""
    if outputs < 1:
        raise KitError(f"current mirror: {outputs} outputs; at least one is needed")
    if fingers < 2 or fingers % 2:
        raise KitError(f"current mirror: finger count {fingers} per device is not even and at least 2")
    half = ["ref"] + [f"out{k}" for k in range(outputs)]
    return (half + half[::-1]) * (fingers // 2)


def current_mirror(kit, layout, kind, w, l, fingers, source, reference, outputs, name="mirror", order=None, rows=1):
    """A diode-connected reference on net reference and one output a drain net in outputs.

    w is one finger width for all, or a map from 'ref' and 'out0' .. to finger widths, which sets
    the ratios.

    With rows = 2 the sequence is folded in half, the second half drawn below the first, which
    keeps every device's centroid at the centre of the pair of rows.
    """
    if len(set(outputs)) != len(outputs) or reference in outputs or source in outputs:
        raise KitError(f"current mirror: output nets {outputs} are not distinct from each other and the rest")
    nets = {"ref": (source, reference, reference)}
    for k, drain in enumerate(outputs):
        nets[f"out{k}"] = (source, reference, drain)
    sequence = pattern(len(outputs), fingers)
    return folded(kit, layout, kind, w, l, sequence, nets, {reference: "top"}, order, name, rows)
