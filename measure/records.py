# Whole-circuit THD beside the model's

import csv
import math
import re
import sys
from pathlib import Path

ROWS = {"circuit": "thd", "model": "model_thd"}
LOGS = {"circuit": ("thd", "post.log"), "model": ("model", "command.log")}
ORDERS = range(2, 8)
VISIBLE_DBC = -90.0
AGREEMENT_DB = 2.0


class RecordsError(ValueError):
    pass


def read_values(folder):
    """Corner and value of each row in a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RecordsError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise RecordsError(f"{path}: no row, where and value columns")
    corners = {row["where"] for row in rows}
    if len(corners) != 1:
        raise RecordsError(f"{path}: rows at {sorted(corners)}, one corner expected")
    values = {}
    for row in rows:
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RecordsError(f"{path}: {row['row']} reads {row['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise RecordsError(f"{path}: {row['row']} reads {row['value']}")
        values[row["row"]] = value
    return corners.pop(), values


def logged(path, name):
    """The last value that a log printed as 'name = value'."""
    if not path.is_file():
        raise RecordsError(f"{path}: no such file")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if not found:
        raise RecordsError(f"{path}: holds no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise RecordsError(f"{path}: {name} reads {found[-1]!r}, not a number") from None
    if not math.isfinite(value):
        raise RecordsError(f"{path}: {name} reads {found[-1]}")
    return value


def collect(folders):
    """THD and harmonics of the transistors and of the model at each corner, in the order first met.

    A folder may hold either bench or both, so a corner's two benches can come
    from one run or from two.
    """
    found = {}
    for folder in map(Path, folders):
        corner, values = read_values(folder)
        run = found.setdefault(corner, {"corner": corner})
        for source, row in ROWS.items():
            if row not in values:
                continue
            if source in run:
                raise RecordsError(f"{folder}: a second {row} row at {corner}")
            bench, log = LOGS[source]
            path = folder / "spec" / bench / corner / log
            harmonics = {order: logged(path, f"hd{order}_dbc") for order in ORDERS}
            run[source] = {"thd": values[row], "harmonics": harmonics}
    for corner, run in found.items():
        for source, row in ROWS.items():
            if source not in run:
                raise RecordsError(f"no {row} row at {corner} in {', '.join(map(str, folders))}")
    return list(found.values())


def agreement(circuit, model):
    """Words for the model against the transistors, and whether that is a gap."""
    if circuit <= VISIBLE_DBC:
        return f"transistors at or below {VISIBLE_DBC:g} dBc", False
    difference = model - circuit
    if abs(difference) <= AGREEMENT_DB:
        return f"within {AGREEMENT_DB:g} dB", False
    return f"gap of {difference:+.1f} dB", True


def tables(runs):
    """The THD table and the harmonics table, as Markdown lines."""
    lines = ["| Corner | Transistors | Model | Model minus transistors | Agreement |",
             "|---|---|---|---|---|"]
    for run in runs:
        circuit, model = run["circuit"]["thd"], run["model"]["thd"]
        words, _ = agreement(circuit, model)
        lines.append(f"| {run['corner']} | {circuit:.1f} dBc | {model:.1f} dBc | {model - circuit:+.1f} dB | {words} |")
    lines += ["", "| Corner | Source | " + " | ".join(f"HD{order}" for order in ORDERS) + " |",
              "|---|---|" + "---|" * len(ORDERS)]
    for run in runs:
        for source, name in (("circuit", "transistors"), ("model", "model")):
            levels = " | ".join(f"{run[source]['harmonics'][order]:.1f}" for order in ORDERS)
            lines.append(f"| {run['corner']} | {name} | {levels} |")
    return lines


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m measure.records RUN_FOLDER...")
    try:
        runs = collect(argv[1:])
    except RecordsError as error:
        raise SystemExit(f"records: {error}") from None
    print("\n".join(tables(runs)))

    # Fail on any gap, after the table is out
    gaps = [run["corner"] for run in runs if agreement(run["circuit"]["thd"], run["model"]["thd"])[1]]
    if gaps:
        raise SystemExit(f"records: the model is more than {AGREEMENT_DB:g} dB from the transistors at "
                         f"{', '.join(gaps)}")


if __name__ == "__main__":
    main(sys.argv)
