#!/usr/bin/env python3
"""Spurious-free dynamic range of a record of held samples."""

import argparse
import math
import sys

import numpy


class RecordError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    samples = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            value = float(words[-1])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {value} is not a finite sample")
        samples.append(value)
    return numpy.array(samples)


def sfdr_db(samples, cycles=None):
    """Fundamental over the largest other bin, DC aside. The record must be coherent: no window is applied."""
    count = len(samples)
    if count < 8:
        raise RecordError(f"{count} samples are too few for a spectrum")
    magnitude = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples)))
    magnitude[0] = 0.0

    # A real tone at fs/2 puts all of its amplitude in one bin, not half as every other bin.
    if count % 2 == 0:
        magnitude[-1] /= 2.0

    fundamental = int(numpy.argmax(magnitude))
    if cycles is not None and fundamental != cycles:
        raise RecordError(f"the largest bin is {fundamental}, not the {cycles} cycles of the input")
    if fundamental == 0 or magnitude[fundamental] == 0.0:
        raise RecordError("the record holds no signal")
    others = magnitude.copy()
    others[fundamental] = 0.0
    spur_bin = int(numpy.argmax(others))
    worst = float(others[spur_bin])
    if worst == 0.0:
        return math.inf, None
    return 20.0 * math.log10(magnitude[fundamental] / worst), spur_bin


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="held samples, one a line (the last column is taken)")
    parser.add_argument("--count", type=int, help="number of samples the record must hold")
    parser.add_argument("--cycles", type=int, help="input cycles in the record (the fundamental's bin)")
    parser.add_argument("--name", default="sfdr_db", help="name of the printed figure")
    options = parser.parse_args(arguments)
    try:
        samples = read_samples(options.record)
        if options.count is not None and len(samples) != options.count:
            raise RecordError(f"{options.record} holds {len(samples)} samples, not {options.count}")
        value, spur_bin = sfdr_db(samples, options.cycles)
    except RecordError as error:
        print(f"spectrum.py: {error}", file=sys.stderr)
        return 1
    print(f"# largest spur in bin {spur_bin} of {len(samples)} samples")
    print(f"{options.name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
