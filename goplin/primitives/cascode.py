# ----------------------------------------------------------------------------
# primitives/cascode.py  Cascodes on a stacked diode about a centroid
# ----------------------------------------------------------------------------

from ..kits import KitError
from .current_mirror import pattern
from .rows import folded


def cascode(kit, layout, kind, w, l, fingers, nets, name="cascode", order=None, rows=1):
    """A diode-connected reference and its outputs on one gate, in the order of the current mirror.

    nets maps 'ref' and 'out0' .. to (source, gate, drain). Every device has its own source and
    drain, so the diffusion breaks between devices. With rows = 2 the sequence is folded in half
    as in the mirror.
    """
    outputs = [f"out{k}" for k in range(len(nets) - 1)]
    if set(nets) != {"ref", *outputs}:
        raise KitError(f"cascode: nets are given for {sorted(nets)}, not for ref and out0 ..")
    gate = nets["ref"][1]
    if any(nets[key][1] != gate for key in outputs):
        raise KitError(f"cascode: gates {', '.join(nets[key][1] for key in ['ref'] + outputs)} are not shared")
    if nets["ref"][2] != gate:
        raise KitError(f"cascode: the reference drain {nets['ref'][2]} is not its gate {gate}")
    terminals = [net for key in ["ref"] + outputs for net in (nets[key][0], nets[key][2])]
    if len(set(terminals)) != len(terminals):
        raise KitError(f"cascode: sources and drains {terminals} are not distinct from each other")

    sequence = pattern(len(outputs), fingers)
    return folded(kit, layout, kind, w, l, sequence, nets, {gate: "top"}, order, name, rows)
