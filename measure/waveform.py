"""Reader for ngspice wrdata files written with wr_vecnames."""

import warnings

import numpy as np


class WaveformError(ValueError):
    pass


def _key(name):
    """Vector name as looked up, so that v(rxd0) and RXD0 both answer to rxd0."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_wrdata(path, names=()):
    """Return {"time": t, name: values, ...} from a wrdata file.

    Both layouts are read: one time column (wr_singlescale) or a time column ahead of every vector.
    Every name in names must be present.
    """
    try:
        with open(path) as handle:
            labels = handle.readline().split()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", UserWarning)
                table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from error
    if len(labels) < 2 or len(table) < 2:
        raise WaveformError(f"{path}: needs a line of vector names and at least two rows")
    if table.shape[1] != len(labels):
        raise WaveformError(f"{path}: {table.shape[1]} columns of data, {len(labels)} names")
    header = [_key(label) for label in labels]
    width = len(header)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: contains nan or inf")

    # single time column or time/value pairs
    if header[0] != "time":
        raise WaveformError(f"{path}: first column is {labels[0]!r}, not time")
    paired = width % 2 == 0 and all(name == "time" for name in header[0::2])
    if paired:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], table[:, 0]):
                raise WaveformError(f"{path}: time columns differ, vectors come from different plots")
        columns = range(1, width, 2)
    else:
        columns = range(1, width)

    data = {"time": table[:, 0]}
    for column in columns:
        name = header[column]
        if name in data:
            raise WaveformError(f"{path}: vector {labels[column]!r} appears twice")
        data[name] = table[:, column]
    if np.any(np.diff(data["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    missing = [name for name in names if _key(name) not in data]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (has {', '.join(data)})")
    return {**data, **{name: data[_key(name)] for name in names}}
