#!/usr/bin/env python3
"""Run the hits bench as four pairs of hits side by side and join their figures."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import points  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "hits.sp"
LOGIC = ROOT / "build" / "adc_ctrl" / "adc_ctrl.vvp"
PAIRS = [(0, 1), (3, 7), (8, 12), (14, 15)]

# how each figure of a pair joins the others
JOIN = {"code_errors": sum, "valid_ns": max, "pixel_toggles": sum, "input_max_v": max}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# d_cosim and Icarus report some failures as warnings, or only on stderr, and the run goes on
# with the logic's outputs held; each of those voids the pair.
ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal)\b(?!: measure)|Timestep too small|simulation\(s\) aborted"
    r"|d_cosim failed|Cannot open shared library|Icarus shim failed|Unable to open input file"
    r"|mismatched XSPICE/co-simulator|time reversal|event is in the past|output in the past"
    r"|impossible delay|queue overflow",
    re.M)


def figures(log):
    """The last 'name = number' of each joined figure in an ngspice log."""
    found = {}
    for name in JOIN:
        values = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*({NUMBER})\s*$", log)
        if not values:
            raise ValueError(f"no figure {name}")
        found[name] = float(values[-1])
    return found


def join(parts):
    """One set of figures from the figures of every pair."""
    if not parts:
        raise ValueError("no pair ran")
    return {name: rule(part[name] for part in parts) for name, rule in JOIN.items()}


def deck_text(pair, header, netlist):
    """The bench for one pair, with the corner's header and netlist under sign-off."""
    text = points.deck_text(DECK, header, netlist)
    return text.replace(".param first=0 second=1", f".param first={pair[0]} second={pair[1]}", 1)


def run(pair, folder, header, netlist):
    deck = folder / f"hits_{pair[0]}_{pair[1]}.sp"
    deck.write_text(deck_text(pair, header, netlist))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"ngspice failed on the pair {pair}; see {deck.with_suffix('.log')}")
    for line in log.split("\n"):
        if re.match(r"hit \d+:", line):
            print(f"pair {pair[0]} {pair[1]}, {line}")
    return figures(log)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    arguments = parser.parse_args()
    if not LOGIC.is_file():
        raise OSError(f"no {LOGIC}; make logic builds it")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "hits")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        parts = list(pool.map(lambda pair: run(pair, folder, header, netlist), PAIRS))
    for name, value in join(parts).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"hits: {error}", file=sys.stderr)
        sys.exit(1)
