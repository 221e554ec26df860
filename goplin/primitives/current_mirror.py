# ----------------------------------------------------------------------------
# primitives/current_mirror.py  Reference and ratioed outputs about a centroid
# ----------------------------------------------------------------------------

from ..kits import KitError
from .rows import folded


def _check_counts(outputs, fingers):
    if outputs < 1:
        raise KitError(f"current mirror: {outputs} outputs; at least one is needed")
    if fingers < 2 or fingers % 2:
        raise KitError(f"current mirror: finger count {fingers} per device is not even and at least 2")


def pattern(outputs, fingers):
    """R O1 .. ON ON .. O1 R, repeated, for fingers of each device."""
    _check_counts(outputs, fingers)
    half = ["ref"] + [f"out{k}" for k in range(outputs)]
    return (half + half[::-1]) * (fingers // 2)


def stacked_pattern(units, outputs, fingers):
    """A row of the first output, the reference stack and the other outputs, then that row backwards.

    The stack takes each bottom unit with a top unit, bottom first for even places and top first
    for odd ones, so that a top unit meets a bottom unit on the middle net and two top units meet
    on the diode net. For more than two fingers a device, the row is repeated, backwards every
    other time.
    """
    _check_counts(outputs, fingers)
    if units < 1:
        raise KitError(f"current mirror: {units} units over the middle net; at least one is needed")
    chain = []
    for k in range(units):
        pair = [f"bottom{k}", f"top{k}"]
        chain += pair if k % 2 == 0 else pair[::-1]
    line = ["out0"] + chain + [f"out{k}" for k in range(1, outputs)]
    row = []
    for k in range(fingers // 2):
        row += line if k % 2 == 0 else line[::-1]
    return row + row[::-1]


def current_mirror(kit, layout, kind, w, l, fingers, source, reference, outputs, name="mirror", order=None, rows=1,
                   stack=None):
    """A diode-connected reference on net reference and one output a drain net in outputs.

    w is one finger width for all, or a map from 'ref' and 'out0' .. to finger widths, which sets
    the ratios.

    With rows = 2 the sequence is folded in half, the second half drawn below the first, which
    keeps every device's centroid at the centre of the pair of rows.

    stack = (units, middle) draws the reference as units in parallel from reference to middle
    (top0 ..) over as many from middle to source (bottom0 ..), each of the reference width. The
    second half is then the mirror image of the first, and each finger is turned to share
    diffusion with the one before where the nets allow (see rows.folded).
    """
    if len(set(outputs)) != len(outputs) or reference in outputs or source in outputs:
        raise KitError(f"current mirror: output nets {outputs} are not distinct from each other and the rest")
    if stack is None:
        nets = {"ref": (source, reference, reference)}
        sequence = pattern(len(outputs), fingers)
    else:
        units, middle = stack
        if middle in (source, reference, *outputs):
            raise KitError(f"current mirror: middle net {middle} is not distinct from the other nets")
        nets = {f"top{k}": (middle, reference, reference) for k in range(units)}
        nets |= {f"bottom{k}": (source, reference, middle) for k in range(units)}
        if isinstance(w, dict):
            w = {**{unit: w["ref"] for unit in nets}, **{key: value for key, value in w.items() if key != "ref"}}
        sequence = stacked_pattern(units, len(outputs), fingers)
    for k, drain in enumerate(outputs):
        nets[f"out{k}"] = (source, reference, drain)
    return folded(kit, layout, kind, w, l, sequence, nets, {reference: "top"}, order, name, rows,
                  chain=stack is not None)
