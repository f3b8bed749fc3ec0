# Core cell drawing driver

import sys
from pathlib import Path

import klayout.db as db

# Run as: klayout -zz -rd out=build/gds -rd cells="cmfb trim_dac" -r layout/core.py
folder = Path(globals().get("out", "build/gds"))
names = globals().get("cells", "").split()
if not names:
    raise SystemExit("layout: name the cells to draw with -rd cells=\"...\"")
sys.path.insert(0, str(Path(__file__).resolve().parent))
folder.mkdir(parents=True, exist_ok=True)

for name in names:
    print(f"layout: drawing {name}", flush=True)
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = __import__(name).draw(layout)
    if cell.name != name:
        raise SystemExit(f"layout: layout/{name}.py drew a cell named {cell.name}")

    # Write plain geometry, with no reference back to the PCell library
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    target = folder / f"{name}.gds"
    layout.write(str(target), options)
    box = cell.dbbox()
    print(f"layout: wrote {target}, {box.width():.2f} x {box.height():.2f} um", flush=True)
