# ----------------------------------------------------------------------------
# kits/__init__.py  Kit registry and loader
# ----------------------------------------------------------------------------

from .base import Kit, KitError, Device, Port

KNOWN = ("sky130", "sg13g2")


class UnknownKit(KitError):
    pass


def load(name):
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130()
    if name == "sg13g2":
        from .sg13g2 import Sg13g2
        return Sg13g2()
    raise UnknownKit(f"unknown kit '{name}'; the known kits are {', '.join(KNOWN)}")


__all__ = ["Kit", "KitError", "Device", "Port", "UnknownKit", "KNOWN", "load"]
