import math
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "scripts" / "model_bench.tcl"


# MODEL IN ICARUS

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model tests")
    program = tmp_path_factory.mktemp("model") / "tb_sampler_model.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(program),
         str(ROOT / "model" / "sampler_model.sv"), str(ROOT / "model" / "tb_sampler_model.sv")],
        check=True)
    return program


def simulate(program, parameters, *plusargs):
    return subprocess.run(
        ["vvp", "-n", str(program), f"+model_params={parameters}", *plusargs],
        capture_output=True, text=True, timeout=300)


def test_equations_with_noise_off(testbench):
    result = simulate(testbench, CASES / "model_params.txt", "+model_noise_off")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "errors = 0" in result.stdout


def test_sampling_instant_ahead_of_the_edge(testbench):
    result = simulate(testbench, CASES / "model_params_early.txt", "+model_noise_off", "+early")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "errors = 0" in result.stdout


def test_noise_sigma(testbench):
    result = simulate(testbench, CASES / "model_params.txt")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "errors = 0" in result.stdout


def test_missing_parameter_file_fails(testbench, tmp_path):
    result = simulate(testbench, tmp_path / "absent.txt", "+model_noise_off")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_missing_parameter_fails(testbench):
    result = simulate(testbench, CASES / "model_params_missing.txt", "+model_noise_off")
    assert result.returncode != 0
    assert "20 of 21" in result.stdout + result.stderr


def test_garbled_parameter_fails(testbench):
    result = simulate(testbench, CASES / "model_params_garbled.txt", "+model_noise_off")
    assert result.returncode != 0
    assert "unreadable" in result.stdout + result.stderr


# BENCH PROCEDURES IN TCL

def tcl(script):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is needed for the model bench tests")
    return subprocess.run(["tclsh"], input=f"source {{{BENCH}}}\n{script}\n",
                          capture_output=True, text=True, timeout=120)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


@pytest.mark.parametrize("gain_pct, aperture_ns, offset_mv",
                         [(-0.3, 1.2, 0.4), (0.5, -0.7, -0.25)])
def test_sine_fit_known_answer(gain_pct, aperture_ns, offset_mv):
    frequency = 484.375e3
    edges = [500.5e-9 + k * 1e-6 for k in range(6, 14)]
    held = [(1 + gain_pct / 100) * 0.55 * math.sin(2 * math.pi * frequency * (t + aperture_ns * 1e-9))
            + offset_mv * 1e-3 for t in edges]
    result = tcl(f"set fit [fit_sine {{{' '.join(map(repr, edges))}}} {{{' '.join(map(repr, held))}}} "
                 f"{frequency} 0.55]\n"
                 "dict for {name value} $fit {puts \"$name = $value\"}")
    assert result.returncode == 0, result.stderr
    fit = figures(result.stdout)
    assert fit["gain_error_pct"] == pytest.approx(gain_pct, abs=1e-6)
    assert fit["aperture_ns"] == pytest.approx(aperture_ns, abs=1e-6)
    assert fit["offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert fit["residual_mv"] < 1e-6


def trajectory(target, slew_v_per_us, tau_ns, elapsed_ns, delay_ns=0.0, overshoot_mv_per_ns=0.0,
               slow_tau_ns=1.0):
    moving = elapsed_ns - delay_ns
    if moving <= 0.0:
        return 0.0
    tail = slew_v_per_us * 1e-3 * tau_ns
    slew_ns = max(abs(target) - tail, 0.0) / (slew_v_per_us * 1e-3)
    sign = math.copysign(1.0, target)
    if moving < slew_ns:
        return sign * slew_v_per_us * 1e-3 * moving
    late = moving - slew_ns
    shape = math.exp(-late / slow_tau_ns) - math.exp(-late / tau_ns)
    slow = sign * overshoot_mv_per_ns * 1e-3 * slew_ns * shape
    return target - sign * tail * math.exp(-late / tau_ns) + slow


def hold_waveform(path, length_ns, start, *arguments):
    with path.open("w") as handle:
        for index in range(int(length_ns / 0.5) + 1):
            value = trajectory(*arguments[:3], index * 0.5, *arguments[3:])
            handle.write(f"{start + index * 0.5e-9:.12e} {value:.12e}\n")
    return path


READ_WAVEFORM = ("set rows [read_columns {{{path}}} 2]\n"
                 "set times {{}}; set values {{}}\n"
                 "foreach row $rows {{lappend times [lindex $row 0]; lappend values [lindex $row 1]}}\n")


# Two slews that end in the exponential before 90% of the step and one that does not. In the last
# the exponential starts within 10% of the final value, so the 10% to 1% reading of tau takes in
# the end of the slew and comes out 6.5% long.
@pytest.mark.parametrize("target, slew_v_per_us, tau_ns, delay_ns, tau_tolerance",
                         [(0.5, 5.0, 25.0, 0.0, 0.02), (-0.45, 12.0, 12.0, 30.0, 0.02),
                          (0.52, 3.5, 9.0, 45.0, 0.08)])
def test_settling_known_answer(tmp_path, target, slew_v_per_us, tau_ns, delay_ns, tau_tolerance):
    start = 6.5005e-6
    waveform = hold_waveform(tmp_path / "hold.txt", 480, start, target, slew_v_per_us, tau_ns, delay_ns)
    result = tcl(READ_WAVEFORM.format(path=waveform)
                 + f"set settle [settling $times $values {start} {start + 479.5e-9}]\n"
                 "dict for {name value} $settle {puts \"$name = $value\"}")
    assert result.returncode == 0, result.stderr
    settle = figures(result.stdout)
    assert settle["slew_v_per_us"] == pytest.approx(slew_v_per_us, rel=0.01)
    assert settle["tau_ns"] == pytest.approx(tau_ns, rel=tau_tolerance)
    assert settle["delay_ns"] == pytest.approx(delay_ns, abs=0.3)


def test_hold_that_jumps_at_the_edge_fails(tmp_path):
    # A fifth of the step at once, then a slew: the 10% crossing comes before any slew could
    # reach it, which no dead time can give.
    start = 6.5005e-6
    waveform = tmp_path / "hold.txt"
    with waveform.open("w") as handle:
        for index in range(int(480 / 0.5) + 1):
            value = 0.0 if index == 0 else 0.1 + trajectory(0.4, 3.5, 9.0, index * 0.5)
            handle.write(f"{start + index * 0.5e-9:.12e} {value:.12e}\n")
    result = tcl(READ_WAVEFORM.format(path=waveform)
                 + f"settling $times $values {start} {start + 479.5e-9}")
    assert result.returncode != 0
    assert "ahead of a slew from the edge" in result.stderr


# An overshoot as at slow_hot and a shortfall as at slow_cold. The waveform runs for 1 us, so the
# slow term has gone by its end.
@pytest.mark.parametrize("overshoot_mv_per_ns, slow_tau_ns", [(0.15, 60.0), (-0.02, 120.0)])
def test_slow_term_known_answer(tmp_path, overshoot_mv_per_ns, slow_tau_ns):
    start = 6.5005e-6
    waveform = hold_waveform(tmp_path / "hold.txt", 1000, start, 0.45, 3.5, 10.0, 30.0,
                             overshoot_mv_per_ns, slow_tau_ns)
    result = tcl(READ_WAVEFORM.format(path=waveform)
                 + "set settle [dict create slew_v_per_us 3.5 tau_ns 10.0 delay_ns 30.0]\n"
                 f"set slow [slow_term $times $values {start} {start + 999.5e-9} $settle]\n"
                 "dict for {name value} $slow {puts \"$name = $value\"}")
    assert result.returncode == 0, result.stderr
    slow = figures(result.stdout)
    assert slow["overshoot_mv_per_ns"] == pytest.approx(overshoot_mv_per_ns, rel=0.02)
    assert slow["slow_tau_ns"] == pytest.approx(slow_tau_ns, rel=0.02)


def test_slow_term_of_a_hold_that_does_not_slew_fails(tmp_path):
    start = 6.5005e-6
    waveform = hold_waveform(tmp_path / "hold.txt", 480, start, 0.02, 3.5, 10.0, 30.0)
    result = tcl(READ_WAVEFORM.format(path=waveform)
                 + "set settle [dict create slew_v_per_us 3.5 tau_ns 10.0 delay_ns 30.0]\n"
                 f"slow_term $times $values {start} {start + 479.5e-9} $settle")
    assert result.returncode != 0
    assert "does not slew" in result.stderr


def track_waveform(path, held, residue, first_edge=500.5e-9, period=1e-6):
    # Each hold sits at its value and each track at the residue of the hold ahead of it.
    with path.open("w") as handle:
        for index in range(int((first_edge + len(held) * period) / 0.5e-9) + 1):
            time = index * 0.5e-9
            cycle = math.floor((time - first_edge) / period)
            if cycle >= len(held):
                break
            if cycle < 0:
                value = 0.0
            elif time - first_edge - cycle * period < period / 2:
                value = held[cycle]
            else:
                value = residue * held[cycle]
            handle.write(f"{time:.12e} {value:.12e}\n")
    return path


def test_track_residue_known_answer(tmp_path):
    held = [0.3, -0.25, 0.12, -0.4, 0.05, 0.33, -0.18]
    waveform = track_waveform(tmp_path / "track.txt", held, 0.13)
    edges = " ".join(repr(500.5e-9 + k * 1e-6) for k in range(len(held)))
    result = tcl(READ_WAVEFORM.format(path=waveform)
                 + f"puts \"residue = [track_residue $times $values {{{edges}}} 1e-6]\"")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["residue"] == pytest.approx(0.13, rel=1e-6)


def test_track_residue_of_too_few_tracks_fails(tmp_path):
    held = [0.3, -0.25, 0.12]
    waveform = track_waveform(tmp_path / "track.txt", held, 0.13)
    edges = " ".join(repr(500.5e-9 + k * 1e-6) for k in range(len(held)))
    result = tcl(READ_WAVEFORM.format(path=waveform) + f"track_residue $times $values {{{edges}}} 1e-6")
    assert result.returncode != 0
    assert "at least four are needed" in result.stderr


def test_settling_ignores_a_slow_overshoot(tmp_path):
    # 1% overshoot that rises after the approach and decays with 60 ns, as on the transistors
    waveform = tmp_path / "hold.txt"
    start = 6.5005e-6
    target, slew_v_per_us, tau_ns = 0.5, 5.0, 25.0
    overshoot_ns = (target - slew_v_per_us * 1e-3 * tau_ns) / (slew_v_per_us * 1e-3) + 5 * tau_ns
    with waveform.open("w") as handle:
        for index in range(int(480 / 0.5) + 1):
            elapsed = index * 0.5
            value = trajectory(target, slew_v_per_us, tau_ns, elapsed)
            if elapsed > overshoot_ns:
                late = elapsed - overshoot_ns
                value += 0.01 * target * (1 - math.exp(-late / 3.0)) * math.exp(-late / 60.0)
            handle.write(f"{start + elapsed * 1e-9:.12e} {value:.12e}\n")
    result = tcl(f"set rows [read_columns {{{waveform}}} 2]\n"
                 "set times {}; set values {}\n"
                 "foreach row $rows {lappend times [lindex $row 0]; lappend values [lindex $row 1]}\n"
                 f"set settle [settling $times $values {start} {start + 479.5e-9}]\n"
                 "dict for {name value} $settle {puts \"$name = $value\"}")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["tau_ns"] == pytest.approx(tau_ns, rel=0.03)


def test_rms_difference_known_answer():
    result = tcl("lassign [rms_difference {1e-3 2e-3 3e-3} {1e-3 2e-3 5e-3}] rms largest\n"
                 "puts \"rms = $rms\"\nputs \"largest = $largest\"\n"
                 "lassign [rms_difference {1e-3 2e-3 5e-3} {1e-3 2e-3 3e-3}] rms largest\n"
                 "puts \"reversed = $rms\"")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rms"] == pytest.approx(2 / math.sqrt(3), rel=1e-9)
    assert values["reversed"] == pytest.approx(2 / math.sqrt(3), rel=1e-9)
    assert values["largest"] == pytest.approx(2.0, rel=1e-9)


def test_records_of_unequal_length_fail():
    result = tcl("rms_difference {1 2 3} {1 2}")
    assert result.returncode != 0


def test_figure_missing_fails():
    result = tcl("puts \"found = [figure {tau_ns = 12.5} tau_ns]\"\nfigure {tau_ns = 12.5} slew_v_per_us")
    assert "found = 12.5" in result.stdout
    assert result.returncode != 0
    assert "no figure slew_v_per_us" in result.stderr


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "held.txt"
    table.write_text("1.0e-3\n2.0e-3\nnan-ish\n")
    result = tcl(f"read_columns {{{table}}} 1")
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("value", ["nan", "-inf"])
def test_table_without_a_value_fails(tmp_path, value):
    table = tmp_path / "held.txt"
    table.write_text(f"1.0e-3\n{value}\n")
    result = tcl(f"read_columns {{{table}}} 1")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_deck_takes_blocks_from_the_netlist(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title line\n.include cells/core.spice\n.include cells/sampler.spice\nR1 a 0 1k\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n")
    target = tmp_path / "run.sp"
    result = tcl(f"prepare_deck {{{source}}} {{{target}}} header.spice {{{netlist}}} /project")
    assert result.returncode == 0, result.stderr
    assert target.read_text().splitlines() == [
        "title line", ".include header.spice", f".include {netlist}",
        ".include /project/cells/sampler.spice", "R1 a 0 1k", ".end", ""]


def test_probe_renamed_only_where_the_netlist_is_flat(tmp_path):
    source = tmp_path / "source.sp"
    source.write_text("title line\nB1 a 0 V = v(xcore.xcmfb.reference) + v(xcore.xota.tail)\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss\nX1 xcmfb_reference vss vss vss sg13_lv_nmos\n.ends core\n")
    target = tmp_path / "run.sp"
    result = tcl(f"prepare_deck {{{source}}} {{{target}}} header.spice {{{netlist}}} /project")
    assert result.returncode == 0, result.stderr
    assert target.read_text().splitlines()[3] == "B1 a 0 V = v(xcore.xcmfb_reference) + v(xcore.xota.tail)"
