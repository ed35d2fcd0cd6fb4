#!/usr/bin/env python3
"""Unit current, step error and linearity of pb_dac from the dac bench's log."""

import argparse
import re
import sys

import numpy as np

WORDS = 32

# The deck echoes one line a word: "dac_word WORD SINK_UA"
LINE = re.compile(r"^dac_word\s+(\S+)\s+(\S+)\s*$")


class DacMeasurementError(ValueError):
    pass


def read_log(path):
    """Sink current in uA at each word 0 to 31."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if not match:
                continue
            try:
                word, current = int(match.group(1)), float(match.group(2))
            except ValueError as error:
                raise DacMeasurementError(f"{path}: cannot read '{line.strip()}'") from error
            if word in found:
                raise DacMeasurementError(f"{path}: word {word} appears twice")
            found[word] = current
    if sorted(found) != list(range(WORDS)):
        missing = sorted(set(range(WORDS)) - set(found))
        raise DacMeasurementError(f"{path}: expected words 0 to {WORDS - 1}, missing {missing}, extra {sorted(set(found) - set(range(WORDS)))}")
    currents = np.array([found[word] for word in range(WORDS)])
    if not np.all(np.isfinite(currents)):
        raise DacMeasurementError(f"{path}: a current is not a finite number")
    return currents


def measure(currents):
    unit = (currents[-1] - currents[0]) / (WORDS - 1)
    if unit <= 0:
        raise DacMeasurementError(f"the DAC current falls from word 0 to word {WORDS - 1}")
    steps = np.diff(currents) / unit - 1
    line = currents[0] + unit * np.arange(WORDS)
    return {
        "unit_ua": unit,
        "zero_ua": currents[0],
        "step_error_lsb": float(np.max(np.abs(steps))),
        "linearity_error_lsb": float(np.max(np.abs(currents - line)) / unit),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the dac bench")
    args = parser.parse_args(argv)
    try:
        figures = measure(read_log(args.log))
    except (OSError, DacMeasurementError) as error:
        print(f"dacmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
