# ngspice wrdata reader

import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise WrdataError(f"{path}:{line_number}: cannot parse {token!r} as a number") from None
    if not math.isfinite(value):
        raise WrdataError(f"{path}:{line_number}: non-finite value {token!r}")
    return value


def read(path):
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # strip trailing blank lines only
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # check the header
    names = lines[0].split()
    if not names:
        raise WrdataError(f"{path}:1: blank header line")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise WrdataError(f"{path}:1: header is numeric, the deck must set wr_vecnames")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        # A complex vector, or a second scale without wr_singlescale, repeats a name.
        raise WrdataError(
            f"{path}:1: repeated column names {repeated}; write complex vectors as "
            f"NAME_re and NAME_im and set wr_singlescale"
        )

    # parse the rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(names):
            raise WrdataError(
                f"{path}:{line_number}: {len(tokens)} columns, header names {len(names)}"
            )
        rows.append([_number(token, path, line_number) for token in tokens])
    if len(rows) < 2:
        raise WrdataError(f"{path}: {len(rows)} data rows, at least 2 needed")

    table = np.array(rows, dtype=float)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def need(data, *names):
    if not names:
        raise WrdataError("need() called without a vector name")
    missing = [name for name in names if name not in data]
    if missing:
        raise WrdataError(f"missing vector(s) {missing}; available: {sorted(data)}")
    if len(names) == 1:
        return data[names[0]]
    return tuple(data[name] for name in names)


def need_complex(data, name):
    real, imaginary = need(data, f"{name}_re", f"{name}_im")
    return real + 1j * imaginary
