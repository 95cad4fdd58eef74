#!/usr/bin/env python3
"""Model bench: block characterisation at the corner, then drawn converters or the chain's sweep."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import points  # noqa: E402
from model import pixel_adc_model as model  # noqa: E402

BENCHES = ROOT / "benches"
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", re.M)

DRAWS = 200
SEED = 1
WORKERS = 2
SPAN = 0.25e-6                # drawn current either side of zero in the stage deck
STEP = model.LSB / 64         # sweep step
POINTS = 1024                 # sweep points from zero
PATTERNS = 8                  # forced decisions of stages 1 to 3
COLUMNS = ["i(vx1)", "i(vx2)", "i(vx3)", "i(vx4)", "i(vhalf)", "v(in1)", "v(in2)", "v(in3)", "v(in4)"]


class BenchError(Exception):
    pass


# reading ngspice output

def value(text, where):
    """A finite float, or a BenchError that names where it came from."""
    try:
        number = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(number):
        raise BenchError(f"{where}: {text}")
    return number


def figures(log, names, simulation):
    """The last 'name = number' of each name, every one of them present and finite."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log)
        if not lines:
            raise BenchError(f"{simulation}: no figure {name}")
        found[name] = value(lines[-1], f"{simulation}: {name}")
    return found


def copies(log, simulation):
    """The stage deck's lines 'copy K' and eight numbers, as an array of one row a copy."""
    listed = int(figures(log, ["copies_listed"], simulation)["copies_listed"])
    rows = {}
    for line in log.splitlines():
        if not line.startswith("copy "):
            continue
        words = line.split()
        if len(words) != 10 or not words[1].isdigit():
            raise BenchError(f"{simulation}: garbled line '{line.strip()}'")
        rows[int(words[1])] = [value(word, f"{simulation}: copy {words[1]}") for word in words[2:]]
    if sorted(rows) != list(range(1, listed + 1)):
        raise BenchError(f"{simulation}: {len(rows)} copies listed of {listed}")
    return np.array([rows[k] for k in sorted(rows)])


def sweep_table(path, first, last, simulation):
    """One pattern's wrdata table: grid index, then the columns, every row finite."""
    if not path.exists():
        raise BenchError(f"{simulation}: no {path.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split()[1:] != COLUMNS:
        raise BenchError(f"{simulation}: {path.name} has no header with {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS) + 1:
            raise BenchError(f"{simulation}: {path.name} line {number} is garbled")
        rows.append([value(word, f"{simulation}: {path.name} line {number}") for word in words])
    table = np.array(rows)
    index = np.rint(table[:, 0] / STEP).astype(int)
    if list(index) != list(range(first, last + 1)):
        raise BenchError(f"{simulation}: {path.name} holds points {index[0]} to {index[-1]}, not {first} to {last}")
    return index, table[:, 1:]


# block terms

def stage_terms(rows):
    """Each copy's decision point, residue gain, half and full reference, and bank half reference."""
    below, zero, above, res_below, res_zero, res_above, res_steered, half_in = rows.T
    slope = (above - below) / (2 * SPAN)
    if np.any(slope <= 0):
        raise BenchError("stage deck: a comparator current does not rise with the input")
    return {
        "offset": -zero / slope,
        "gain": (res_above - res_below) / (2 * SPAN),
        "half": res_zero,
        "full": res_zero - res_steered,
        "half_in": half_in,
    }


def timing(found):
    """Release delay, slow-flag timer, and the decision law's delay and charge, fitted to 1/overdrive."""
    overdrive = np.array([found[f"overdrive_{run}_na"] for run in (1, 2, 3)]) * 1e-9
    decision = np.array([found[f"decision_{run}_ns"] for run in (1, 2, 3)]) * 1e-9
    charge, delay = np.polyfit(1 / overdrive, decision, 1)
    return {
        "release": np.mean([found[f"release_{run}_ns"] for run in (1, 2, 3)]) * 1e-9,
        "timer": np.mean([found[f"timer_{run}_ns"] for run in (1, 2, 3)]) * 1e-9,
        # a negative intercept would give negative times at the largest overdrives
        "delay": max(delay, 0.0),
        "charge": charge,
        "fit_ns": decision * 1e9 - (delay + charge / overdrive) * 1e9,
    }


def copier_terms(found):
    """Held error and tracking input voltage, each a straight line through codes 0 and 15."""
    signal = np.array([found[f"signal_code{code}"] for code in (0, 15)])
    error = np.array([found[f"held_code{code}"] - (found[f"track_code{code}"] - found[f"half_code{code}"])
                      for code in (0, 15)])
    volts = np.array([found[f"input_volts_code{code}"] for code in (0, 15)])
    held_slope = (error[1] - error[0]) / (signal[1] - signal[0])
    input_slope = (volts[1] - volts[0]) / (signal[1] - signal[0])
    return {
        "held_error": error[0] - held_slope * signal[0],
        "held_slope": held_slope,
        "input_volts": volts[0] - input_slope * signal[0],
        "input_slope": input_slope,
        "errors": error,
        "volts": volts,
    }


def converter(terms, times, copier, noise):
    """The model converter with every stage at the copies' mean."""
    stage = model.Stage(
        gain=float(np.mean(terms["gain"])),
        half=float(np.mean(terms["half"])),
        full=float(np.mean(terms["full"])),
        offset=float(np.mean(terms["offset"])),
        delay=float(times["delay"]),
        charge=float(times["charge"]),
        noise=noise["stage_noise_na"] * 1e-9,
    )
    return model.Converter(
        stages=(stage,) * model.BITS,
        half_in=float(np.mean(terms["half_in"])),
        held_error=float(copier["held_error"]),
        held_slope=float(copier["held_slope"]),
        held_noise=noise["held_noise_na"] * 1e-9,
        input_volts=float(copier["input_volts"]),
        input_slope=float(copier["input_slope"]),
        release_first=float(times["release"]),
        release_next=float(times["release"]),
        timer=float(times["timer"]),
    )


def sigmas(terms):
    """Sigmas of one stage's terms (every stage gets the same) with their correlation, and the bank's."""
    relative = {"gain": True, "half": True, "full": True, "offset": False}
    sigma = {}
    for term, scaled in relative.items():
        spread = float(np.std(terms[term], ddof=1))
        sigma[term] = spread / abs(float(np.mean(terms[term]))) if scaled else spread

    # The decision point, half and gain share the input sink and the mirror, so they
    # are drawn together with their measured correlation.
    if all(sigma[term] > 0 for term in model.TERMS):
        sigma["correlation"] = np.corrcoef([terms[term] for term in model.TERMS])
    half_in = float(np.std(terms["half_in"], ddof=1) / abs(np.mean(terms["half_in"])))
    return {"stages": [sigma] * model.BITS, "converter": {"half_in": half_in}}


# transistor sweep

def decisions_of(pattern):
    """The forced 'above' decisions of stages 1 to 3 for a pattern of the code's top three bits."""
    bits = [(pattern >> 2) & 1, (pattern >> 1) & 1, pattern & 1]
    return (bits[0], 1 - bits[1], bits[2])


def window(pattern):
    """Sweep points where a pattern can hold: its two codes and one LSB to spare each side."""
    return max(0, 128 * pattern - 64), min(POINTS - 1, 128 * pattern + 191)


def sweep_transitions(sweeps):
    """Transition currents of the swept chain, from each comparator's net current.

    sweeps maps a pattern to (indices, currents), currents holding the x currents of
    stages 1 to 4 in its first four columns. At each point the decisions are taken stage
    by stage from the patterns whose forced decisions agree so far, and the code is
    decoded from them as the model decodes. A transition is placed where the first
    stage that changes crosses zero, between the last point below it and the first at it.
    """
    reading = {}
    for pattern, (indices, currents) in sweeps.items():
        for row, index in enumerate(indices):
            reading[(pattern, index)] = currents[row, :4]

    codes, chosen = np.empty(POINTS, dtype=int), []
    for index in range(POINTS):
        above = []
        for stage in range(model.BITS):
            covering = [pattern for pattern in range(PATTERNS) if (pattern, index) in reading
                        and decisions_of(pattern)[:stage] == tuple(above)]
            if not covering:
                raise BenchError(f"sweep: no pattern holds at point {index} for stage {stage + 1}")
            current = np.mean([reading[(pattern, index)][stage] for pattern in covering])
            above.append(int(current > 0))
        bits = [above[k] if k % 2 == 0 else 1 - above[k] for k in range(model.BITS)]
        codes[index] = model.decode(bits, [1 - bit for bit in bits], [0] * (model.BITS - 1))
        chosen.append(tuple(above))

    points = np.empty(model.CODES - 1)
    for code in range(1, model.CODES):
        reached = np.nonzero(codes >= code)[0]
        if len(reached) == 0:
            raise BenchError(f"sweep: code {code} is never reached")
        index = reached[0]
        if index == 0:
            raise BenchError(f"sweep: code {code} already at zero input")
        low, high = chosen[index - 1], chosen[index]
        stage = next(k for k in range(model.BITS) if low[k] != high[k])
        pattern = next((pattern for pattern in range(PATTERNS) if decisions_of(pattern)[:stage] == low[:stage]
                        and (pattern, index - 1) in reading and (pattern, index) in reading), None)
        if pattern is None:
            raise BenchError(f"sweep: no pattern holds both sides of transition {code}")
        before, after = reading[(pattern, index - 1)][stage], reading[(pattern, index)][stage]
        fraction = before / (before - after) if before != after else 0.5
        points[code - 1] = (index - 1 + min(max(fraction, 0.0), 1.0)) * STEP
    return points, codes


def largest_difference(swept, modelled):
    """The largest |model - transistors| over the transitions, in LSB."""
    if len(swept) != len(modelled) or np.isnan(swept).any() or np.isnan(modelled).any():
        raise BenchError("transitions missing from the sweep or the model")
    return float(np.max(np.abs(np.asarray(modelled) - np.asarray(swept)))) / model.LSB


# running ngspice

def run_deck(name, text, folder):
    """One deck in its own folder; any ngspice error fails the bench, naming the deck."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    deck = work / "run.sp"
    deck.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=work)
    log = done.stdout + done.stderr
    (work / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {name}: {errors[:2]}; see {work / 'run.log'}")
    return log, time.monotonic() - start


def deck_text(path, header, netlist, **params):
    """A bench deck for this corner, with some of its .param defaults replaced."""
    text = points.deck_text(path, header, netlist)
    for name, setting in params.items():
        text, count = re.subn(rf"(?m)^\.param {name}=\S+\s*$", f".param {name}={setting}", text)
        if count != 1:
            raise BenchError(f"{path.name} has no '.param {name}=' line")
    return text


def decks(folder, header, netlist, sampled):
    """Every deck of the run, by name; the stage deck is stage_mismatch's without its ramp."""
    # without samples every copy is the same, so copy 1 stands alone
    texts = {"stage": deck_text(BENCHES / "stage_mismatch.sp", header, netlist, margins=0,
                                copies=32 if sampled else 1)}
    for name in ("decision", "copier", "noise"):
        texts[name] = deck_text(BENCHES / f"model_{name}.sp", header, netlist)
    if not sampled:
        for upper in (0, 1):
            texts[f"sweep{upper}"] = deck_text(BENCHES / "model_sweep.sp", header, netlist, upper=upper)
    return texts


# report

def parameter_lines(chosen, terms, spread, times, copier):
    stage = chosen.stages[0]
    lines = [
        "model parameters (mean over the stage copies)",
        f"  stage gain {stage.gain:.5f}, half {stage.half * 1e9:.2f} nA, full {stage.full * 1e9:.2f} nA, "
        f"decision point {stage.offset * 1e9:.3f} nA, half into stage 1 {chosen.half_in * 1e9:.2f} nA",
        f"  release {times['release'] * 1e9:.1f} ns, decision {stage.delay * 1e9:.1f} ns + "
        f"{stage.charge * 1e15:.3f} fC / overdrive (fit residuals {np.array2string(times['fit_ns'], precision=1)} ns), "
        f"slow-flag timer {times['timer'] * 1e9:.1f} ns",
        f"  copier held error {copier['errors'][0] / model.LSB:.4f} LSB at code 0 and {copier['errors'][1] / model.LSB:.4f} "
        f"at code 15, tracking input {copier['volts'][0]:.3f} to {copier['volts'][1]:.3f} V "
        f"({copier['volts'][0] / chosen.leak * 1e9:.2f} to {copier['volts'][1] / chosen.leak * 1e9:.2f} nA leak)",
        f"  noise: stage {stage.noise * 1e9:.2f} nA, held {chosen.held_noise * 1e9:.2f} nA rms",
    ]
    if spread is not None:
        sigma = spread["stages"][0]
        lines.append(f"  sigmas over {len(terms['gain'])} copies: decision point {sigma['offset'] * 1e9:.2f} nA, "
                     f"gain {sigma['gain'] * 100:.3f} %, half {sigma['half'] * 100:.3f} %, full {sigma['full'] * 100:.3f} %, "
                     f"half into stage 1 {spread['converter']['half_in'] * 100:.3f} %")
        if "correlation" in sigma:
            lines.append("  correlation of gain, half, full, decision point: "
                         + np.array2string(sigma["correlation"], precision=2).replace("\n", ""))
    return lines


def transition_lines(swept, modelled, full):
    lines = ["transition  transistors (nA)  model (nA)  difference (LSB)  model with copier and time (nA)"]
    for code in range(1, model.CODES):
        lines.append(f"{code:10d}  {swept[code - 1] * 1e9:16.3f}  {modelled[code - 1] * 1e9:10.3f}  "
                     f"{(modelled[code - 1] - swept[code - 1]) / model.LSB:16.4f}  {full[code - 1] * 1e9:31.3f}")
    return lines


def characterised(logs, sampled):
    """Stage terms, timing, copier terms, the converter and, under samples, the sigmas."""
    terms = stage_terms(copies(logs["stage"], "stage"))
    times = timing(figures(logs["decision"], [f"{kind}_{run}_{unit}" for run in (1, 2, 3)
                                              for kind, unit in (("overdrive", "na"), ("release", "ns"),
                                                                 ("decision", "ns"), ("timer", "ns"))], "decision"))
    copier = copier_terms(figures(logs["copier"], [f"{kind}_code{code}" for code in (0, 15)
                                                   for kind in ("signal", "track", "held", "half", "input_volts")], "copier"))
    noise = figures(logs["noise"], ["stage_noise_na", "held_noise_na"], "noise")
    chosen = converter(terms, times, copier, noise)
    return terms, times, copier, chosen, sigmas(terms) if sampled else None


def main():
    started = time.monotonic()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; the bench runs under signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Mismatch reaches the bench only through the header that signoff writes for a
    # sample, which also sets SIGNOFF_SEED; the two must agree.
    sampled = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    mismatch = bool(re.search(r"(?m)^\.lib\s.*_mismatch\s*$", Path(header).read_text()))
    if sampled != mismatch:
        raise BenchError(f"SIGNOFF_SEED says {'a' if sampled else 'no'} sample but the header has "
                         f"{'' if mismatch else 'no '}_mismatch sections")
    # the model-records make target asks for more draws
    draws = int(os.environ.get("MODEL_DRAWS", DRAWS))

    texts = decks(folder, header, netlist, sampled)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {name: pool.submit(run_deck, name, text, folder) for name, text in texts.items()}
        logs, seconds = {}, {}
        for name, job in jobs.items():
            logs[name], seconds[name] = job.result()

    terms, times, copier, chosen, spread = characterised(logs, sampled)

    for line in parameter_lines(chosen, terms, spread, times, copier):
        print(line)
    print("simulations: " + ", ".join(f"{name} {seconds[name]:.0f} s" for name in texts))

    if sampled:
        dnl, inl = model.linearity(chosen, spread, draws=draws, seed=SEED)
        print(f"{draws} draws, seed {SEED}")
        print(f"dnl_p95_lsb = {dnl:.4f}")
        print(f"inl_p95_lsb = {inl:.4f}")
    else:
        sweeps = {}
        for pattern in range(PATTERNS):
            first, last = window(pattern)
            simulation = f"sweep{pattern // 4}"
            sweeps[pattern] = sweep_table(folder / simulation / f"sweep_{pattern}.txt", first, last, simulation)
        swept, _ = sweep_transitions(sweeps)

        # The sweep feeds stage 1 as the copier would in hold and has no time in it, so
        # the model it is compared with leaves out the copier's terms and decides at once.
        # With time, an input a few nA from a decision point is still undecided at the
        # strobe and reads as 1, which the last column shows.
        chain = replace(chosen, held_error=0.0, held_slope=0.0, input_volts=0.0, input_slope=0.0,
                        stages=tuple(replace(stage, delay=0.0, charge=0.0) for stage in chosen.stages))
        modelled = model.transitions(chain)
        full = model.transitions(chosen)
        disagreement = largest_difference(swept, modelled)
        for line in transition_lines(swept, modelled, full):
            print(line)
        print(f"transistors: largest |DNL| {np.max(np.abs(model.dnl(swept))):.4f} LSB, "
              f"largest |INL| {np.max(np.abs(model.inl(swept))):.4f} LSB")
        print(f"model: largest |DNL| {np.max(np.abs(model.dnl(full))):.4f} LSB, "
              f"largest |INL| {np.max(np.abs(model.inl(full))):.4f} LSB, with the copier and time")
        print(f"transition_error_lsb = {disagreement:.4f}")
    print(f"model run took {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
