#!/usr/bin/env python3
"""Codes of a converter deck's conversions, from the latched levels it wrote to levels.txt."""

import os
import sys
from pathlib import Path

# levels POINT EXPECTED VDD p1 p2 p3 p4 n1 n2 n3 n4 s1 s2 s3
# missing POINT EXPECTED, for a conversion the deck could not run; it counts as an error
FIELDS = 15


def decode(p, n, slow):
    """Code from the p and n bits of stages 1 to 4 and the slow flags of stages 1 to 3.

    The first slow stage keeps its own decision (1 if it is still undecided) and every
    later bit is its complement. With no slow stage, the first undecided stage reads 1
    and every later stage 0.
    """
    code, fill = 0, None
    for stage in range(4):
        if fill is not None:
            bit = fill
        elif not (p[stage] or n[stage]):
            bit, fill = 1, 0
        else:
            bit = 1 if (p[stage] or not n[stage]) else 0
            if stage < 3 and slow[stage]:
                fill = 1 - bit
        code = 2 * code + bit
    return code


def parse(line):
    """(point, expected code, code) from one levels line; expected is None when negative.

    A missing line gives the code None.
    """
    words = line.split()
    if len(words) == 3 and words[0] == "missing":
        return float(words[1]), int(float(words[2])), None
    if len(words) != FIELDS or words[0] != "levels":
        raise ValueError(f"unreadable levels line: {line.strip()!r}")
    point, expected, supply, *levels = (float(word) for word in words[1:])
    high = [level > supply / 2 for level in levels]
    code = decode(high[0:4], high[4:8], high[8:11])
    return point, (int(expected) if expected >= 0 else None), code


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "levels.txt"
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} holds no conversions")
    errors = 0
    for line in lines:
        point, expected, code = parse(line)
        wanted = "" if expected is None else f", expected {expected}"
        reading = "nothing" if code is None else code
        print(f"point {point:g} reads {reading}{wanted}")
        errors += code is None or (expected is not None and code != expected)
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"decode: {error}", file=sys.stderr)
        sys.exit(1)
