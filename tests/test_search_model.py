import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "search_model.tcl"
CASES = ROOT / "tests" / "cases"


# STEPS FROM THE HELD OUTPUTS

def tcl(script, cwd=ROOT):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is needed for the search model tests")
    return subprocess.run(["tclsh"], input=f"source {{{SCRIPT}}}\n{script}\n",
                          capture_output=True, text=True, timeout=300, cwd=cwd)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name.strip()] = float(value)
    return values


PLUS = [1.1, 2.3, 4.5, 9.2, 18.1]
MINUS = [-1.2, -2.4, -4.7, -9.4, -18.6]


def held_outputs(baseline):
    held = {1: baseline(1), 2: baseline(2), 13: baseline(13)}
    conversion = 3
    for plus, minus in zip(PLUS, MINUS):
        held[conversion] = baseline(conversion) + plus
        held[conversion + 1] = baseline(conversion + 1) + minus
        conversion += 2
    return held


def steps_of(held):
    pairs = " ".join(f"{conversion} {value!r}" for conversion, value in held.items())
    return tcl(f"lassign [hold_steps [dict create {pairs}]] steps ratio\n"
               "dict for {name value} $steps {puts \"$name = $value\"}\n"
               "puts \"ratio = $ratio\"")


def test_steps_under_a_decaying_drift():
    # 2 mV of drift at conversion 0 that decays by 0.6 a conversion, as after the supply ramp
    result = steps_of(held_outputs(lambda n: 0.3 - 2.0 * 0.6 ** n))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio"] == pytest.approx(0.6, abs=0.01)
    for bit in range(5):
        assert values[f"step_plus_mv_{bit}"] == pytest.approx(PLUS[bit], abs=0.005)
        assert values[f"step_minus_mv_{bit}"] == pytest.approx(MINUS[bit], abs=0.005)


def test_steps_without_drift():
    result = steps_of(held_outputs(lambda n: -0.7 + (0.01 if n == 1 else 0.0)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio"] == 0.0
    for bit in range(5):
        assert values[f"step_plus_mv_{bit}"] == pytest.approx(PLUS[bit], abs=1e-9)
        assert values[f"step_minus_mv_{bit}"] == pytest.approx(MINUS[bit], abs=1e-9)


def test_drift_gone_by_conversion_two():
    # -0.073 mV at conversion 1 and +0.012 mV at conversion 2, as at slow_cold after the warm-up
    offsets = {1: -0.073, 2: 0.012}
    result = steps_of(held_outputs(lambda n: -0.1 + offsets.get(n, 0.0)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ratio"] == 0.0
    for bit in range(5):
        assert values[f"step_plus_mv_{bit}"] == pytest.approx(PLUS[bit], abs=1e-9)
        assert values[f"step_minus_mv_{bit}"] == pytest.approx(MINUS[bit], abs=1e-9)


def test_growing_drift_fails():
    result = steps_of(held_outputs(lambda n: 0.1 * 1.2 ** n))
    assert result.returncode != 0
    assert "does not decay" in result.stderr


def test_missing_conversion_fails():
    held = held_outputs(lambda n: 0.0)
    del held[7]
    result = steps_of(held)
    assert result.returncode != 0
    assert "conversion 7" in result.stderr


@pytest.mark.parametrize("value", ["'nan-ish'", "NaN", "1000000.0"])
def test_unread_held_output_fails(value):
    held = held_outputs(lambda n: 0.0)
    held[5] = value
    result = steps_of(held)
    assert result.returncode != 0
    assert "conversion 5" in result.stderr


def test_held_output_printed_twice_fails():
    result = tcl("read_held \"held_mv_1 = 0.5\\nheld_mv_2 = 0.4\\nheld_mv_1 = 0.3\"")
    assert result.returncode != 0
    assert "printed twice" in result.stderr


# DISTRIBUTION

@pytest.mark.parametrize("values", [[0.2, -1.7, 0.9, 0.0, -0.4], [-0.4, 0.0, 0.9, -1.7, 0.2]])
def test_distribution_in_both_orders(tmp_path, values):
    table = tmp_path / "trimmed.txt"
    table.write_text("".join(f"1.0 0.5 3 {value}\n" for value in values))
    result = tcl(f"set sorted [trimmed_offsets {{{table}}}]\n"
                 "puts \"median = [percentile $sorted 0.5]\"\n"
                 "puts \"p80 = [percentile $sorted 0.8]\"\n"
                 "puts \"worst = [lindex $sorted end]\"")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["median"] == pytest.approx(0.4)
    assert values["p80"] == pytest.approx(0.9)
    assert values["worst"] == pytest.approx(1.7)


def test_rms_of_magnitudes():
    result = tcl("puts \"rms = [rms {3.0 4.0}]\"")
    assert figures(result.stdout)["rms"] == pytest.approx(12.5 ** 0.5)


def test_garbled_distribution_fails(tmp_path):
    table = tmp_path / "trimmed.txt"
    table.write_text("1.0 0.5 3 0.2\n1.0 0.5 3\n")
    result = tcl(f"trimmed_offsets {{{table}}}")
    assert result.returncode != 0


def test_missing_corner_fails(tmp_path):
    folder = tmp_path / "steps"
    for corner in ["typical", "slow_cold", "fast_cold"]:
        path = folder / "spec" / "search_model" / corner
        path.mkdir(parents=True)
        (path / "model_params.txt").write_text("")
    result = subprocess.run(["tclsh", str(SCRIPT), "instances", str(folder), "10"],
                            capture_output=True, text=True, timeout=60, cwd=ROOT)
    assert result.returncode != 0
    assert "no parameter file for slow_hot" in result.stderr


def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run(["tclsh", str(SCRIPT)], capture_output=True, text=True, timeout=60,
                            cwd=ROOT, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# SEARCH AROUND THE MODEL

@pytest.fixture(scope="module")
def search(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the search model tests")
    directory = tmp_path_factory.mktemp("search")
    result = tcl(f"puts [compile_search {{{ROOT}}} {{{directory}}}]")
    assert result.returncode == 0, result.stderr
    return pathlib.Path(result.stdout.strip())


def parameter_file(path, plus, minus):
    lines = ["aperture_ns 0.0", "gain_error_pct 0.0", "offset_mv 0.0"]
    lines += [f"step_plus_mv_{bit} {value}" for bit, value in enumerate(plus)]
    lines += [f"step_minus_mv_{bit} {value}" for bit, value in enumerate(minus)]
    lines += ["slew_v_per_us 1000.0", "tau_ns 1.0", "delay_ns 0.0", "overshoot_mv_per_ns 0.0",
              "slow_tau_ns 1.0", "track_residue 0.0", "noise_uv 0.0", "comparator_offset_mv 0.0"]
    path.write_text("\n".join(lines) + "\n")
    return path


def grid(program, parameters, *arguments):
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={parameters}",
                             "+model_noise_off", *arguments],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


@pytest.mark.parametrize("step", [1.0, 1.3])
def test_grid_of_a_uniform_array_stays_within_one_step(search, tmp_path, step):
    plus = [step * 2 ** bit for bit in range(5)]
    values = grid(search, parameter_file(tmp_path / "uniform.txt", plus, [-value for value in plus]))
    assert values["lsb_mv"] == pytest.approx(step)
    assert values["range_mv"] == pytest.approx(31 * step)
    assert 0.9 * step < values["worst_trimmed_mv"] <= step + 1e-9
    assert values["above_limit"] == 0


def test_grid_catches_a_missing_unit(search, tmp_path):
    plus = [2 ** bit for bit in range(5)]
    minus = [-value for value in plus]
    minus[2] = -3.0
    values = grid(search, parameter_file(tmp_path / "missing.txt", plus, minus))
    assert values["worst_trimmed_mv"] > 1.5
    assert values["above_limit"] > 0


def test_grid_catches_a_reversed_bit(search, tmp_path):
    plus = [2 ** bit for bit in range(5)]
    minus = [-value for value in plus]
    plus[3] = -8.0
    values = grid(search, parameter_file(tmp_path / "reversed.txt", plus, minus))
    assert values["worst_trimmed_mv"] > 4.0


def test_instances_without_spread_trim_to_zero(search, tmp_path):
    plus = [1.2 * 2 ** bit for bit in range(5)]
    table = tmp_path / "trimmed.txt"
    values = grid(search, parameter_file(tmp_path / "uniform.txt", plus, [-value for value in plus]),
                  "+instances=5", "+amplifier_sigma_mv=0", "+comparator_sigma_mv=0", "+seed=3",
                  f"+trimmed_file={table}")
    assert values["searches"] == 5
    assert values["worst_trimmed_mv"] == 0.0
    assert len(table.read_text().splitlines()) == 5


def test_instances_follow_their_offsets(search, tmp_path):
    plus = [1.0 * 2 ** bit for bit in range(5)]
    table = tmp_path / "trimmed.txt"
    grid(search, parameter_file(tmp_path / "uniform.txt", plus, [-value for value in plus]),
         "+instances=40", "+amplifier_sigma_mv=6", "+comparator_sigma_mv=3", "+seed=5",
         f"+trimmed_file={table}")
    rows = [line.split() for line in table.read_text().splitlines()]
    assert len(rows) == 40
    for amplifier, comparator, code, trimmed in rows:
        # the held output is the amplifier offset plus the code's steps, and the code opposes it
        assert float(trimmed) == pytest.approx(float(amplifier) + int(code), abs=1e-4)
        assert abs(float(trimmed)) <= 1.0 + 1e-9
    amplifier_rms = (sum(float(row[0]) ** 2 for row in rows) / len(rows)) ** 0.5
    comparator_rms = (sum(float(row[1]) ** 2 for row in rows) / len(rows)) ** 0.5
    assert 4.0 < amplifier_rms < 8.0
    assert 2.0 < comparator_rms < 4.0


def test_instances_need_their_spread(search, tmp_path):
    plus = [2 ** bit for bit in range(5)]
    result = subprocess.run(["vvp", "-n", str(search),
                             f"+model_params={parameter_file(tmp_path / 'p.txt', plus, [-v for v in plus])}",
                             "+model_noise_off", "+instances=5", "+seed=1"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "need +amplifier_sigma_mv" in result.stdout + result.stderr


# SEARCH BENCH INPUT

@pytest.fixture(scope="module")
def search_bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the search bench tests")
    program = tmp_path_factory.mktemp("bench") / "tb_trim_search.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "trim_search.sv"),
                    str(ROOT / "model" / "sampler_model.sv"), str(ROOT / "rtl" / "tb_trim_search.sv")],
                   check=True)
    return program


def test_search_bench_without_parameters_fails(search_bench, tmp_path):
    result = subprocess.run(["vvp", "-n", str(search_bench), f"+model_params={tmp_path / 'absent.txt'}",
                             "+model_noise_off"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "errors = 0" not in result.stdout


def test_search_bench_with_comment_lines_fails(search_bench):
    # the committed file carries comment lines, which only the make target strips
    result = subprocess.run(["vvp", "-n", str(search_bench), f"+model_params={CASES / 'search_params.txt'}",
                             "+model_noise_off"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "unreadable" in result.stdout + result.stderr
