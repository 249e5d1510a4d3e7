import subprocess
import sys
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "stress.py"

NETLIST = """\
stress test deck
.include cells.spice
Vdd vdd 0 1.2
Xtop vdd 0 in out pair
.end
"""

CELLS = """\
.subckt pair vdd vss a y
* nmos switch and pmos with its own well
XMn y a mid vss sg13_lv_nmos w=1u l=0.13u
XMp mid a vdd well sg13_lv_pmos w=2u l=0.13u
+ ng=1
XC1 y vss cap_cmim w=2u l=2u
.ends
"""

NODES = ["vdd", "in", "out", "xtop.mid", "xtop.well"]


def write_raw(path, waves, flags="real"):
    """An ngspice binary raw file holding time and the given node voltages."""
    names = ["time"] + list(waves)
    points = len(next(iter(waves.values())))
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines.append("\t0\ttime\ttime")
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(names[1:], 1)]
    table = numpy.column_stack([numpy.arange(points) * 1e-9] + [numpy.asarray(waves[name], float) for name in names[1:]])
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def quiet(points=5):
    """Every node at a level that stresses nothing beyond the supply."""
    return {"vdd": [1.2] * points, "in": [0.6] * points, "out": [0.6] * points,
            "xtop.mid": [0.6] * points, "xtop.well": [1.2] * points}


def run(tmp_path, waves, *extra, vdd="1.2"):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    raw = write_raw(tmp_path / "run.raw", waves)
    return subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", vdd, *extra],
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# KNOWN ANSWERS

def test_quiet_circuit(tmp_path):
    values = figures(run(tmp_path, quiet()))
    # The pmos has 0.6 V across gate-source and drain-source, the most of any device.
    assert values["excess_mv"] == pytest.approx(-600.0, abs=0.01)
    # Source and drain junctions of the nmos at 0 V - 0.6 V, the pmos well at its source: no forward bias.
    assert values["forward_mv"] == pytest.approx(0.0, abs=0.01)


def test_gate_drain_overstress_of_inner_device(tmp_path):
    waves = quiet()
    waves["in"] = [0.6, 0.6, 1.95, 0.6, 0.6]   # nmos gate 1.95 V over its drain at 0.6 V
    values = figures(run(tmp_path, waves))
    assert values["excess_mv"] == pytest.approx(1350.0 - 1200.0, abs=0.01)


def test_negative_drain_source_counts_by_magnitude(tmp_path):
    waves = quiet()
    waves["out"] = [0.6, 0.6, 0.6, -0.7, 0.6]   # vds = -0.7 - 0.6 = -1.3 V
    values = figures(run(tmp_path, waves))
    assert values["excess_mv"] == pytest.approx(100.0, abs=0.01)


def test_supply_sets_the_reference(tmp_path):
    waves = quiet()
    waves["in"] = [0.6, 0.6, 1.95, 0.6, 0.6]
    values = figures(run(tmp_path, waves, vdd="1.08"))
    assert values["excess_mv"] == pytest.approx(1350.0 - 1080.0, abs=0.01)


def test_nmos_junction_forward_bias(tmp_path):
    waves = quiet()
    waves["out"] = [0.6, -0.35, 0.6, 0.6, 0.6]   # drain 0.35 V below the grounded bulk
    values = figures(run(tmp_path, waves))
    assert values["forward_mv"] == pytest.approx(350.0, abs=0.01)


def test_pmos_well_below_its_source(tmp_path):
    waves = quiet()
    waves["xtop.well"] = [1.2, 1.2, 1.2, 0.75, 1.2]   # well 0.45 V below the source at vdd
    values = figures(run(tmp_path, waves))
    assert values["forward_mv"] == pytest.approx(450.0, abs=0.01)


def test_pmos_well_below_substrate(tmp_path):
    waves = quiet()
    waves["xtop.well"] = [1.2, -0.2, 1.2, 1.2, 1.2]
    waves["vdd"] = [1.2, -0.1, 1.2, 1.2, 1.2]
    waves["xtop.mid"] = [0.6, -0.1, 0.6, 0.6, 0.6]
    values = figures(run(tmp_path, waves))
    assert values["forward_mv"] == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("order", [(0.30, 0.10), (0.10, 0.30)])
def test_worst_of_two_devices_in_both_orders(tmp_path, order):
    waves = quiet()
    nmos, pmos = order
    waves["out"] = [0.6, -nmos, 0.6, 0.6, 0.6]
    waves["xtop.well"] = [1.2, 1.2, 1.2 - pmos, 1.2, 1.2]
    values = figures(run(tmp_path, waves))
    assert values["forward_mv"] == pytest.approx(300.0, abs=0.01)


@pytest.mark.parametrize("order", [(1.9, 2.0), (2.0, 1.9)])
def test_worst_of_two_instants_in_both_orders(tmp_path, order):
    waves = quiet()
    waves["in"] = [0.6, order[0], 0.6, order[1], 0.6]
    values = figures(run(tmp_path, waves))
    assert values["excess_mv"] == pytest.approx(1400.0 - 1200.0, abs=0.01)


# BAD INPUT

def test_missing_raw_file(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(NETLIST)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.sp"), str(tmp_path / "none.raw"),
                             "--vdd", "1.2"], capture_output=True, text=True)
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_node_missing_from_raw(tmp_path):
    waves = quiet()
    del waves["xtop.mid"]
    result = run(tmp_path, waves)
    assert result.returncode != 0 and "xtop.mid" in result.stderr


def test_truncated_raw(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    raw = write_raw(tmp_path / "run.raw", quiet())
    raw.write_bytes(raw.read_bytes()[:-8])
    result = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "bytes" in result.stderr


def test_garbled_header(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    raw = tmp_path / "run.raw"
    raw.write_bytes(b"Title: test\nNo. Variables: two\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_not_a_number_in_data(tmp_path):
    waves = quiet()
    waves["out"] = [0.6, float("nan"), 0.6, 0.6, 0.6]
    result = run(tmp_path, waves)
    assert result.returncode != 0 and "finite" in result.stderr


def test_deck_without_devices(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("sg13_lv", "sg13_hv"))
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    raw = write_raw(tmp_path / "run.raw", quiet())
    result = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no sg13_lv device" in result.stderr


def test_port_count_mismatch(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS.replace("vdd vss a y", "vdd vss a"))
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    raw = write_raw(tmp_path / "run.raw", quiet())
    result = subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "ports" in result.stderr


# EXTRACTED NETLIST
# Magic's flat extraction names devices X0, X1, ... and inner nets by their schematic path with
# underscores, and adds parasitic capacitors and shunt resistors.

EXTRACTED = """\
* core, extracted by Magic
.subckt core vdd vss a y
X0 y a xswitch_mid vss sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X1 xswitch_mid a vdd xswitch_well sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 y vss cap_cmim l=9.1u w=9.1u
Cw0 y xswitch_mid 5.5e-17
Rfloat0 net_1_06_150_85 0 1e15
.ends core
"""

EXTRACTED_DECK = """\
stress test deck on an extracted cell
.include cells.spice
Vdd vdd 0 1.2
Xcore vdd 0 in out core
.end
"""


def run_extracted(tmp_path, waves):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    deck = tmp_path / "run.sp"
    deck.write_text(EXTRACTED_DECK)
    raw = write_raw(tmp_path / "run.raw", waves)
    return subprocess.run([sys.executable, str(SCRIPT), str(deck), str(raw), "--vdd", "1.2"],
                          capture_output=True, text=True)


def extracted_quiet(points=5):
    return {"vdd": [1.2] * points, "in": [0.6] * points, "out": [0.6] * points,
            "xcore.xswitch_mid": [0.6] * points, "xcore.xswitch_well": [1.2] * points}


def test_extracted_flat_names(tmp_path):
    waves = extracted_quiet()
    waves["xcore.xswitch_mid"] = [0.6, 0.6, -0.1, 0.6, 0.6]
    result = run_extracted(tmp_path, waves)
    values = figures(result)
    # X1 sees 1.3 V from drain to source (vdd 1.2 V, drain -0.1 V), 100 mV over the supply.
    assert values["excess_mv"] == pytest.approx(100.0, abs=0.01)
    assert "xcore.x1 vds" in result.stdout
    assert "# 2 sg13_lv devices" in result.stdout


def test_extracted_inner_net_missing_fails(tmp_path):
    waves = extracted_quiet()
    del waves["xcore.xswitch_well"]
    result = run_extracted(tmp_path, waves)
    assert result.returncode != 0 and "xcore.xswitch_well" in result.stderr
