#!/usr/bin/env python3
"""Generates doc/transfer_curve.png and doc/linearity_ss_cold.png from runs of the model bench.

The transfer curve compares the model's 15 transitions with the stage chain's 1/64 LSB DC
sweep at tt. The linearity plot redraws the 200 converters of the worse ss_cold sample
from that run's own block simulations, with the bench's seed.
"""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from model import pixel_adc_model as model  # noqa: E402

FOLDER = ROOT / "build" / "plots"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def simulate(corner, samples):
    out = FOLDER / f"model_{corner}"
    done = subprocess.run(["signoff", "sim", "-j", "1", "signoff/pixel_adc.toml", "model", "--corner", corner,
                           "--samples", str(samples), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"signoff sim model at {corner} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return out / "spec" / "model"


def transition_table(log):
    """Transistor and model transitions, nA, from the bench's table."""
    rows = re.findall(rf"(?m)^\s*(\d+)\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}\s*$", log)
    if len(rows) != model.CODES - 1:
        raise ValueError(f"found {len(rows)} transition rows, expected {model.CODES - 1}")
    table = np.array([[float(value) for value in row[1:]] for row in rows])
    return table[:, 0], table[:, 1]


def staircase(transitions):
    current = np.concatenate([[0.0], np.repeat(transitions, 2), [1000.0]])
    code = np.concatenate([np.repeat(np.arange(model.CODES), 2)])
    return current, code


def transfer(run):
    log = (run / "tt" / "command.log").read_text()
    swept, modelled = transition_table(log)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.5, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(*staircase(np.arange(1, model.CODES) * model.LSB * 1e9), color="0.7", label="ideal")
    upper.plot(*staircase(swept), label="transistors, 1/64 LSB DC sweep")
    upper.plot(*staircase(modelled), linestyle="--", label="model")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    upper.set_title("Transfer curve at tt, model against the stage chain on transistors")
    lower.plot(swept, (modelled - swept) / (model.LSB * 1e9), marker="o")
    lower.axhline(0, color="0.7")
    lower.set_ylabel("model - sweep (LSB)")
    lower.set_xlabel("input current (nA)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transfer_curve.png", dpi=80)


def logs_of(sample):
    logs = {}
    for name in ("stage", "decision", "copier", "noise"):
        path = sample / name / "run.log"
        if not path.exists():
            raise OSError(f"{path} is missing")
        logs[name] = path.read_text()
    return logs


def linearity(run):
    worst = None
    for sample in sorted(run.glob("ss_cold_sample_*")):
        figure = re.findall(rf"(?m)^dnl_p95_lsb = ({NUMBER})$", (sample / "command.log").read_text())
        if not figure:
            raise ValueError(f"{sample}: no dnl_p95_lsb")
        if worst is None or float(figure[0]) > worst[0]:
            worst = (float(figure[0]), sample)
    if worst is None:
        raise OSError(f"no ss_cold samples under {run}")
    _, _, _, chosen, spread = model_bench.characterised(logs_of(worst[1]), sampled=True)
    drawn = model.drawn_transitions(chosen, spread, model_bench.DRAWS, model_bench.SEED)
    widths = np.array([model.dnl(points) for points in drawn])
    errors = np.array([model.inl(points) for points in drawn])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    for axis, values, first, name, limit in ((left, widths, 1, "DNL", 0.5), (right, errors, 1, "INL", 0.75)):
        positions = np.arange(first, first + values.shape[1])
        axis.boxplot(values, positions=positions, whis=(2.5, 97.5), showfliers=False)
        for sign in (-1, 1):
            axis.axhline(sign * limit, color="red", linestyle=":", linewidth=1)
        axis.set_ylabel(f"{name} (LSB)")
    left.set_xlabel("code")
    right.set_xlabel("transition")
    figure.suptitle(f"{model_bench.DRAWS} drawn converters at ss_cold ({worst[1].name}), "
                    "boxes 25-75 %, whiskers 2.5-97.5 %", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "linearity_ss_cold.png", dpi=80)


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    transfer(simulate("tt", 0))
    linearity(simulate("ss_cold", 2))
    print("wrote doc/transfer_curve.png and doc/linearity_ss_cold.png")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError, model_bench.BenchError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        sys.exit(1)
