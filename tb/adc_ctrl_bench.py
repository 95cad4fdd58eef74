"""adc_ctrl against the pixel model: hits at random phases, hits while busy and resets."""

import math
import os
import random
from dataclasses import dataclass, replace

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, Timer

from model.pixel_adc_model import Converter, convert, ideal, transitions

SEED = 5
HITS = 200

LSB = 62.5e-9
FULL_SCALE = 1e-6

# times are integers in fs, the simulator's precision
PS = 1_000
NS = 1_000_000
PERIOD = 40 * NS
FIRST_EDGE = PERIOD // 2

# The first edge after hold loads the synchroniser's first flop and the next one its output,
# so the 20th edge after that is 21 periods after the first.
STROBE_AFTER = 21 * PERIOD
STROBE_EARLIEST = 800 * NS
STROBE_LATEST = 880 * NS
CLEAR_PERIODS = 3

OUTPUTS = ("hold", "strobe", "data", "data_valid", "busy")
RESET_PHASES = ("idle", "conversion", "strobe", "valid", "clearing")


def now():
    return round(get_sim_time("fs"))


def seconds(time):
    return time * 1e-15


def edge_after(time):
    return FIRST_EDGE + ((time - FIRST_EDGE) // PERIOD + 1) * PERIOD


def read(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


def word(bits):
    return sum(bit << index for index, bit in enumerate(bits))


def show(events):
    return "[" + ", ".join(f"{time / NS:.3f} ns: {value}" for time, value in events) + "]"


class Recorder:
    def __init__(self, dut):
        self.events = {name: [] for name in OUTPUTS}
        for name in OUTPUTS:
            cocotb.start_soon(self.watch(getattr(dut, name), name))

    async def watch(self, signal, name):
        while True:
            await signal.value_change
            self.events[name].append((now(), read(signal)))

    def between(self, name, start, stop, before):
        """Changes in [start, stop), one per time step, glitches of zero width dropped."""
        changes = []
        for time, value in self.events[name]:
            if not start <= time < stop:
                continue
            if changes and changes[-1][0] == time:
                changes.pop()
            last = changes[-1][1] if changes else before
            if value != last:
                changes.append((time, value))
        return changes


class Pixel:
    """The bit latches as the model's pixel leaves them: open while strobe is high."""

    def __init__(self, dut):
        self.dut = dut
        self.converter = ideal()
        self.current = 0.0
        self.held = None
        self.drive(((0,) * 4, (0,) * 4, (0,) * 3))
        cocotb.start_soon(self.run())

    def drive(self, state):
        p, n, slow = state
        self.dut.p.value = word(p)
        self.dut.n.value = word(n)
        self.dut.s.value = word(slow)

    def state(self, time):
        if self.held is None:
            return ((0,) * 4, (0,) * 4, (0,) * 3)
        held_at, converter, current = self.held
        conversion = convert(current, replace(converter, strobe=seconds(time - held_at)))
        return conversion.p, conversion.n, conversion.slow

    def next_change(self, start, stop):
        """First time in (start, stop] at which the pixel's state differs from the one at start."""
        first = self.state(start)
        if self.state(stop) == first:
            return None

        # decisions and slow flags only ever set, so equal ends mean no change in between
        low, high = start, stop
        while high - low > 1:
            middle = (low + high) // 2
            if self.state(middle) == first:
                low = middle
            else:
                high = middle
        return high

    async def run(self):
        while True:
            if read(self.dut.hold) == 1:
                if self.held is None:
                    self.held = (now(), self.converter, self.current)
            else:
                self.held = None

            triggers = [self.dut.hold.value_change, self.dut.strobe.value_change]
            if read(self.dut.strobe) == 1:
                self.drive(self.state(now()))
                change = self.next_change(now(), now() + 2 * PERIOD)
                triggers.append(Timer((change if change is not None else now() + 2 * PERIOD) - now(), "fs"))
            await First(*triggers)


@dataclass
class Hit:
    index: int
    converter: str
    current: float
    kind: str
    phase: str | None
    start: int
    time: int = 0
    reset: int | None = None

    @property
    def strobe_rise(self):
        return edge_after(self.time) + STROBE_AFTER

    @property
    def strobe_fall(self):
        return self.strobe_rise + PERIOD

    @property
    def valid_rise(self):
        return self.strobe_fall + PERIOD

    @property
    def busy_fall(self):
        return self.valid_rise + CLEAR_PERIODS * PERIOD

    def __str__(self):
        text = (f"hit {self.index} at {self.time / NS:.3f} ns, {self.current * 1e9:.9f} nA, "
                f"{self.converter} converter, {self.kind}")
        if self.phase:
            text += f", reset {self.phase} at {self.reset / NS:.3f} ns"
        return text


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.log = cocotb.log
        self.rng = random.Random(SEED)
        self.checks = 0
        self.failures = 0
        self.data = 0
        self.cases = {}
        self.converters = {"ideal": ideal(), "default": Converter()}
        self.transitions = {}
        for name, converter in self.converters.items():
            points = transitions(converter, tolerance=1e-18)
            self.transitions[name] = [float(point) for point in points if not math.isnan(point)]
        self.pixel = Pixel(dut)
        self.recorder = Recorder(dut)

    def check(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures += 1
            self.log.error("%.3f ns: %s", now() / NS, what)

    def probe_cleared(self, where):
        for name in OUTPUTS:
            value = read(getattr(self.dut, name))
            self.check(value == 0, f"{name} is {getattr(self.dut, name).value} with rst_n low ({where})")

    # stimulus

    def pick_current(self, name):
        roll = self.rng.random()
        if roll < 0.4:
            return self.rng.uniform(0.0, FULL_SCALE)
        if roll < 0.5:
            return self.rng.randrange(17) * LSB

        # 0.1 fA to 0.3 nA from a transition, the stage that makes it decides late, comes
        # out slow or is still undecided when the latches close.
        point = self.rng.choice(self.transitions[name])
        return point + self.rng.choice((-1, 1)) * 10 ** self.rng.uniform(-16, -9.5)

    def pick_width(self):
        kind = self.rng.randrange(3)
        if kind == 0:
            return self.rng.randrange(1 * NS, 40 * NS)
        if kind == 1:
            return self.rng.randrange(40 * NS, 700 * NS)
        return self.rng.randrange(1000 * NS, 1300 * NS)

    async def apply(self, actions):
        for time, name, value in sorted(actions, key=lambda action: action[0]):
            if time > now():
                await Timer(time - now(), "fs")
            if name == "probe":
                self.probe_cleared(value)
            else:
                getattr(self.dut, name).value = value

    async def hit(self, index):
        rng = self.rng
        converter = ("ideal", "default")[index % 2]
        kind = rng.choices(("plain", "busy_hit", "reset"), weights=(6, 2, 2))[0]
        hit = Hit(index, converter, self.pick_current(converter), kind,
                  rng.choice(RESET_PHASES) if kind == "reset" else None, now())
        self.pixel.converter, self.pixel.current = self.converters[converter], hit.current
        actions = []
        ready = edge_after(hit.start) + rng.randrange(4) * PERIOD

        # reset while idle, sometimes with a hit that rises while rst_n is low
        if hit.phase == "idle":
            hit.reset = ready + rng.randrange(PS, PERIOD - PS)
            released = hit.reset + rng.randrange(5 * NS, 200 * NS)
            actions += self.reset_actions(hit, released)
            quiet = released
            if rng.random() < 0.5:
                rise = rng.randrange(hit.reset + PS, released)
                fall = rise + rng.randrange(1 * NS, 400 * NS)
                actions += [(rise, "hit", 1), (fall, "hit", 0)]
                quiet = max(quiet, fall)
            ready = edge_after(quiet) + rng.randrange(3) * PERIOD

        hit.time = ready + rng.randrange(PS, PERIOD - PS)
        width = rng.randrange(1 * NS, 40 * NS) if kind == "busy_hit" else self.pick_width()
        actions += [(hit.time, "hit", 1), (hit.time + width, "hit", 0)]
        last = max(hit.busy_fall, hit.time + width)

        if kind == "busy_hit":
            rise = rng.randrange(hit.time + width + 1 * NS, hit.busy_fall - 1 * NS)
            fall = rise + rng.randrange(1 * NS, 40 * NS)
            actions += [(rise, "hit", 1), (fall, "hit", 0)]
            last = max(last, fall)

        # reset in flight, inside the window of its phase and off the clock edges
        if hit.phase not in (None, "idle"):
            low, high = {"conversion": (hit.time, hit.strobe_rise),
                         "strobe": (hit.strobe_rise, hit.valid_rise),
                         "valid": (hit.valid_rise, hit.valid_rise + PERIOD),
                         "clearing": (hit.valid_rise + PERIOD, hit.busy_fall)}[hit.phase]
            hit.reset = rng.randrange(low + PS, high - PS)
            released = hit.reset + rng.randrange(5 * NS, 200 * NS)
            actions += self.reset_actions(hit, released)
            last = max(last, released)
            if hit.time + width < hit.reset and rng.random() < 0.5:
                rise = rng.randrange(hit.reset + PS, released)
                fall = rise + rng.randrange(1 * NS, 400 * NS)
                actions += [(rise, "hit", 1), (fall, "hit", 0)]
                last = max(last, fall)

        await self.apply(actions)
        end = edge_after(last) + PERIOD
        await Timer(end - now(), "fs")

        # a design that never clears busy must not hold up the hits after it
        if read(self.dut.busy) != 0:
            for _ in range(200):
                await Timer(PERIOD, "fs")
                if read(self.dut.busy) == 0:
                    break
            end = now()

        self.judge(hit, end)

    def reset_actions(self, hit, released):
        return [(hit.reset, "rst_n", 0), (hit.reset + PS, "probe", hit.phase),
                (released - PS, "probe", hit.phase + ", before release"), (released, "rst_n", 1)]

    # checks

    def judge(self, hit, end):
        for case in (hit.kind, f"reset {hit.phase}" if hit.phase else None):
            if case:
                self.cases[case] = self.cases.get(case, 0) + 1

        data = self.data
        expected = {output: [] for output in OUTPUTS}
        if hit.phase == "idle" and data:
            expected["data"].append((hit.reset, 0))
            data = 0

        # The latches close when strobe falls, so the model is asked for the pixel's state then.
        holds = [time for time, value in self.recorder.between("hold", hit.time, end, 0) if value == 1]
        falls = [time for time, value in self.recorder.between("strobe", hit.time, end, 0) if value == 0]
        held = holds[0] if holds else hit.time
        closed = falls[0] if falls else hit.strobe_fall
        conversion = convert(hit.current, replace(self.converters[hit.converter], strobe=seconds(closed - held)))

        expected["hold"] += [(hit.time, 1), (hit.valid_rise, 0)]
        expected["busy"] += [(hit.time, 1), (hit.busy_fall, 0)]
        expected["strobe"] += [(hit.strobe_rise, 1), (hit.strobe_fall, 0)]
        expected["data_valid"] += [(hit.valid_rise, 1), (hit.valid_rise + PERIOD, 0)]
        if conversion.code != data:
            expected["data"].append((hit.valid_rise, conversion.code))

        # a reset in flight cuts the sequence short and clears every output
        if hit.phase not in (None, "idle"):
            for output, events in expected.items():
                kept = [event for event in events if event[0] < hit.reset]
                before = kept[-1][1] if kept else (self.data if output == "data" else 0)
                if before != 0:
                    kept.append((hit.reset, 0))
                expected[output] = kept
        else:
            self.tally(conversion, seconds(hit.strobe_rise - held))

        what = {
            "hold": "hold rises with the hit and falls with data_valid",
            "strobe": "strobe on the 20th edge after the synchroniser, one clock wide",
            "data": f"data is the model's code {conversion.code} for the latches closing "
                    f"{(closed - held) / NS:.3f} ns after hold",
            "data_valid": "data_valid pulses one clock after strobe falls",
            "busy": "busy rises with the hit and falls three clocks after hold",
        }
        for output in OUTPUTS:
            before = self.data if output == "data" else 0
            seen = self.recorder.between(output, hit.start, end, before)
            self.check(seen == expected[output],
                       f"{hit}: {what[output]}: expected {show(expected[output])}, seen {show(seen)}")

        rises = [time for time, value in self.recorder.between("strobe", hit.time, end, 0) if value == 1]
        if rises and (hit.phase in (None, "idle") or rises[0] < hit.reset):
            delay = rises[0] - hit.time
            self.check(STROBE_EARLIEST <= delay <= STROBE_LATEST,
                       f"{hit}: strobe {delay / NS:.3f} ns after the hit, outside 800 to 880 ns")

        # go on from what data holds, so one wrong code is counted once
        self.data = read(self.dut.data)

    def tally(self, conversion, opened):
        cases = []
        if None in conversion.decided:
            cases.append("undecided at the strobe")
        if any(conversion.slow):
            cases.append("slow flag")
        if any(time is not None and time >= opened for time in conversion.decided):
            cases.append("decided while strobe is high")
        for case in cases:
            self.cases[case] = self.cases.get(case, 0) + 1

    async def run(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.hit.value = 0
        Clock(dut.clk, PERIOD // NS, unit="ns").start(start_high=False)
        await Timer(50 * NS, "fs")
        self.probe_cleared("start")
        await Timer(30 * NS + 123 * PS, "fs")
        dut.rst_n.value = 1

        for index in range(HITS):
            await self.hit(index)


@cocotb.test()
async def logic_bench(dut):
    bench = Bench(dut)
    await bench.run()

    for case, count in sorted(bench.cases.items()):
        bench.log.info("%s: %d hits", case, count)
    bench.log.info("hits = %d, checks = %d", HITS, bench.checks)
    bench.log.info("failures = %d", bench.failures)
    with open(os.environ.get("LOGIC_RESULT", "logic_bench.result"), "w") as result:
        result.write(f"hits = {HITS}\nchecks = {bench.checks}\nfailures = {bench.failures}\n")
