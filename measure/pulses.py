"""python3 -m measure.pulses WAVES --vdd V [--start T] NAME=SENT ...: rising edges of clock vectors against those sent."""

import argparse
import sys

from measure.bits import crossings
from measure.waveform import read_wrdata


def pulse_counts(t, vectors, vdd, sent, start=0.0):
    """Rising edges of each vector from start on, and the sum of their differences from sent."""
    counted = {name: int(sum(crossings(t, vectors[name], vdd / 2, rising=True) >= start)) for name in sent}
    return counted, sum(abs(counted[name] - sent[name]) for name in sent)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wavefile")
    parser.add_argument("expected", nargs="+", help="NAME=SENT, a vector and the rising edges sent to it")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="count edges from this time on, s")
    args = parser.parse_args(argv)
    try:
        sent = {}
        for item in args.expected:
            name, _, count = item.partition("=")
            if not name or not count.isdigit():
                raise ValueError(f"{item!r} is not NAME=SENT")
            sent[name] = int(count)
        wave = read_wrdata(args.wavefile, list(sent))
        counted, wrong = pulse_counts(wave["time"], wave, args.vdd, sent, args.start)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, count in counted.items():
        print(f"{name.replace('.', '_')}_pulses = {count}")
    print(f"pulses_wrong = {wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
