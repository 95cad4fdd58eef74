#!/usr/bin/env python3
"""Run a converter deck's points in a few ngspice processes side by side, and join their figures.

The deck holds `.param only=-1` and `.param every=1000`, and when only is set it runs
only the points K of its loop with K mod every = only. Process P of N gets only=P and
every=N, so each runs every Nth point, each point from its own operating point; with
--group 1 each process runs one point.
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import decode  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RULES = {"sum": sum, "min": min, "max": max}
ONLY = ".param only=-1"
EVERY = ".param every=1000"


def deck_text(deck, header, netlist):
    """The deck with absolute paths; under sign-off its header and netlist replace the deck's own models and cells."""
    text = deck.read_text()
    if header:
        # the header's own parameters (vdd, a row's 'at') win over the deck's defaults
        for name in re.findall(r"(?m)^\.param (\w+)=\S+\s*$", Path(header).read_text()):
            text = re.sub(rf"(?m)^\.param {name}=\S+\s*\n", "", text)
        text = re.sub(r"(?m)^\.lib .*\n", "", text)
        text = re.sub(r"(?m)^\.include \.\./build/cells/.*\n", "", text)
        lines = text.split("\n")
        lines[1:1] = [f".include {header}", f".include {netlist}"]
        text = "\n".join(lines)
    for name in re.findall(r"(?m)^\.param (\w+)=\S+\s*$", text):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value is not None:
            text = re.sub(rf"(?m)^\.param {name}=\S+\s*$", f".param {name}={value}", text)
    text = text.replace("../", f"{ROOT}/")
    return re.sub(r"(?m)^\.include (\w+\.spice)$", rf".include {deck.parent}/\1", text)


def param_value(name, text, header):
    """A parameter's value as the run will see it: the environment, then the header, then the deck."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is not None:
        return value
    for source in ([Path(header).read_text()] if header else []) + [text]:
        found = re.findall(rf"(?m)^\.param {name}=(\S+)\s*$", source)
        if found:
            return found[-1]
    return None


def point_count(text, header, count, rules):
    """The loop's length, or the first NAME=VALUE:N rule that the run's parameters match."""
    for rule in rules:
        match = re.fullmatch(r"(\w+)=([^:]+):(\d+)", rule)
        if not match:
            raise ValueError(f"unparsed --count-when rule {rule}")
        value = param_value(match.group(1), text, header)
        if value is not None and float(value) == float(match.group(2)):
            return int(match.group(3))
    return count


def failures(log, may_fail):
    """ngspice errors in a log, less the failed measures that the deck expects."""
    found = []
    for line in log.splitlines():
        if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line):
            measure = re.match(r"\s*Error: measure\s+(\w+)\s", line)
            if measure and measure.group(1) in may_fail:
                continue
            found.append(line.strip())
    return found


def figures(log, names):
    """The last 'name = number' of each name that a log prints."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*({NUMBER})\s*$", log)
        if values:
            found[name] = float(values[-1])
    return found


def join(parts, rules):
    """Each figure joined over the runs that print it; a figure no run prints is left out."""
    if not parts:
        raise ValueError("no point ran")
    joined = {}
    for name, rule in rules.items():
        values = [part[name] for part in parts if name in part]
        if values:
            joined[name] = RULES[rule](values)
    return joined


def run(index, processes, text, folder, may_fail, rules):
    work = folder / f"points_{index}"
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(text.replace(ONLY, f".param only={index}", 1).replace(EVERY, f".param every={processes}", 1))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    errors = failures(log, may_fail)
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in process {index}: {errors[:2]}; see {work / 'run.log'}")
    levels = work / "levels.txt"
    return figures(log, rules), levels.read_text() if levels.exists() else ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--count", type=int, required=True, help="points in the deck's loop")
    parser.add_argument("--count-when", nargs="*", default=[], help="NAME=VALUE:N, a shorter loop for that parameter")
    parser.add_argument("--group", type=int, default=1, help="points in one ngspice process, which reads the deck once")
    parser.add_argument("--group-when", nargs="*", default=[], help="NAME=VALUE:N, another group for that parameter")
    parser.add_argument("--join", nargs="*", default=[], help="figure=sum|min|max")
    parser.add_argument("--may-fail", nargs="*", default=[], help="measures that may fail")
    parser.add_argument("--decode", action="store_true", help="decode the joined levels.txt")
    parser.add_argument("--workers", type=int, default=min(4, os.cpu_count() or 1))
    arguments = parser.parse_args()
    rules = dict(item.split("=", 1) for item in arguments.join)
    if any(rule not in RULES for rule in rules.values()):
        raise ValueError(f"unknown rule in {arguments.join}")
    header = os.environ.get("SIGNOFF_HEADER")
    text = deck_text(arguments.deck.resolve(), header, os.environ.get("SIGNOFF_NETLIST"))
    count = point_count(text, header, arguments.count, arguments.count_when)
    group = point_count(text, header, arguments.group, arguments.group_when)
    for line in (ONLY, EVERY):
        if line not in text:
            raise ValueError(f"{arguments.deck} has no '{line}' line")
    if group < 1:
        raise ValueError(f"a group of {group} points")
    processes = -(-count // group)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / arguments.deck.stem)).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        results = list(pool.map(lambda index: run(index, processes, text, folder, set(arguments.may_fail), rules),
                                range(processes)))
    for name, value in join([figure for figure, _ in results], rules).items():
        print(f"{name} = {value:g}")
    if arguments.decode:
        levels = "".join(text for _, text in results)
        # every point writes one line, so a point that a process left out is caught here
        written = len([line for line in levels.splitlines() if line.strip()])
        if written != count:
            raise RuntimeError(f"{written} conversions written of {count}")
        (folder / "levels.txt").write_text(levels)
        sys.argv = ["decode.py", str(folder / "levels.txt")]
        decode.main()


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"points: {error}", file=sys.stderr)
        sys.exit(1)
