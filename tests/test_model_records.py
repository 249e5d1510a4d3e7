import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RUNNER = ROOT / "scripts" / "model_records.tcl"
SPECTRUM = ROOT / "scripts" / "record_spectrum.py"
BENCH = ROOT / "scripts" / "model_bench.tcl"
CORNERS = ["typical", "slow_hot", "slow_cold", "fast_cold"]
COUNT, CYCLES = 1024, 497


# RECORD SPECTRUM

def tone(spurs=(), noise_rms=0.0, amplitude=0.55):
    """A coherent sine with spurs given as (bin, level in dB below the fundamental)."""
    index = numpy.arange(COUNT)
    signal = 0.002 + amplitude * numpy.sin(2 * math.pi * CYCLES * index / COUNT + 0.4)
    for spur_bin, level in spurs:
        signal += amplitude * 10 ** (-level / 20) * numpy.cos(2 * math.pi * spur_bin * index / COUNT + 1.3)
    if noise_rms:
        signal += numpy.random.default_rng(7).normal(0.0, noise_rms, COUNT)
    return signal


def write(path, values):
    path.write_text("".join(f"{value:.12e}\n" for value in values))
    return path


def spectrum(path, *options):
    result = subprocess.run([sys.executable, str(SPECTRUM), str(path), *options],
                            capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return result, values


LONG = ["--count", str(COUNT), "--cycles", str(CYCLES), "--rate", "1e6"]


def test_third_harmonic_known_answer(tmp_path):
    # 3 x 497 = 1491 cycles fold to bin 1491 - 1024 = 467
    result, values = spectrum(write(tmp_path / "held.txt", tone([(467, 80.0)])), *LONG)
    assert result.returncode == 0, result.stderr
    assert values["sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert values["sndr_db"] == pytest.approx(80.0, abs=0.01)
    assert values["spur_bin"] == 467
    assert values["spur_khz"] == pytest.approx(456.055, abs=0.001)
    assert values["spur_harmonic"] == 3


def test_sndr_adds_every_spur_in_power(tmp_path):
    # Two spurs at 70 and 76 dB: 10 log10(1 / (1e-7 + 10**-7.6)) = 69.03 dB
    result, values = spectrum(write(tmp_path / "held.txt", tone([(100, 70.0), (300, 76.0)])), *LONG)
    assert result.returncode == 0, result.stderr
    assert values["sndr_db"] == pytest.approx(69.03, abs=0.01)
    assert values["sfdr_db"] == pytest.approx(70.0, abs=0.01)


@pytest.mark.parametrize("spurs", [[(101, 72.0), (333, 78.0)], [(101, 78.0), (333, 72.0)]])
def test_largest_spur_in_both_orders(tmp_path, spurs):
    result, values = spectrum(write(tmp_path / "held.txt", tone(spurs)), *LONG)
    assert result.returncode == 0, result.stderr
    larger = min(spurs, key=lambda spur: spur[1])
    assert values["spur_bin"] == larger[0]
    assert values["sfdr_db"] == pytest.approx(72.0, abs=0.01)
    assert values["spur_harmonic"] == 0


def test_sndr_of_white_noise(tmp_path):
    # 0.55 V peak over 200 uV rms is 65.78 dB, and this draw of 1,024 samples holds 66.28 dB
    noise = tone(noise_rms=200e-6) - tone()
    expected = 10 * math.log10(0.55 ** 2 / 2 / numpy.var(noise))
    assert expected == pytest.approx(66.28, abs=0.01)
    result, values = spectrum(write(tmp_path / "held.txt", tone(noise_rms=200e-6)), *LONG)
    assert result.returncode == 0, result.stderr
    assert values["sndr_db"] == pytest.approx(expected, abs=0.1)
    assert values["sfdr_db"] > values["sndr_db"] + 10.0


def test_wrong_count_fails(tmp_path):
    result, _ = spectrum(write(tmp_path / "held.txt", tone()[:-1]), *LONG)
    assert result.returncode != 0
    assert "holds 1023 samples, not 1024" in result.stderr


def test_missing_record_fails(tmp_path):
    result, _ = spectrum(tmp_path / "absent.txt", *LONG)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_record_fails(tmp_path):
    path = write(tmp_path / "held.txt", tone())
    lines = path.read_text().splitlines()
    lines[500] = "0.1x"
    path.write_text("\n".join(lines) + "\n")
    result, _ = spectrum(path, *LONG)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cycles_with_a_common_factor_fail(tmp_path):
    result, _ = spectrum(write(tmp_path / "held.txt", tone()), "--count", "1024", "--cycles", "496",
                         "--rate", "1e6")
    assert result.returncode != 0
    assert "share a factor" in result.stderr


# COHERENT TESTBENCH

@pytest.fixture(scope="module")
def coherent(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model record tests")
    program = tmp_path_factory.mktemp("coherent") / "coherent.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(program),
         str(ROOT / "model" / "sampler_model.sv"), str(ROOT / "model" / "tb_model_coherent.sv")],
        check=True)
    return program


def trajectory(start, target, elapsed_ns, slew_v_per_us=2.0, tau_ns=20.0, delay_ns=15.0,
               overshoot_mv_per_ns=0.1, slow_tau_ns=25.0):
    moving = elapsed_ns - delay_ns
    if moving <= 0.0:
        return start
    distance = target - start
    tail = slew_v_per_us * 1e-3 * tau_ns
    slew_ns = max(abs(distance) - tail, 0.0) / (slew_v_per_us * 1e-3)
    sign = math.copysign(1.0, distance)
    if moving < slew_ns:
        return start + sign * slew_v_per_us * 1e-3 * moving
    if slew_ns == 0.0:
        return target - distance * math.exp(-moving / tau_ns)
    late = moving - slew_ns
    shape = math.exp(-late / slow_tau_ns) - math.exp(-late / tau_ns)
    slow = sign * overshoot_mv_per_ns * 1e-3 * slew_ns * shape
    return target - sign * tail * math.exp(-late / tau_ns) + slow


def test_record_at_2ms_known_answer(coherent, tmp_path):
    # tests/cases/model_params.txt: aperture 2 ns, gain -1.5 %, offset 3 mV, 2 V/us, tau 20 ns,
    # 15 ns of dead time, 0.1 mV of slow term per ns of slew with 25 ns, 10% of the held value
    # left in track. Full-scale holds are still slewing 227.5 ns after the sampling instant.
    held = tmp_path / "held.txt"
    result = subprocess.run(
        ["vvp", "-n", str(coherent), f"+model_params={CASES / 'model_params.txt'}", "+model_noise_off",
         f"+held_file={held}", "+period_ns=500", "+read_ns=229.5", "+samples=64", "+cycles=31",
         "+warmup=12"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    frequency_ghz = 31 / (64 * 500.0)
    got = [float(line) for line in held.read_text().split()]
    assert len(got) == 64
    expected = []
    start = 0.0
    for k in range(12 + 64):
        instant = 250.5 + k * 500.0 + 2.0
        target = (1 - 0.015) * 0.55 * math.sin(2 * math.pi * frequency_ghz * instant) + 3e-3
        if k >= 12:
            expected.append(trajectory(start, target, 229.5 - 2.0))
        start = 0.1 * trajectory(start, target, 250.0 - 2.0)
    assert max(abs(a - b) for a, b in zip(got, expected)) < 50e-6
    assert max(abs(value) for value in got) < 0.46


def test_record_that_is_not_coherent_fails(coherent, tmp_path):
    result = subprocess.run(
        ["vvp", "-n", str(coherent), f"+model_params={CASES / 'model_params.txt'}", "+model_noise_off",
         f"+held_file={tmp_path / 'held.txt'}", "+period_ns=1000", "+read_ns=479.5", "+samples=1024",
         "+cycles=496", "+warmup=6"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "not a coherent record" in result.stdout + result.stderr


# MODEL BENCH OPTIONS

def bench_option(name, value, default, allowed):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is needed for the model record tests")
    environment = {key: text for key, text in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    if value is not None:
        environment[f"SIGNOFF_{name.upper()}"] = value
    return subprocess.run(["tclsh"], input=f"source {{{BENCH}}}\nputs [option {name} {default} {{{allowed}}}]\n",
                          capture_output=True, text=True, timeout=60, env=environment)


@pytest.mark.parametrize("value, expected", [(None, "1"), ("", "1"), ("2.0", "2"), ("2", "2")])
def test_rate_option(value, expected):
    result = bench_option("rate", value, 1, "1 2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == expected


@pytest.mark.parametrize("value", ["3", "1.5", "fast"])
def test_unknown_rate_fails(value):
    result = bench_option("rate", value, 1, "1 2")
    assert result.returncode != 0
    assert f"rate={value} is not one of 1, 2" in result.stderr


# RUNNER

def runner(*arguments):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is needed for the model record tests")
    return subprocess.run(["tclsh", str(RUNNER), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture
def parameters(tmp_path):
    folder = tmp_path / "parameters"
    folder.mkdir()
    for corner in CORNERS:
        shutil.copy(CASES / "model_params.txt", folder / f"{corner}.txt")
    return folder


def test_missing_parameter_folder_fails(tmp_path):
    result = runner("spectrum", tmp_path / "absent", tmp_path / "out")
    assert result.returncode != 0
    assert "no parameter folder" in result.stderr


def test_missing_corner_fails(parameters, tmp_path):
    (parameters / "fast_cold.txt").unlink()
    result = runner("spectrum", parameters, tmp_path / "out")
    assert result.returncode != 0
    assert "fast_cold.txt" in result.stderr
    assert not (tmp_path / "out").exists()


def test_missing_parameter_fails(parameters, tmp_path):
    shutil.copy(CASES / "model_params_missing.txt", parameters / "slow_hot.txt")
    result = runner("spectrum", parameters, tmp_path / "out")
    assert result.returncode != 0
    assert "no step_minus_mv_3 (20 of 21 parameters)" in result.stderr


def test_garbled_parameter_fails(parameters, tmp_path):
    shutil.copy(CASES / "model_params_garbled.txt", parameters / "slow_cold.txt")
    result = runner("spectrum", parameters, tmp_path / "out")
    assert result.returncode != 0
    assert "'twenty' is not a number" in result.stderr


def test_repeated_parameter_fails(parameters, tmp_path):
    path = parameters / "typical.txt"
    path.write_text(path.read_text() + "tau_ns 25.0\n")
    result = runner("spectrum", parameters, tmp_path / "out")
    assert result.returncode != 0
    assert "tau_ns given twice" in result.stderr


def test_unknown_parameter_fails(parameters, tmp_path):
    path = parameters / "typical.txt"
    path.write_text(path.read_text().replace("noise_uv", "noise_mv"))
    result = runner("spectrum", parameters, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown parameter noise_mv" in result.stderr


def model_run(folder, corners=CORNERS, source=CASES / "model_params.txt"):
    for corner in corners:
        run = folder / "spec" / "model" / f"{corner}_record_0.0"
        run.mkdir(parents=True)
        shutil.copy(source, run / "model_params.txt")
    return folder


def test_collect_copies_every_corner(tmp_path):
    run = model_run(tmp_path / "run")
    result = runner("collect", run, tmp_path / "parameters")
    assert result.returncode == 0, result.stderr
    for corner in CORNERS:
        copied = tmp_path / "parameters" / f"{corner}.txt"
        assert copied.read_text() == (CASES / "model_params.txt").read_text()


def test_collect_without_a_run_fails(tmp_path):
    result = runner("collect", tmp_path / "absent", tmp_path / "parameters")
    assert result.returncode != 0
    assert "no run folder" in result.stderr


def test_collect_without_a_corner_fails(tmp_path):
    run = model_run(tmp_path / "run", CORNERS[:3])
    result = runner("collect", run, tmp_path / "parameters")
    assert result.returncode != 0
    assert "0 parameter files for fast_cold" in result.stderr
    assert not (tmp_path / "parameters").exists()


def test_collect_with_a_corner_twice_fails(tmp_path):
    run = model_run(tmp_path / "run")
    model_run(tmp_path / "run", ["slow_hot_rate_2.0"])
    result = runner("collect", run, tmp_path / "parameters")
    assert result.returncode != 0
    assert "2 parameter files for slow_hot" in result.stderr


def test_collect_of_a_short_file_fails(tmp_path):
    run = model_run(tmp_path / "run", source=CASES / "model_params_missing.txt")
    result = runner("collect", run, tmp_path / "parameters")
    assert result.returncode != 0
    assert "20 of 21 parameters" in result.stderr


def test_unknown_command_fails():
    result = runner("spectra")
    assert result.returncode != 0
    assert "usage" in result.stderr
