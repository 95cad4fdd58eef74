#!/usr/bin/env python3
"""Phase margin of the reference bank's follower loop on nb, with the whole held converter as its load."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# The loop is broken at the follower's gate: a 1 GH choke closes it for the
# operating point, and 1 F injects the test signal above a few Hz.
BREAK = """Lbreak loop_gate iref 1e9
Cinject loop_gate loop_inject 1
Vinject loop_inject 0 dc 0 ac 1
"""

DECK = """* refbank_loop: loop gain of the nb follower, broken at its gate
.include {header}
.include {netlist}
.include {root}/spice/pixel_adc.spice
.include {root}/benches/harness.spice
.option method=gear reltol=1e-4 rshunt=1e12
.param current=0.5u hold_at=1u strobe_at=2u
vsupply vdd 0 {{vdd}}
ireference vdd iref 1u
.include {root}/benches/held_converter.spice
.control
op
ac dec 40 1k 1g
let returned = v(iref)/v(xdut.xbank.loop_gate)
wrdata {data} returned
.endc
.end
"""


def broken(netlist):
    """The netlist with the follower's gate moved onto the injection node."""
    bank = re.search(r"(?ms)^\.subckt refbank .*?^\.ends", netlist)
    if not bank:
        raise ValueError("no refbank subcircuit in the netlist")
    text, count = re.subn(r"(?m)^(Xf \S+ )iref( nb )", r"\1loop_gate\2", bank.group(0))
    if count != 1:
        raise ValueError(f"found {count} follower lines 'Xf pb iref nb' in refbank, expected 1")
    text = text.replace("\nXf ", "\n" + BREAK + "Xf ", 1)
    return netlist[:bank.start()] + text + netlist[bank.end():]


def margin(frequency, returned):
    """Crossover frequency and phase margin of the loop gain T = -returned."""
    gain = -np.asarray(returned)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no loop")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ValueError("loop gain never falls below 1")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    phase = np.unwrap(np.angle(gain[: k + 1]))
    at_crossover = np.degrees(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    return crossover, 180.0 + at_crossover


def read(path):
    """Frequency and complex returned signal from ngspice's wrdata (frequency, real, imaginary)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 3 or not np.isfinite(data).all():
        raise ValueError(f"{path}: no usable AC data")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "refbank_loop")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "cells_broken.spice"
    cells.write_text(broken(Path(netlist).read_text()))
    data = folder / "returned.txt"
    data.unlink(missing_ok=True)
    deck = folder / "refbank_loop.sp"
    deck.write_text(DECK.format(header=header, netlist=cells, root=ROOT, data=data))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)|no convergence|singular", log):
        raise RuntimeError(f"ngspice failed; see {deck.with_suffix('.log')}")
    crossover, phase_margin = margin(*read(data))
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {phase_margin:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError, ValueError) as error:
        print(f"refbank_loop: {error}", file=sys.stderr)
        sys.exit(1)
