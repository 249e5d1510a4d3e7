#!/usr/bin/env python3
"""SFDR, SNDR and the largest spur of a coherent record of held samples."""

import argparse
import math
import sys

import numpy

from spectrum import RecordError, read_samples, sfdr_db


def sndr_db(samples, cycles):
    """Fundamental over every other bin but DC, in power. The record must be coherent."""
    count = len(samples)
    power = numpy.abs(numpy.fft.rfft(samples - numpy.mean(samples))) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2.0
    fundamental = float(power[cycles])
    power[cycles] = 0.0
    rest = float(numpy.sum(power))
    if fundamental == 0.0:
        raise RecordError("the record holds no signal")
    if rest == 0.0:
        return math.inf
    return 10.0 * math.log10(fundamental / rest)


def harmonic_of(spur_bin, cycles, count, highest=9):
    """The lowest harmonic order that folds into the spur's bin, or 0 for none up to the highest."""
    for order in range(2, highest + 1):
        folded = (order * cycles) % count
        if min(folded, count - folded) == spur_bin:
            return order
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="held samples, one a line (the last column is taken)")
    parser.add_argument("--count", type=int, required=True, help="number of samples the record must hold")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--rate", type=float, required=True, help="sample rate, Hz")
    options = parser.parse_args(arguments)
    try:
        if options.count < 8 or not 0 < options.cycles < options.count / 2:
            raise RecordError(f"{options.cycles} cycles in {options.count} samples")
        if math.gcd(options.count, options.cycles) != 1:
            raise RecordError(f"{options.cycles} cycles share a factor with {options.count} samples")
        samples = read_samples(options.record)
        if len(samples) != options.count:
            raise RecordError(f"{options.record} holds {len(samples)} samples, not {options.count}")
        sfdr, spur_bin = sfdr_db(samples, options.cycles)
        sndr = sndr_db(samples, options.cycles)
    except RecordError as error:
        print(f"record_spectrum.py: {error}", file=sys.stderr)
        return 1

    print(f"sfdr_db = {sfdr:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    if spur_bin is not None:
        print(f"spur_bin = {spur_bin}")
        print(f"spur_khz = {spur_bin * options.rate / options.count / 1e3:.3f}")
        print(f"spur_harmonic = {harmonic_of(spur_bin, options.cycles, options.count)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
