"""python3 -m measure.coverage START:PHASE:OFFSET:COUNT ...: PRBS7 positions and slicers that lane runs compared."""

import sys

from measure.bits import slicer_coverage


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        runs = []
        for item in argv:
            fields = item.split(":")
            if len(fields) != 4:
                raise ValueError(f"{item!r} is not START:PHASE:OFFSET:COUNT")
            runs.append(tuple(int(field) for field in fields))
        if not runs:
            raise ValueError("no run given")
        pairs = slicer_coverage(runs)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"pairs_covered = {pairs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
