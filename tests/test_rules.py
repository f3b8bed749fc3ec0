# Latch-up and wide-metal spacing script tests

import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


class Drawing:
    """A one-cell layout drawn in um."""

    def __init__(self, name="probe"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, folder, name="probe.gds"):
        path = folder / name
        self.layout.write(str(path))
        return path


def run(*paths):
    result = subprocess.run([sys.executable, "-m", "layout.rules", *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result, figures


def measured(*paths):
    result, figures = run(*paths)
    assert result.returncode == 0
    return {name: values[0] for name, values in figures.items()}, result.stdout


def metal_pair(drawing, layer, width, space, neighbour_width, length, x=0.0, y=0.0):
    """A line of the width and a neighbour to its right, side by side over the length."""
    drawing.box(METAL[layer], x, y, x + width, y + length)
    drawing.box(METAL[layer], x + width + space, y, x + width + space + neighbour_width, y + length)


# latch-up, LU.b

def test_lub_euclidean_distance(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(5, 5, 13, 13)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(math.hypot(12, 12), abs=0.01)
    assert figures["lub_violations"] == 0


def test_lub_diagonal_beyond_limit(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(5, 5, 16, 16)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(math.hypot(15, 15), abs=0.01)
    assert figures["lub_violations"] == 1


@pytest.mark.parametrize("far_edge, violations", [(20.95, 0), (21.05, 1)])
def test_lub_near_limit(tmp_path, far_edge, violations):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(2, 0, far_edge, 1)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(far_edge - 1, abs=0.01)
    assert figures["lub_violations"] == violations


@pytest.mark.parametrize("left, right", [(8, 15), (15, 8)])
def test_lub_worst_of_two_areas(tmp_path, left, right):
    drawing = Drawing()
    drawing.tie(30, 0, 31, 1)
    drawing.nplus(30 - left, 0, 31 - left, 1)
    drawing.nplus(30 + right, 0, 31 + right, 1)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(15, abs=0.01)
    assert figures["lub_violations"] == 0


def test_lub_counts_each_area_beyond(tmp_path):
    drawing = Drawing()
    drawing.tie(30, 0, 31, 1)
    drawing.nplus(5, 0, 6, 1)
    drawing.nplus(56, 0, 57, 1)
    drawing.nplus(40, 0, 41, 1)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(26, abs=0.01)
    assert figures["lub_violations"] == 2


def test_lub_ignores_areas_inside_nwell(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(2, 0, 3, 1)
    drawing.box(NWELL, 40, -5, 60, 10)
    drawing.nplus(45, 0, 50, 1)
    drawing.nplus(70, 0, 71, 1)
    drawing.box(NSD_BLOCK, 69, -1, 72, 2)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["lub_distance_um"] == pytest.approx(2, abs=0.01)
    assert figures["lub_violations"] == 0


def test_lub_p_plus_in_nwell_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.box(NWELL, -2, -2, 3, 3)
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(5, 0, 6, 1)
    figures, output = measured(drawing.write(tmp_path))
    assert "no substrate tie" in output
    assert "lub_distance_um" not in figures
    assert figures["lub_violations"] == 1


# Metal1, 0.22 um beside lines wider than 0.3 um over a run above 1 um

@pytest.mark.parametrize("space, violations", [(0.20, 1), (0.22, 0)])
def test_metal1_wide_space(tmp_path, space, violations):
    drawing = Drawing()
    metal_pair(drawing, "Metal1", 0.5, space, 0.16, 5)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal1_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal1_wide_space_violations"] == violations
    assert figures["metal1_very_wide_space_violations"] == 0


def test_metal1_line_of_rule_width_is_not_wide(tmp_path):
    drawing = Drawing()
    metal_pair(drawing, "Metal1", 0.3, 0.19, 0.3, 5)
    figures, output = measured(drawing.write(tmp_path))
    assert "no Metal1 line wider than 0.3 um" in output
    assert "metal1_wide_space_um" not in figures
    assert figures["metal1_wide_space_violations"] == 0


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.1, 1)])
def test_metal1_run_must_pass_1um(tmp_path, run, violations):
    drawing = Drawing()
    metal_pair(drawing, "Metal1", 0.5, 0.2, 0.16, run)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal1_wide_space_violations"] == violations


@pytest.mark.parametrize("left, right", [(0.25, 0.23), (0.23, 0.25)])
def test_metal1_worst_of_two_sides(tmp_path, left, right):
    drawing = Drawing()
    drawing.box(METAL["Metal1"], 0, 0, 0.16, 5)
    drawing.box(METAL["Metal1"], 0.16 + left, 0, 0.66 + left, 5)
    drawing.box(METAL["Metal1"], 0.66 + left + right, 0, 0.82 + left + right, 5)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert figures["metal1_wide_space_violations"] == 0


@pytest.mark.parametrize("space, violations", [(0.55, 1), (0.6, 0)])
def test_metal1_very_wide_space(tmp_path, space, violations):
    drawing = Drawing()
    metal_pair(drawing, "Metal1", 12, space, 1, 12)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal1_very_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal1_very_wide_space_violations"] == violations
    assert figures["metal1_wide_space_violations"] == 0


# Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um

@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
@pytest.mark.parametrize("space, violations", [(0.23, 1), (0.24, 0)])
def test_metal2to5_wide_space(tmp_path, layer, space, violations):
    drawing = Drawing()
    metal_pair(drawing, layer, 0.4, space, 0.2, 3)
    figures, output = measured(drawing.write(tmp_path))
    assert f"closest neighbour on {layer}" in output
    assert figures["metal2to5_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal2to5_wide_space_violations"] == violations
    assert figures["metal1_wide_space_violations"] == 0


def test_metal2_line_of_rule_width_is_not_wide(tmp_path):
    drawing = Drawing()
    metal_pair(drawing, "Metal2", 0.39, 0.22, 0.39, 5)
    figures, output = measured(drawing.write(tmp_path))
    assert "no Metal2 to Metal5 line wider than 0.39 um" in output
    assert figures["metal2to5_wide_space_violations"] == 0


@pytest.mark.parametrize("spaces, layer", [((0.30, 0.26), "Metal4"), ((0.26, 0.30), "Metal2")])
def test_metal2to5_worst_over_layers(tmp_path, spaces, layer):
    drawing = Drawing()
    metal_pair(drawing, "Metal2", 0.5, spaces[0], 0.2, 3)
    metal_pair(drawing, "Metal4", 0.5, spaces[1], 0.2, 3, x=0.1, y=0.2)
    figures, output = measured(drawing.write(tmp_path))
    assert figures["metal2to5_wide_space_um"] == pytest.approx(0.26, abs=1e-6)
    assert f"closest neighbour on {layer}" in output
    assert figures["metal2to5_wide_space_violations"] == 0


# Metal2 to Metal5, 0.6 um where width and run pass 10 um

@pytest.mark.parametrize("layer, space, violations", [("Metal3", 0.55, 1), ("Metal5", 0.6, 0)])
def test_metal2to5_very_wide_space(tmp_path, layer, space, violations):
    drawing = Drawing()
    metal_pair(drawing, layer, 10.5, space, 0.3, 10.5)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal2to5_very_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["metal2to5_very_wide_space_violations"] == violations
    assert figures["metal2to5_wide_space_violations"] == 0


@pytest.mark.parametrize("width, run", [(10.0, 12.0), (12.0, 10.0)])
def test_metal2to5_very_wide_needs_width_and_run(tmp_path, width, run):
    drawing = Drawing()
    metal_pair(drawing, "Metal2", width, 0.5, 0.3, run)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["metal2to5_very_wide_space_violations"] == 0
    assert figures["metal2to5_wide_space_violations"] == 0


# TopMetal2, 5 um beside lines wider than 5 um over a run above 50 um

@pytest.mark.parametrize("space, violations", [(4.5, 1), (5.0, 0)])
def test_topmetal2_wide_space(tmp_path, space, violations):
    drawing = Drawing()
    metal_pair(drawing, "TopMetal2", 6, space, 2, 60)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["topmetal2_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["topmetal2_wide_space_violations"] == violations


def test_topmetal2_run_must_pass_50um(tmp_path):
    drawing = Drawing()
    metal_pair(drawing, "TopMetal2", 6, 4.5, 2, 50)
    figures, _ = measured(drawing.write(tmp_path))
    assert figures["topmetal2_wide_space_violations"] == 0


# files that cannot be measured

def test_every_file_is_reported(tmp_path):
    clean = Drawing()
    metal_pair(clean, "Metal1", 0.5, 0.3, 0.16, 5)
    broken = Drawing()
    metal_pair(broken, "Metal1", 0.5, 0.2, 0.16, 5)
    result, figures = run(clean.write(tmp_path, "clean.gds"), broken.write(tmp_path, "broken.gds"))
    assert result.returncode == 0
    assert figures["metal1_wide_space_violations"] == [0, 1]
    assert figures["metal1_wide_space_um"] == pytest.approx([0.3, 0.2])


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    result, _ = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    result, _ = run(path)
    assert result.returncode != 0
    assert "empty file" in result.stderr


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "nothing.gds"
    db.Layout().write(str(path))
    result, _ = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_cell_without_shapes_fails(tmp_path):
    result, _ = run(Drawing().write(tmp_path))
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr


def test_bad_file_among_good_fails(tmp_path):
    drawing = Drawing()
    metal_pair(drawing, "Metal1", 0.5, 0.3, 0.16, 5)
    result, figures = run(drawing.write(tmp_path), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures["metal1_wide_space_violations"] == [0]


def test_no_arguments_fails():
    result, _ = run()
    assert result.returncode != 0


# the netlist under judgement

def test_cell_of_the_netlist_is_measured(tmp_path):
    drawing = Drawing("ota")
    metal_pair(drawing, "Metal1", 0.5, 0.3, 0.16, 5)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt OTA vdd vss inp inn\n.ends\n.subckt cmfb a b\n.ends\n")
    result, figures = run("--netlist", netlist, drawing.write(tmp_path, "ota.gds"))
    assert result.returncode == 0
    assert figures["metal1_wide_space_violations"] == [0]


def test_cell_missing_from_the_netlist_fails(tmp_path):
    drawing = Drawing("ota")
    metal_pair(drawing, "Metal1", 0.5, 0.3, 0.16, 5)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt cmfb a b\n.ends\n")
    result, _ = run("--netlist", netlist, drawing.write(tmp_path, "ota.gds"))
    assert result.returncode != 0
    assert "no subcircuit of the netlist" in result.stderr


def test_missing_netlist_fails(tmp_path):
    drawing = Drawing("ota")
    metal_pair(drawing, "Metal1", 0.5, 0.3, 0.16, 5)
    result, _ = run("--netlist", tmp_path / "absent.spice", drawing.write(tmp_path, "ota.gds"))
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
