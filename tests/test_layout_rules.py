import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "layout_rules.py"
sys.path.insert(0, str(SCRIPT.parent))
import layout_rules  # noqa: E402

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
NSD_BLOCK = (7, 21)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METAL1 = (8, 0)
TOPMETAL2 = (134, 0)
METAL_N = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}


def draw(path, shapes, cell="core"):
    """Write a GDS with one top cell drawn from (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


@pytest.fixture
def figures(tmp_path, capsys):
    def measure_shapes(shapes):
        assert layout_rules.main([str(draw(tmp_path / "test.gds", shapes))]) == 0
        output = capsys.readouterr()
        values = {}
        for line in output.out.splitlines():
            if line.startswith("#"):
                continue
            name, value = line.split(" = ")
            values[name] = float(value)
        values["stderr"] = output.err
        return values
    return measure_shapes


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# LATCH-UP

@pytest.mark.parametrize("gap, violations", [(17.9, 0), (18.1, 1)])
def test_lub_straight_distance(figures, gap, violations):
    result = figures(tie(0, 0, 1, 1) + nplus(1 + gap, 0, 3 + gap, 1))
    assert result["lub_worst_um"] == pytest.approx(gap + 2, abs=0.002)
    assert result["lub_violations"] == violations
    assert result["lub_nplus_areas"] == 1
    assert result["lub_tie_areas"] == 1


@pytest.mark.parametrize("corner, violations", [(15.0, 0), (15.5, 1)])
def test_lub_diagonal_distance_is_euclidean(figures, corner, violations):
    result = figures(tie(0, 0, 1, 1) + nplus(10, 10, corner, corner))
    assert result["lub_worst_um"] == pytest.approx(math.hypot(corner - 1, corner - 1), abs=0.002)
    assert result["lub_violations"] == violations


@pytest.mark.parametrize("left, right", [(25, 30), (30, 25)])
def test_lub_worst_of_two_violations(figures, left, right):
    result = figures(nplus(-left, 0, 1 - left, 1) + tie(-0.5, 0, 0.5, 1) + nplus(right - 1, 0, right, 1))
    assert result["lub_worst_um"] == pytest.approx(29.5, abs=0.002)
    assert result["lub_violations"] == 2
    assert "29.500 um from a substrate tie" in result["stderr"]
    assert "24.500 um from a substrate tie" in result["stderr"]


def test_lub_worst_point_lies_between_two_ties(figures):
    result = figures(tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + nplus(10, 0, 30, 1))
    assert result["lub_worst_um"] == pytest.approx(19.5, abs=0.002)
    assert result["lub_violations"] == 0


def test_lub_nwell_holds_no_tie_and_no_nplus(figures):
    well = [(NWELL, (-5, -5, 60, 5))]
    result = figures(well + tie(0, 0, 1, 1) + nplus(50, 0, 51, 1) + nplus(100, 0, 101, 1))
    assert result["lub_tie_areas"] == 0
    assert result["lub_nplus_areas"] == 1
    assert result["lub_untied_areas"] == 1
    assert result["lub_violations"] == 1
    assert math.isinf(result["lub_worst_um"])
    assert "has no substrate tie" in result["stderr"]


@pytest.mark.parametrize("block", [NSD_BLOCK, PWELL_BLOCK])
def test_lub_blocked_activ_is_not_nplus(figures, block):
    result = figures(tie(0, 0, 1, 1) + nplus(10, 0, 30, 1) + [(block, (9, -1, 31, 2))])
    assert result["lub_nplus_areas"] == 0
    assert result["lub_violations"] == 0


def test_lub_gate_is_not_nplus(figures):
    gate = [(GATPOLY, (20, -0.5, 26, 1.5))]
    result = figures(tie(0, 0, 1, 1) + nplus(10, 0, 25, 1) + gate)
    assert result["lub_worst_um"] == pytest.approx(19.0, abs=0.002)
    assert result["lub_violations"] == 0


def test_lub_no_nplus_reads_zero(figures):
    result = figures(tie(0, 0, 1, 1) + [(METAL1, (0, 0, 5, 0.2))])
    assert result["lub_nplus_areas"] == 0
    assert result["lub_worst_um"] == 0
    assert result["lub_violations"] == 0


# WIDE-METAL SPACING

def lines(layer, width, space, run, narrow):
    """A line along x and a second line above it, facing it over the given run."""
    return [(layer, (0, 0, run, width)), (layer, (0, width + space, run, width + space + narrow))]


@pytest.mark.parametrize("space, violations", [(0.21, 1), (0.22, 0), (0.23, 0)])
def test_metal1_wide_space(figures, space, violations):
    result = figures(lines(METAL1, 0.35, space, 2.0, 0.16))
    assert result["metal1_wide_violations"] == violations
    assert result["spacing_violations"] == violations
    if violations:
        assert "Metal1 space 0.210 um" in result["stderr"]
        assert "2.000 um run" in result["stderr"]


def test_metal1_gap_between_two_wide_lines_counts_once(figures):
    result = figures(lines(METAL1, 0.35, 0.21, 2.0, 0.35))
    assert result["metal1_wide_violations"] == 1


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_wide_run(figures, run, violations):
    shapes = [(METAL1, (0, 0, 3, 0.35)), (METAL1, (3 - run, 0.56, 5, 0.72))]
    assert figures(shapes)["metal1_wide_violations"] == violations


def test_metal1_narrow_lines_need_no_wide_space(figures):
    result = figures(lines(METAL1, 0.30, 0.19, 5.0, 0.30))
    assert result["metal1_wide_violations"] == 0
    assert result["spacing_violations"] == 0


def test_metal1_run_counts_only_beside_the_wide_part(figures):
    shapes = [(METAL1, (0, 0.19, 6, 0.35)), (METAL1, (2, 0, 2.8, 0.35)), (METAL1, (0, 0.56, 6, 0.72))]
    assert figures(shapes)["metal1_wide_violations"] == 0
    shapes[1] = (METAL1, (2, 0, 3.2, 0.35))
    assert figures(shapes)["metal1_wide_violations"] == 1


def test_metal1_notch_of_a_wide_shape(figures):
    shapes = [(METAL1, (0, 0, 1, 3)), (METAL1, (1.2, 0, 2.2, 3)), (METAL1, (0, -1, 2.2, 0))]
    result = figures(shapes)
    assert result["metal1_wide_violations"] == 1
    assert "Metal1 space 0.200 um" in result["stderr"]


@pytest.mark.parametrize("name", sorted(METAL_N))
@pytest.mark.parametrize("width, space, violations", [(0.40, 0.23, 1), (0.40, 0.25, 0), (0.38, 0.23, 0)])
def test_metal2_5_wide_space(figures, name, width, space, violations):
    result = figures(lines(METAL_N[name], width, space, 2.0, 0.2))
    assert result["metal2_5_wide_violations"] == violations
    assert result["metal1_wide_violations"] == 0
    if violations:
        assert f"{name} space" in result["stderr"]


@pytest.mark.parametrize("layer", [METAL1, METAL_N["Metal3"]])
@pytest.mark.parametrize("width, run, space, violations", [
    (11, 12, 0.55, 1), (11, 12, 0.65, 0), (9.5, 12, 0.55, 0), (11, 9.5, 0.55, 0)])
def test_metal_10um_space(figures, layer, width, run, space, violations):
    result = figures(lines(layer, width, space, run, width))
    assert result["metal_10um_violations"] == violations
    assert result["spacing_violations"] == violations


def test_metal_10um_line_in_between_shields_part_of_the_run(figures):
    shapes = lines(METAL_N["Metal2"], 11, 0.58, 12, 11) + [(METAL_N["Metal2"], (0, 11.21, 6, 11.37))]
    result = figures(shapes)
    assert result["metal_10um_violations"] == 0
    assert result["metal2_5_wide_violations"] == 2


@pytest.mark.parametrize("width, run, space, violations", [
    (6, 55, 4.9, 1), (6, 55, 5.1, 0), (6, 45, 4.9, 0), (4.5, 55, 4.9, 0)])
def test_topmetal2_wide_space(figures, width, run, space, violations):
    result = figures(lines(TOPMETAL2, width, space, run, 2))
    assert result["topmetal2_wide_violations"] == violations
    assert result["spacing_violations"] == violations


def test_topmetal2_inductor_is_left_out(figures):
    shapes = lines(TOPMETAL2, 6, 4.9, 55, 6) + [(IND, (-1, -1, 56, 18))]
    assert figures(shapes)["topmetal2_wide_violations"] == 0


def test_violations_add_up(figures):
    shapes = lines(METAL1, 0.35, 0.21, 2.0, 0.16) + [(TOPMETAL2, (0, 0, 55, 6)), (TOPMETAL2, (0, 10.9, 55, 12.9))]
    result = figures(shapes)
    assert result["metal1_wide_violations"] == 1
    assert result["topmetal2_wide_violations"] == 1
    assert result["spacing_violations"] == 2


# BAD INPUT

def failure(arguments, capsys):
    code = layout_rules.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    assert code != 0
    assert " = " not in output.out
    return output.err


def test_missing_file(tmp_path, capsys):
    assert "no such file" in failure([tmp_path / "absent.gds"], capsys)


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    assert "not a readable layout" in failure([path], capsys)


def test_missing_cell(tmp_path, capsys):
    path = draw(tmp_path / "test.gds", lines(METAL1, 0.35, 0.21, 2.0, 0.16))
    assert "no cell named sampler" in failure([path, "--cell", "sampler"], capsys)


def test_empty_cell(tmp_path, capsys):
    path = draw(tmp_path / "test.gds", [])
    assert "is empty" in failure([path], capsys)


def test_two_top_cells_need_a_choice(tmp_path, capsys):
    layout = db.Layout()
    for name in ("core", "spare"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "test.gds"
    layout.write(str(path))
    assert "give --cell" in failure([path], capsys)
    assert layout_rules.main([str(path), "--cell", "spare"]) == 0


def test_command_line_exit_code(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no such file" in done.stderr


# NETLIST OF THE MEASURED CELL

def tied_cell(tmp_path):
    return draw(tmp_path / "tie.gds", tie(0, 0, 1, 1) + nplus(5, 0, 6, 1))


def run_command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_netlist_that_defines_the_cell_passes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.SUBCKT CORE vdd vss\n.ends\n")
    done = run_command(tied_cell(tmp_path), "--cell", "core", "--netlist", netlist)
    assert done.returncode == 0, done.stderr
    assert "lub_violations = 0" in done.stdout


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    done = run_command(tied_cell(tmp_path), "--cell", "core", "--netlist", netlist)
    assert done.returncode != 0 and "no subcircuit core" in done.stderr
    assert "lub_violations" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = run_command(tied_cell(tmp_path), "--cell", "core", "--netlist", tmp_path / "absent.spice")
    assert done.returncode != 0 and "cannot read netlist" in done.stderr
