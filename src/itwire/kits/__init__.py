import importlib


class KitError(Exception):
    pass


KITS = ("asap7",)


def load(name):
    if name not in KITS:
        raise KitError(f"no kit {name!r} (kits: {', '.join(KITS)})")
    return importlib.import_module(f"itwire.kits.{name}")
