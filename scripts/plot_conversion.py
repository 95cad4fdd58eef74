#!/usr/bin/env python3
"""Generates doc/conversion_ss_cold.png: one conversion's comparator outputs at ss_cold, extracted core.

The corner's header and the cell netlists (copier and stage_p extracted) are the
ones that signoff stages for a short bench, so the plot shows what sign-off simulates.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODE = 5
SIGNALS = ["hold"] + [f"xdut.xstage{k}.{node}" for k in range(1, 5) for node in ("y", "go")] + \
          [f"xdut.d{side}{k}" for k in range(1, 5) for side in "pn"]

DECK = """* conversion at the code {code} centre, for the datasheet
.include {header}
.include {netlist}
.include {root}/spice/pixel_adc.spice
.include {root}/benches/harness.spice
.option method=gear reltol=1e-4 noopiter rshunt=1e12
vsupply vdd 0 {{vdd}}
ireference vdd iref 1u
.param current={current} hold_at=100n strobe_at=900n
.include {root}/benches/held_converter.spice
.control
save {saves}
tran 0.5n 960n
wrdata {data} {saves}
.endc
.end
"""


def stage(folder):
    """Let signoff stage the ss_cold header and the extracted cells through its shortest bench."""
    out = folder / "staged"
    done = subprocess.run(["signoff", "sim", "signoff/pixel_adc.toml", "refbank_loop", "--corner", "ss_cold",
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    run = out / "spec" / "refbank_loop" / "ss_cold"
    if done.returncode != 0 or not (run / "cells.spice").exists():
        raise RuntimeError(f"signoff sim failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return run / "header.spice", run / "cells.spice"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "conversion_ss_cold.png")
    arguments = parser.parse_args()
    folder = ROOT / "build" / "plots" / "conversion"
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = stage(folder)
    data = folder / "conversion.txt"
    data.unlink(missing_ok=True)
    deck = folder / "conversion.sp"
    deck.write_text(DECK.format(code=CODE, header=header, netlist=netlist, root=ROOT,
                                current=(CODE + 0.5) * 62.5e-9, saves=" ".join(SIGNALS), data=data))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(header.parents[3] / "spice")))
    (folder / "conversion.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed; see {folder / 'conversion.log'}")
    values = np.loadtxt(data)
    time = values[:, 0] * 1e9
    wave = {name: values[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}

    figure, axes = plt.subplots(5, 1, figsize=(7, 7), sharex=True)
    axes[0].plot(time, wave["hold"], color="black")
    axes[0].set_ylabel("hold (V)")
    for k in range(1, 5):
        axis = axes[k]
        axis.plot(time, wave[f"xdut.xstage{k}.y"], label="comparator y")
        axis.plot(time, wave[f"xdut.xstage{k}.go"], label="release", linestyle=":")
        axis.plot(time, wave[f"xdut.dp{k}"], label="bit 1 (p)")
        axis.plot(time, wave[f"xdut.dn{k}"], label="bit 0 (n)")
        axis.set_ylabel(f"stage {k} (V)")
    axes[1].legend(loc="upper right", fontsize=7, ncol=4)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Code {CODE} centre at ss, 1.08 V, 0 C, copier and stage_p extracted")
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print(f"plot_conversion: {error}", file=sys.stderr)
        sys.exit(1)
