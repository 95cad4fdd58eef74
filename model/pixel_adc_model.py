"""Behavioural model of the pixel ADC: copier, four algorithmic stages and the column decode."""

from dataclasses import dataclass, field, replace

import numpy as np

LSB = 62.5e-9
IREF = 1e-6
BITS = 4
CODES = 2**BITS


@dataclass(frozen=True)
class Stage:
    gain: float = 2.0          # residue copy of the x2 mirror
    half: float = IREF / 2     # 2 Ib - Iref/2 sink against the 2 Ib copy
    full: float = IREF         # Iref sink steered to the residue on p
    offset: float = 0.0        # decision point referred to the stage input, A
    delay: float = 40e-9       # decision time at large overdrive, s
    charge: float = 0.5e-15    # decision time times overdrive, C
    noise: float = 0.0         # input-referred rms at the decision, A


@dataclass(frozen=True)
class Converter:
    stages: tuple = field(default_factory=lambda: (Stage(),) * BITS)
    half_in: float = IREF / 2      # steady half reference into stage 1
    held_error: float = 0.0        # copier: held less tracked current at zero input, A
    held_slope: float = 0.0        # copier: change of that error per ampere of input
    held_noise: float = 0.0        # copier: rms of the held current, sampled once, A
    leak: float = 100e6            # front end's shunt resistance, ohm
    input_volts: float = 0.0       # converter input node while tracking, V; 0 leaves the leak out
    input_slope: float = 0.0       # change of that voltage per ampere of input, V/A
    release_first: float = 90e-9   # hold to stage 1 release, s
    release_next: float = 90e-9    # completion to the next stage's release, s
    timer: float = 170e-9          # slow flag timer from each release, s
    strobe: float = 800e-9         # hold to strobe, s


@dataclass(frozen=True)
class Conversion:
    code: int
    p: tuple        # bit k decided 1, k = 1..4
    n: tuple        # bit k decided 0
    slow: tuple     # stages 1..3 undecided when their timer ended
    decided: tuple  # decision time after hold, s, or None when never decided by the strobe


def decode(p, n, slow):
    """The column decode: the first slow stage keeps its bit and later bits are its complement;
    with no slow stage, the first stage with neither p nor n reads 1 and later bits 0."""
    code = 0
    fill = None
    for k in range(BITS):
        bit = 1 if p[k] or not n[k] else 0
        if fill is not None:
            bit = fill
        elif not (p[k] or n[k]):
            fill = 0
        elif k < BITS - 1 and slow[k]:
            fill = 1 - bit
        code = 2 * code + bit
    return code


def decision_time(stage, overdrive):
    """Time from release to decision for an input this far past the decision point."""
    if overdrive == 0.0:
        return np.inf
    return stage.delay + stage.charge / abs(overdrive)


def convert(current, converter, rng=None):
    """One conversion of a held input current, as the pixel and the column decode make it."""
    held = current + converter.held_error + converter.held_slope * current
    if converter.input_volts:
        held -= (converter.input_volts + converter.input_slope * current) / converter.leak
    if rng is not None and converter.held_noise:
        held += rng.normal(0.0, converter.held_noise)
    delta = held - converter.half_in

    p, n, slow, decided = [0] * BITS, [0] * BITS, [0] * (BITS - 1), [None] * BITS
    release = converter.release_first
    for k, stage in enumerate(converter.stages):
        seen = delta + (rng.normal(0.0, stage.noise) if rng is not None and stage.noise else 0.0)
        above = seen > stage.offset
        took = decision_time(stage, seen - stage.offset)
        if k < BITS - 1 and took > converter.timer and release + converter.timer < converter.strobe:
            slow[k] = 1
        if release + took >= converter.strobe:
            break

        # stages 2 and 4 see the residue with the opposite sign
        bit = above if k % 2 == 0 else not above
        p[k], n[k] = int(bit), int(not bit)
        decided[k] = release + took
        residue = stage.gain * delta + stage.half - above * stage.full
        delta = -residue
        release = decided[k] + converter.release_next

    return Conversion(decode(p, n, slow), tuple(p), tuple(n), tuple(slow), tuple(decided))


def ideal():
    """A converter with exact ratios and instant decisions."""
    return Converter(stages=(Stage(delay=0.0, charge=0.0),) * BITS)


def code(current, converter):
    return convert(current, converter).code


def transitions(converter, tolerance=LSB / 4096):
    """The 15 input currents at which the code first reaches 1 to 15, by bisection."""
    points = np.empty(CODES - 1)
    for j in range(1, CODES):
        low, high = -2 * LSB, IREF + 2 * LSB
        if code(low, converter) >= j or code(high, converter) < j:
            points[j - 1] = np.nan
            continue
        while high - low > tolerance:
            middle = 0.5 * (low + high)
            if code(middle, converter) >= j:
                high = middle
            else:
                low = middle
        points[j - 1] = 0.5 * (low + high)
    return points


def dnl(points):
    """Width of codes 1 to 14 less one LSB, in LSB."""
    return np.diff(points) / LSB - 1.0


def inl(points):
    """Transition k against k LSB, untrimmed, in LSB."""
    return points / LSB - np.arange(1, CODES)


TERMS = ("gain", "half", "full", "offset")


def draw(converter, sigmas, rng):
    """One converter with each stage's terms drawn from their sigmas.

    sigmas: per stage, a dict of gain (relative), half and full (relative), offset (A),
    and optionally 'correlation', the correlation matrix of those four terms in that order;
    for the converter held_error and half_in (relative) under the key 'converter'.
    """
    stages = []
    for stage, sigma in zip(converter.stages, sigmas["stages"]):
        unit = rng.standard_normal(len(TERMS))
        if "correlation" in sigma:
            unit = np.linalg.cholesky(np.asarray(sigma["correlation"], dtype=float)) @ unit
        step = dict(zip(TERMS, unit * [sigma.get(term, 0.0) for term in TERMS]))
        stages.append(replace(
            stage,
            gain=stage.gain * (1 + step["gain"]),
            half=stage.half * (1 + step["half"]),
            full=stage.full * (1 + step["full"]),
            offset=stage.offset + step["offset"],
        ))
    top = sigmas.get("converter", {})
    return replace(
        converter,
        stages=tuple(stages),
        half_in=converter.half_in * (1 + rng.normal(0.0, top.get("half_in", 0.0))),
        held_error=converter.held_error + rng.normal(0.0, top.get("held_error", 0.0)),
    )


def drawn_transitions(converter, sigmas, draws=200, seed=1):
    """The 15 transitions of each of many drawn converters, one row a draw."""
    rng = np.random.default_rng(seed)
    return np.array([transitions(draw(converter, sigmas, rng)) for _ in range(draws)])


def linearity(converter, sigmas, draws=200, seed=1):
    """95th percentiles of the largest |DNL| and |INL| over many drawn converters.

    A missing code (a transition that never comes) counts as a DNL of -1 and an INL of 16."""
    worst_dnl, worst_inl = [], []
    for points in drawn_transitions(converter, sigmas, draws, seed):
        if np.isnan(points).any():
            worst_dnl.append(1.0)
            worst_inl.append(float(CODES))
            continue
        worst_dnl.append(np.max(np.abs(dnl(points))))
        worst_inl.append(np.max(np.abs(inl(points))))
    return np.percentile(worst_dnl, 95), np.percentile(worst_inl, 95)
