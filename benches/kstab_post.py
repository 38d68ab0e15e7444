#!/usr/bin/env python3
# Rollett stability from the kstab run

import os
import re
import sys
import warnings

import numpy

BAND_HZ = (1e9, 6e9)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class BenchError(Exception):
    pass


def check_text(path):
    """Reject what a lenient Touchstone reader might pass over."""
    rows = 0
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("!", 1)[0].strip()
            if not text or text.startswith("#") or text.startswith("["):
                continue
            fields = text.split()
            bad = [field for field in fields if not NUMBER.match(field)]
            if bad:
                raise BenchError(f"kstab.s2p line {number} holds '{bad[0]}', not a number")
            if len(fields) != 9:
                raise BenchError(f"kstab.s2p line {number} has {len(fields)} numbers, a 2-port row has 9")
            rows += 1
    if rows == 0:
        raise BenchError("kstab.s2p holds no data")


def read_network(path):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing")
    check_text(path)

    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        import skrf

        try:
            network = skrf.Network(path)
        except Exception as error:
            raise BenchError(f"scikit-rf cannot read kstab.s2p: {error}") from error
    if network.nports != 2:
        raise BenchError(f"kstab.s2p has {network.nports} ports, not 2")
    if not numpy.all(numpy.isfinite(network.s)):
        raise BenchError("kstab.s2p holds values that are not finite")
    return network


def stability(network):
    low, high = BAND_HZ
    frequency = network.f
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise BenchError(
            f"kstab.s2p covers {frequency.min() / 1e9:.4g} to {frequency.max() / 1e9:.4g} GHz, "
            f"the band is {low / 1e9:.4g} to {high / 1e9:.4g} GHz"
        )
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if numpy.count_nonzero(inside) < 2:
        raise BenchError("kstab.s2p has fewer than two points in the band")

    # Rollett K from scikit-rf, Delta from the same matrix
    k_factor = numpy.real(network.stability)[inside]
    s = network.s[inside]
    delta = numpy.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    band = frequency[inside]
    if not numpy.all(numpy.isfinite(k_factor)):
        raise BenchError("Rollett K is not finite in the band (S21 S12 is zero)")

    worst_k = int(numpy.argmin(k_factor))
    worst_delta = int(numpy.argmax(delta))
    return k_factor[worst_k], band[worst_k], delta[worst_delta], band[worst_delta], len(band)


def main(arguments):
    if len(arguments) > 1 or (not arguments and "SIGNOFF_DIR" not in os.environ):
        raise BenchError("usage: python3 kstab_post.py [DIR], DIR defaults to $SIGNOFF_DIR")
    directory = arguments[0] if arguments else os.environ["SIGNOFF_DIR"]
    if not os.path.isdir(directory):
        raise BenchError(f"run folder {directory} does not exist")
    network = read_network(os.path.join(directory, "kstab.s2p"))
    k_min, k_frequency, delta_max, delta_frequency, points = stability(network)

    print(f"kstab_post: {points} points from 1 to 6 GHz")
    print(f"kstab_post: least K at {k_frequency / 1e9:.4f} GHz, largest Delta at {delta_frequency / 1e9:.4f} GHz")
    print(f"k_min = {k_min:.6g}")
    print(f"delta_max = {delta_max:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"kstab_post: error: {error}", file=sys.stderr)
        sys.exit(1)
