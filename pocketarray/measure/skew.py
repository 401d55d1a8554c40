import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .. import sequence

LOG_FILE = "run.log"
DIRECTIONS = ("up", "down")
SAMPLES = 128  # the record of the dynamic bench
CYCLES = 17
FULL_SCALE = 255  # units; the differential amplitude of the tone
DELAY = re.compile(r"^\s*delay_ns_([a-z0-9]+)_(up|down)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class SkewError(Exception):
    pass


# CODES AND SWITCHING EVENTS

def codes(samples=SAMPLES, cycles=CYCLES):
    """The tone of the dynamic bench: round(127.5 + 127.5 sin(2 pi M n / N))."""
    return [round(127.5 + 127.5 * math.sin(2 * math.pi * cycles * n / samples)) for n in range(samples)]


def states(code):
    """On (1) or off (0) of every source net for one code, in the order of sequence.SOURCES."""
    if not 0 <= code < 256:
        raise SkewError(f"code {code} is out of range")
    unary = code >> 4
    return [int(k < unary) for k in range(len(sequence.UNARY))] + [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def events(record):
    """(sample, source index, +1 or -1) of every switching event of a periodic record; a channel that
    turns on moves its current from OUTN to OUTP."""
    found = []
    for n, code in enumerate(record):
        before, after = states(record[n - 1]), states(code)
        found += [(n, i, after[i] - before[i]) for i in range(len(after)) if after[i] != before[i]]
    return found


# SPECTRUM OF THE ERROR

def error_lines(delays, record, period, bins):
    """Amplitude of every line of the differential output's error, in units, from bin 0 to bins.

    A channel of n units that switches d late leaves the output at its old value for d, an error
    pulse of -2 n (new - old) over d. The lines are the Fourier series of those pulses over one
    record, so a delay that all channels share gives lines too; the caller takes the delays against
    a common reference."""
    record_time = len(record) * period
    k = np.arange(bins + 1)
    omega = 2 * np.pi * k / record_time
    lines = np.zeros(bins + 1, complex)
    weights = [sequence.WEIGHTS[net] for net in sequence.SOURCES]
    for n, index, sense in events(record):
        start, width = n * period, delays[index]
        area = -2 * weights[index] * sense
        if width == 0:
            continue
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(k == 0, width,
                                (np.exp(-1j * omega * (start + width)) - np.exp(-1j * omega * start))
                                / (-1j * np.where(k == 0, 1, omega)))
        lines += area * integral
    return np.abs(lines) * 2 / record_time


def skew_sfdr(delays, period, samples=SAMPLES, cycles=CYCLES):
    """Carrier over the largest error line from bin 1 to fs/2, the carrier's own bin left out, in dB,
    and that line's bin. The delays are taken against the mean of the unary channels."""
    values = np.asarray(delays, dtype=float)
    if values.shape != (len(sequence.SOURCES),) or not np.all(np.isfinite(values)):
        raise SkewError(f"need {len(sequence.SOURCES)} finite delays, not {delays!r}")
    if period <= 0:
        raise SkewError(f"a clock period of {period} s")
    if np.ptp(values) == 0:
        raise SkewError("all 19 delays are equal to the last digit, as a deck that probes one channel for "
                        "every name would give")
    relative = values - values[:len(sequence.UNARY)].mean()
    lines = error_lines(relative, codes(samples, cycles), period, samples // 2)
    lines[cycles] = 0
    lines[0] = 0
    worst = int(np.argmax(lines))
    return 20 * math.log10(FULL_SCALE / lines[worst]), worst


# BENCH LOG

def read_delays(path):
    """Delays in seconds of every channel and direction from the lines delay_ns_NET_DIR = VALUE."""
    path = Path(path)
    if not path.is_file():
        raise SkewError(f"the bench log is missing: {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = DELAY.match(line)
        if not match:
            continue
        key = (match.group(1).upper(), match.group(2).lower())
        try:
            value = float(match.group(3))
        except ValueError:
            raise SkewError(f"{path}: {line.strip()!r} holds no number") from None
        if not math.isfinite(value) or value <= 0:
            raise SkewError(f"{path}: {line.strip()!r} is no delay")
        if key in found:
            raise SkewError(f"{path}: delay of {key[0]} {key[1]} is given twice")
        found[key] = value * 1e-9
    missing = [f"{net} {direction}" for direction in DIRECTIONS for net in sequence.SOURCES
               if (net, direction) not in found]
    if missing:
        raise SkewError(f"{path}: no delay for {', '.join(missing)}")
    return {direction: [found[(net, direction)] for net in sequence.SOURCES] for direction in DIRECTIONS}


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(prog="python -m pocketarray.measure.skew")
    parser.add_argument("--folder", help="run folder holding the bench log, else $SIGNOFF_DIR")
    parser.add_argument("--fclk", help="clock frequency in Hz, else $SIGNOFF_FCLK")
    options = parser.parse_args(argv)
    try:
        folder = options.folder or environ.get("SIGNOFF_DIR")
        if not folder:
            raise SkewError("SIGNOFF_DIR is not set and no --folder was given")
        text = options.fclk if options.fclk is not None else environ.get("SIGNOFF_FCLK")
        if text is None:
            raise SkewError("SIGNOFF_FCLK is not set and no --fclk was given")
        fclk = float(str(text).lower().replace("meg", "e6"))
        delays = read_delays(Path(folder) / LOG_FILE)
        results = {direction: skew_sfdr(values, 1 / fclk) for direction, values in delays.items()}
    except (SkewError, ValueError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    for direction, (sfdr, line) in results.items():
        print(f"skew_sfdr_db_{direction} = {sfdr:.2f}")
        print(f"skew_bin_{direction} = {line}")
    print(f"skew_sfdr_db = {min(sfdr for sfdr, _ in results.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
