# ----------------------------------------------------------------------------
# raw.py  ngspice raw-file reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(RuntimeError):
    pass


def read(path):
    """Every vector of an ngspice raw file by name, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # spicelib raises many kinds of error on a damaged file, or none at all
    # on one cut short, so every vector's length is checked here too.
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        vectors = {name: np.asarray(raw.get_trace(name).get_wave()) for name in names}
        points = int(raw.get_raw_property("No. Points"))
    except Exception as error:
        raise RawFileError(f"{path}: not a readable ngspice raw file ({error})") from error

    if not names:
        raise RawFileError(f"{path}: holds no vector")
    for name, values in vectors.items():
        if len(values) != points:
            raise RawFileError(f"{path}: vector {name} has {len(values)} of {points} points")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector {name} holds a value that is not finite")
    return vectors


def scale(vectors):
    """The first vector (time or frequency) as real numbers."""
    return np.real(next(iter(vectors.values())))


def vector(vectors, name):
    try:
        return vectors[name]
    except KeyError:
        raise RawFileError(f"no vector {name}; the file holds {', '.join(vectors)}") from None
