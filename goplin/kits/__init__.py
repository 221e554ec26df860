# ----------------------------------------------------------------------------
# kits/__init__.py  Kit registry and loader
# ----------------------------------------------------------------------------

from .base import Kit, KitError, Device, Port

KNOWN = ("sky130",)


class UnknownKit(KitError):
    pass


def load(name):
    if name == "sky130":
        from .sky130 import Sky130
        return Sky130()
    raise UnknownKit(f"unknown kit '{name}'; the known kits are {', '.join(KNOWN)}")


__all__ = ["Kit", "KitError", "Device", "Port", "UnknownKit", "KNOWN", "load"]
