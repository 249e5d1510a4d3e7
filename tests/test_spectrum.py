import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "spectrum.py"
sys.path.insert(0, str(SCRIPT.parent))
import spectrum  # noqa: E402

COUNT, CYCLES = 64, 31


def record(spurs=(), amplitude=0.55, offset=0.0):
    """A coherent sine with spurs given as (bin, level in dB below the fundamental)."""
    index = numpy.arange(COUNT)
    signal = offset + amplitude * numpy.sin(2 * math.pi * CYCLES * index / COUNT + 0.3)
    for spur_bin, level in spurs:
        signal += amplitude * 10 ** (-level / 20) * numpy.cos(2 * math.pi * spur_bin * index / COUNT + 1.1)
    return signal


def run(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def write(path, values):
    path.write_text("".join(f"{value:.12e}\n" for value in values))
    return path


# KNOWN ANSWERS

def test_third_harmonic_at_70_db():
    # The third harmonic of bin 31 folds to bin 93 - 64 = 29.
    index = numpy.arange(COUNT)
    phase = 2 * math.pi * CYCLES * index / COUNT
    signal = 0.55 * numpy.sin(phase) + 0.55 * 10 ** (-70 / 20) * numpy.sin(3 * phase)
    value, spur_bin = spectrum.sfdr_db(signal, CYCLES)
    assert value == pytest.approx(70.0, abs=0.1)
    assert spur_bin == 29


def test_spur_at_nyquist_reads_true_level():
    # A tone at fs/2 is (-1)^n; the rfft gives it twice the height of any other bin's tone.
    index = numpy.arange(COUNT)
    signal = record() + 0.55 * 10 ** (-70 / 20) * (-1.0) ** index
    value, spur_bin = spectrum.sfdr_db(signal, CYCLES)
    assert spur_bin == COUNT // 2
    assert value == pytest.approx(70.0, abs=0.05)


def test_scale_and_offset_do_not_matter():
    small = spectrum.sfdr_db(record([(5, 66.0)], amplitude=0.01), CYCLES)[0]
    large = spectrum.sfdr_db(record([(5, 66.0)], amplitude=0.55, offset=0.3), CYCLES)[0]
    assert small == pytest.approx(66.0, abs=0.05)
    assert large == pytest.approx(66.0, abs=0.05)


def test_amplitude_ratio_not_power_ratio():
    # A spur at half the fundamental's amplitude is 6.02 dB down, not 3.01 dB.
    value = spectrum.sfdr_db(record([(7, 20 * math.log10(2))]), CYCLES)[0]
    assert value == pytest.approx(6.02, abs=0.01)


# THE WORST SPUR, IN BOTH ORDERS

def test_larger_spur_in_lower_bin():
    value, spur_bin = spectrum.sfdr_db(record([(5, 70.0), (29, 80.0)]), CYCLES)
    assert value == pytest.approx(70.0, abs=0.05) and spur_bin == 5


def test_larger_spur_in_higher_bin():
    value, spur_bin = spectrum.sfdr_db(record([(5, 80.0), (29, 70.0)]), CYCLES)
    assert value == pytest.approx(70.0, abs=0.05) and spur_bin == 29


# THE COMMAND

def test_command_prints_figure(tmp_path):
    done = run(write(tmp_path / "held.txt", record([(29, 70.0)])), "--count", "64", "--cycles", "31")
    assert done.returncode == 0, done.stderr
    line = [text for text in done.stdout.splitlines() if text.startswith("sfdr_db")][0]
    assert float(line.split("=")[1]) == pytest.approx(70.0, abs=0.1)


def test_two_column_record(tmp_path):
    path = tmp_path / "held.txt"
    path.write_text("".join(f"{k * 1e-6:.6e} {value:.12e}\n" for k, value in enumerate(record([(29, 70.0)]))))
    done = run(path, "--cycles", "31")
    assert done.returncode == 0 and "sfdr_db = 70.0" in done.stdout


# BAD INPUT

def test_missing_record_fails(tmp_path):
    done = run(tmp_path / "absent.txt")
    assert done.returncode != 0 and "cannot read" in done.stderr


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "held.txt", record())
    path.write_text(path.read_text() + "0.1 oops\n")
    assert run(path).returncode != 0


def test_nan_sample_fails(tmp_path):
    values = record()
    values[10] = float("nan")
    assert run(write(tmp_path / "held.txt", values)).returncode != 0


def test_short_record_fails(tmp_path):
    done = run(write(tmp_path / "held.txt", record()[:40]), "--count", "64")
    assert done.returncode != 0 and "not 64" in done.stderr


def test_empty_record_fails(tmp_path):
    assert run(write(tmp_path / "held.txt", [])).returncode != 0


def test_wrong_fundamental_fails(tmp_path):
    assert run(write(tmp_path / "held.txt", record()), "--cycles", "5").returncode != 0


def test_flat_record_fails():
    with pytest.raises(spectrum.RecordError):
        spectrum.sfdr_db(numpy.full(COUNT, 0.2))
