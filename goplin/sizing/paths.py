# ----------------------------------------------------------------------------
# sizing/paths.py  Project root and paths as reports show them
# ----------------------------------------------------------------------------

import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]


def shown(path):
    """path relative to the project root where it lies below it."""
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
