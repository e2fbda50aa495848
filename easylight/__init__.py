# ============================================================================
# __init__.py - measurement helpers shared by the extractors
# ============================================================================

import warnings
from pathlib import Path

import numpy as np


class ExtractionError(Exception):
    """An input from which no trustworthy figure can be taken."""


# ---------------------------------------------------------------- wrdata files

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _first_fault(path, skip):
    """Describe the first data line that does not parse."""
    columns = None
    with path.open(errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            tokens = line.split()
            if number <= skip or not tokens:
                continue
            bad = [token for token in tokens if not _is_number(token)]
            if bad:
                return f"line {number} holds {bad[0]!r}"
            if columns is None:
                columns = len(tokens)
            elif len(tokens) != columns:
                return f"line {number} has {len(tokens)} values, the lines above {columns}"
    return "no line could be read"


def read_wrdata(path):
    """Read an ngspice wrdata file.

    Returns the column names (empty when the file has no header line) and
    the data as a 2-D float array, one row per line. Raises ExtractionError
    for a missing, empty or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")

    try:
        with path.open() as stream:
            skip, tokens = 0, []
            for line in stream:
                tokens = line.split()
                if tokens:
                    break
                skip += 1
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: cannot be read ({error})") from None
    if not tokens:
        raise ExtractionError(f"{path}: file is empty")

    # header from set wr_vecnames
    if all(_is_number(token) for token in tokens):
        names = []
    else:
        names, skip = tokens, skip + 1

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, dtype=float, comments=None, skiprows=skip, ndmin=2)
    except (ValueError, UnicodeDecodeError):
        raise ExtractionError(f"{path}: garbled data, {_first_fault(path, skip)}") from None

    if data.size == 0:
        raise ExtractionError(f"{path}: no data rows")
    if names and len(names) != data.shape[1]:
        raise ExtractionError(
            f"{path}: header names {len(names)} columns but rows have {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise ExtractionError(f"{path}: non-finite value in data row {row + 1}")

    return names, data
