#!/usr/bin/env python3
"""Least margin above saturation of the current-path devices of stage 1, the copier and the bank, codes 0 and 15."""

import os
import re
import subprocess
import sys
from pathlib import Path

# Gate nets that mark a current-path device in each cell. The copier runs tracking
# here, because an operating point can't hold its memory gate, and in tracking its
# output cascode (gate outbias) sits between the floor source and an open switch,
# in triode by design, so it is left out; its hold margin needs a transient.
BIAS_GATES = {
    "stage_p": {"in", "nb", "nc", "pb", "pc"},
    "copier": {"g", "casbias", "pb", "pc", "replica", "casfoot", "outfoot"},
    "refbank": {"iref", "nb", "nc", "pb", "pc"},
}
# instances in the deck below, by cell
INSTANCES = {"stage_p": ["xstage1"], "copier": ["xcopier"], "refbank": ["xbank"]}
# the release and far-decision timers run their sources into triode by design
TIMER = (0.3, 8.0)
# lower halves of the bank's stacked reference strings, in triode by design
STACKED = {"rmid", "gbmid"}
# the bank's loop resistor, in triode with no DC current
RESISTORS = {"xzr"}
# stage 1 input at the code 0 and code 15 centres, drawn current
POINTS = {"code 0": -468.75e-9, "code 15": 468.75e-9}

DECK = """* headroom: stage 1 released and decided, copier tracking, at one input
.include {header}
.include {netlist}
.option method=gear reltol=1e-4 noopiter rshunt=1e12
vsupply vdd 0 {{vdd}}
ireference vdd iref 1u
rreference vdd iref 1g
xbank vdd 0 iref half nb nc pb pc refbank
vfront front 0 {{vdd}}
isignal front iin {signal}
rfront iin 0 100meg
vhold hold 0 0
xcopier vdd 0 iin held hold half nb nc pb pc copier
vheld held 0 {{vdd-0.5}}
idrawn in1 0 dc {drawn}
xstage1 vdd 0 in1 in2 dump1 p1 n1 slow1 vdd done1 nb nc pb pc stage_p
xstage2 vdd 0 in2 dump2 dump2 p2 n2 slow2 0 done2 nb nc pb pc stage_p
* Stage 1's decision and completion held as the input decides them, so the
* residue goes on to stage 2; the latch alone can settle either way at an
* operating point.
vp p1 0 {p}
vpbar xstage1.pbar 0 {pbar}
vn n1 0 {n}
vnbar xstage1.nbar 0 {nbar}
vc xstage1.c 0 {{vdd}}
vcbar xstage1.cbar 0 0
.control
op
{prints}
.endc
.end
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def size(text):
    return float(re.match(NUMBER, text).group(0)) * (1e-3 if text.endswith("n") else 1)


def devices(netlist):
    """(cell, device, model, gate, w_um, l_um) of every MOS in the cells we judge."""
    found, cell = [], None
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower() == ".ends":
            cell = None
        elif cell in BIAS_GATES and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            parameters = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            w = size(parameters["w"].rstrip("u")) if parameters["w"].endswith("u") else float(parameters["w"]) * 1e6
            l = size(parameters["l"].rstrip("u")) if parameters["l"].endswith("u") else float(parameters["l"]) * 1e6
            found.append((cell, words[0].lower(), words[5], words[2], w, l, words[1]))
    return [d[:6] for d in found
            if d[3] in BIAS_GATES[d[0]] and (round(d[4], 3), round(d[5], 3)) != TIMER and d[6] not in STACKED
            and not (d[0] == "refbank" and d[1] in RESISTORS)]


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    chosen = devices(Path(netlist).read_text())
    if not chosen:
        raise RuntimeError("no current-path devices found in the netlist")
    names = [f"@n.{instance}.{device}.n{model}" for cell, device, model, *_ in chosen for instance in INSTANCES[cell]]
    prints = "\n".join(f"print {name}[vds] {name}[vdss]" for name in names)
    worst = (1.0, "", "")
    for label, drawn in POINTS.items():
        signal = 500e-9 + drawn
        deck = folder / f"headroom_{label.replace(' ', '_')}.sp"
        p, n = ("{vdd}", "0") if drawn > 0 else ("0", "{vdd}")
        deck.write_text(DECK.format(header=header, netlist=netlist, signal=signal, drawn=drawn, prints=prints,
                                    p=p, pbar=n, n=n, nbar=p))
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
        log = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(log)
        if done.returncode != 0 or re.search(r"(?m)^\s*Error|no convergence|singular", log):
            raise RuntimeError(f"ngspice failed at {label}; see {deck.with_suffix('.log')}")
        values = dict(re.findall(rf"(?m)^\s*(@\S+)\s*=\s*({NUMBER})\s*$", log))
        for name in names:
            try:
                vds, vdss = abs(float(values[name + "[vds]"])), abs(float(values[name + "[vdss]"]))
            except KeyError:
                raise RuntimeError(f"no operating point of {name} at {label}") from None
            margin = vds - vdss
            if margin < worst[0]:
                worst = (margin, name, label)
    margin, name, label = worst
    print(f"least margin {margin * 1e3:.1f} mV, {name} at {label}")
    print(f"least_margin_mv = {margin * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
