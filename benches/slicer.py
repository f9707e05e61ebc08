#!/usr/bin/env python3
"""Slicer bench"""

import argparse
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from measure import trim  # noqa: E402

BENCH = "slicer"
MV = 1e3

# Mismatch seeds, each a receiver's own draw over rx_afe and both slicers
SEEDS = tuple(range(101, 121))

# Receiver timing. Both clocks are low at the operating point. As in the lane, a slicer
# precharges for half a clock period (62.5 ps between mid-supply crossings) after a decision of
# its own. The first slicer samples at FIRST_SAMPLE, 70 ps after the pads have settled at their
# level; under cal the second samples a half period later, each as the other starts to
# precharge, as the logic's calibration runs them.
CLOCK_EDGE = 15e-12
HALF_PERIOD = 62.5e-12
PAD_STEP = 0.0
PAD_EDGE = 20e-12
FIRST_SAMPLE = PAD_STEP + PAD_EDGE + 70e-12
SECOND_SAMPLE = FIRST_SAMPLE + HALF_PERIOD
SAMPLES = {"first": FIRST_SAMPLE, "second": SECOND_SAMPLE}
EARLY_DECISION = CLOCK_EDGE / 2

# A run ends once the last slicer it reads has split its outputs by half the supply after its
# sampling edge. A StrongARM that far into regeneration keeps its decision until its clock falls,
# because its input has settled. The source that watches the split loads nothing.
HALT_SPLIT = 0.5

# Time steps: 1 ps for the residuals, 2 ps for the calibration search, whose code the residual
# then judges, and for the trips that set the span. On an earlier clocking of this bench at tt
# (two seeds), 0.5 ps gave the same codes and trips as 1 ps, while 2 ps moved trips by up to
# 0.5 mV and one calibration code by one step.
STEP = 1e-12
COARSE_STEP = 2e-12
OPTIONS = ".option method=gear klu gminfactor=1000"


# Each clock is low at the operating point and crosses mid-supply at the moments listed,
# rising first
@dataclass
class Timing:
    first_clock: tuple
    second_clock: tuple
    stop: float


# One slicer samples at the pads' level. Its partner's clock stays low: a partner that has just
# decided kicks the shared input back by a few millivolts as it precharges, which the lane sees
# as intersymbol interference and which would otherwise enter each trip point with the
# partner's own decision.
SINGLE = Timing((EARLY_DECISION, FIRST_SAMPLE - HALF_PERIOD, FIRST_SAMPLE), (), FIRST_SAMPLE + 55e-12)

# Calibration: the first slicer samples, then the second
CALIBRATION = Timing((EARLY_DECISION, FIRST_SAMPLE - HALF_PERIOD, FIRST_SAMPLE, SECOND_SAMPLE),
                     (FIRST_SAMPLE - HALF_PERIOD, FIRST_SAMPLE, SECOND_SAMPLE), SECOND_SAMPLE + 55e-12)


# Pads: 100 ohm bench source a side and the pad's 150 fF
PAD_SOURCE = 100
PAD_CAPACITANCE = 150e-15

# Searches at the pads (V). Every search brackets its trip on a fixed grid: whole millivolts for
# the nominal receiver, multiples of the resolution for the residuals, and for a seed's trips the
# nominal table shifted to the seed's trim. Where a bracket starts only sets the number of
# transients, because a bracket that misses moves along the grid. The residuals' centres lay at
# -1 mV on average at every corner.
NOMINAL_CENTRES = (-0.056, 0.0, 0.056)
NOMINAL_HALF_WIDTH = 8e-3
NOMINAL_SPAN = 0.128
NOMINAL_RESOLUTION = 1e-3
RESIDUAL_CENTRE = -1e-3
RESIDUAL_HALF_WIDTH = 2e-3
RESIDUAL_RESOLUTION = 0.5e-3
TRIP_HALF_WIDTH = 2e-3
TRIP_RESOLUTION = 2e-3
SEARCH_LIMIT = 0.256
SPAN_CODES = (0, 32, 63)
MID_CODE = 32


def fail(message):
    deck.fail(message, BENCH)


def receiver_draw(seed):
    """One receiver's draw: 7.07 mV on each device of each matched pair of rx_afe and both slicers,
    with the lane's parameter names."""
    names = [name for name in deck.subckt_parameters(ROOT / "circuits" / "lane_rx.sp", "lane_rx")
             if name.startswith(("mm_afe_", "mm_sa_", "mm_sb_"))]
    generator = np.random.default_rng(seed)
    return {("lane_rx", name): generator.normal(0.0, deck.DEVICE_SIGMA) for name in names}


def clock_source(name, moments, vdd):
    """A slicer clock, low at the operating point, crossing mid-supply at each moment, rising first."""
    points, level = [(0.0, 0.0)], 0.0
    for moment in moments:
        if moment - CLOCK_EDGE / 2 > points[-1][0]:
            points.append((moment - CLOCK_EDGE / 2, level))
        level = vdd - level
        points.append((moment + CLOCK_EDGE / 2, level))
    return f"V{name} {name}_source 0 PWL({' '.join(f'{deck.grid(moment)} {value:.4f}' for moment, value in points)})"


def receiver(name, draw, cal, codes, level, vdd):
    """rx_afe and both slicers with their SR latches, at one draw. codes maps each slot, 'first'
    and 'second', to (unit, code), unit being 'sa' or 'sb' of the draw. The pads step by level
    (V, differential) at PAD_STEP."""
    middle = vdd / 2
    parts = []
    for side, sign in (("p", 1), ("n", -1)):
        start = f"0 {middle:.5f} " + (f"{deck.grid(PAD_STEP)} {middle:.5f} " if PAD_STEP > 0 else "")
        parts += [f"V{side}_{name} {name}_s{side} 0 PWL({start}{deck.grid(PAD_STEP + PAD_EDGE)} "
                  f"{middle + sign * level / 2:.6f})",
                  f"R{side}_{name} {name}_s{side} {name}_pad{side} {PAD_SOURCE}",
                  f"C{side}_{name} {name}_pad{side} 0 {PAD_CAPACITANCE:.4e}"]
    parts += [deck.code(f"cal_{name}_", [f"{name}_cal"], int(cal), vdd),
              f"Xafe_{name} {name}_padp {name}_padn {name}_ap {name}_an {name}_cal vdd 0 rx_afe "
              + deck.block_parameters(draw, "lane_rx", "afe")]
    for slot in ("first", "second"):
        unit, code = codes[slot]
        nodes = [f"{name}_{slot}_t{bit}" for bit in range(6)]
        parts += [deck.code(f"t_{name}_{slot}_", nodes, code, vdd),
                  f"R{slot}_{name} {slot}_source {name}_{slot}_ck 200",
                  f"Xs_{name}_{slot} {name}_ap {name}_an {name}_{slot}_ck {' '.join(nodes)} "
                  f"{name}_{slot}_op {name}_{slot}_on vdd 0 slicer " + deck.block_parameters(draw, "lane_rx", unit),
                  f"Xl_{name}_{slot} {name}_{slot}_on {name}_{slot}_op {name}_{slot}_q {name}_{slot}_qb vdd 0 sr_latch"]
    return "\n".join(parts)


def decision(data, name, slot, vdd, moment=None, label=None):
    """One slicer's decision, read at moment (the end when None): 1 when outp leads. Close to
    its trip point a slicer is still regenerating when it is read, and the way its outputs have
    split is taken as its decision. Its SR latch is only its load here, because at ss the latch
    can still be following a late decision when the clock falls."""
    if moment is not None and moment > data["time"][-1]:
        fail(f"{label or name} {slot} is read at {moment * 1e12:.1f} ps, after its run ended")
    index = -1 if moment is None else int(np.searchsorted(data["time"], moment)) - 1
    high, low = data[f"v({name}_{slot}_op)"][index], data[f"v({name}_{slot}_on)"][index]
    if min(high, low) > 0.9 * vdd:
        fail(f"{label or name} {slot} has not started to evaluate at {data['time'][index] * 1e12:.1f} ps")

    # An input within microvolts of the trip point can leave the outputs still together; either
    # answer then keeps the trip point inside the bisection's last step
    return int(high > low)


class Rounds:
    """One round a step of the searches, one transient a receiver in it.

    Each receiver runs in a deck of its own, because receivers in one deck share its time steps
    and Newton iterations. At ss a receiver took 0.77 CPU-s in a deck of 120 and 0.41 alone.
    Its DC operating point starts from nodesets, taken from one operating point a run of the
    same draw, cal and slicer order with the trim bits moved to the trial's codes, so that Newton
    converges to the same point in a few iterations instead of about a hundred."""

    NAME = "rx"

    def __init__(self, run, prefix="round"):
        self.run, self.prefix, self.count, self.receivers = run, prefix, 0, 0
        self.points = {}

    def operating_point(self, draw, cal, codes):
        """Node voltages (V) of a receiver at its DC operating point, solved once a run for each
        draw, cal and pair of units, at the codes first asked for."""
        key = (tuple(sorted(draw.items())), bool(cal), codes["first"][0], codes["second"][0])
        if key not in self.points:
            index = len(self.points) + 1
            name = f"{self.prefix}_op{index:02d}"
            vdd = self.run.vdd
            text = "\n".join([f"* slicer bench, operating point {index}\n.include {self.run.header}\n"
                              f".include {self.run.netlist}",
                              OPTIONS,
                              "Vdd vdd 0 {vdd}",
                              clock_source("first", (), vdd),
                              clock_source("second", (), vdd),
                              receiver(self.NAME, draw, cal, codes, 0.0, vdd),
                              f".control\nop\nprint all > {name}.txt\n.endc\n.end\n"])
            self.points[key] = deck.operating_point(self.run, name, text, bench=BENCH)
        return self.points[key]

    def nodesets(self, draw, cal, codes):
        """Nodesets for a receiver from its operating point, with each slot's trim bits, both
        inverter outputs and the bit lines, at the rail that the slot's code puts them."""
        values = dict(self.operating_point(draw, cal, codes))
        vdd = self.run.vdd
        for slot, (_, code) in codes.items():
            for bit in range(6):
                level = vdd if (code >> bit) & 1 else 0.0
                values[f"{self.NAME}_{slot}_t{bit}_source"] = level
                values[f"{self.NAME}_{slot}_t{bit}"] = level
                values[f"xs_{self.NAME}_{slot}.tbar{bit}"] = vdd - level
                values[f"xs_{self.NAME}_{slot}.tbuf{bit}"] = level
        return "\n".join(f".nodeset v({node})={value:.10e}" for node, value in sorted(values.items()))

    def __call__(self, timing, receivers, reads, step):
        """receivers maps a name to (draw, cal, codes, level) and reads a name to the slots whose
        decisions are wanted; returns them by name, in the order of the slots."""
        self.count += 1
        self.receivers += len(receivers)
        vdd = self.run.vdd
        print(f"{BENCH}: {self.prefix} {self.count}, {len(receivers)} receivers", flush=True)

        # a slicer precharges again when its clock falls, so it is read just before
        def read_at(slot):
            clock = timing.first_clock if slot == "first" else timing.second_clock
            falls = [moment for moment in clock[1::2] if moment > SAMPLES[slot]]
            return falls[0] - CLOCK_EDGE / 2 if falls else None

        decided = {}
        for name, (draw, cal, codes, level) in receivers.items():
            last = max(reads[name], key=SAMPLES.get)
            text = "\n".join([f"* slicer bench, round {self.count}, {name}\n.include {self.run.header}\n"
                              f".include {self.run.netlist}",
                              OPTIONS,
                              "Vdd vdd 0 {vdd}",
                              clock_source("first", timing.first_clock, vdd),
                              clock_source("second", timing.second_clock, vdd),
                              receiver(self.NAME, draw, cal, codes, level, vdd),
                              f"Bdone {self.NAME}_done 0 V=abs(v({self.NAME}_{last}_op)-v({self.NAME}_{last}_on))"
                              f"*u(time-{SAMPLES[last] + CLOCK_EDGE / 2:.4e})",
                              self.nodesets(draw, cal, codes)])
            vectors = [f"v({self.NAME}_{slot}_{node})" for slot in reads[name] for node in ("op", "on")]
            data = deck.simulate(self.run, f"{self.prefix}_{self.count:02d}_{name}", text, timing.stop, vectors,
                                 step=step, bench=BENCH, from_dc=True, quiet=True,
                                 halt=f"v({self.NAME}_done) > {HALT_SPLIT * vdd:.4f}")
            decided[name] = tuple(decision(data, self.NAME, slot, vdd, read_at(slot), name) for slot in reads[name])
        return decided


def pair(first, second):
    """Drive two searches side by side from one receiver: yields (trial of first, trial of second)
    and is sent (decision of first, decision of second)."""
    trials = [next(first), next(second)]
    results = [None, None]
    while None in results:
        answers = yield tuple(trials)
        for index, search in enumerate((first, second)):
            if results[index] is not None:
                continue
            try:
                trials[index] = search.send(answers[index])
            except StopIteration as done:
                results[index] = done.value
    return tuple(results)


def run_searches(rounds, timing, searches, layout, step=STEP):
    """Run searches in lockstep, one round a step. layout(name, trial) gives a receiver's
    (draw, cal, codes, levels) and the slots that answer the search; an answer of two slots
    goes to the search as a pair."""
    def evaluate(trials):
        receivers, reads = {}, {}
        for name, trial in trials.items():
            receivers[name], reads[name] = layout(name, trial)
        answers = rounds(timing, receivers, reads, step)
        return {name: answer if len(answer) > 1 else answer[0] for name, answer in answers.items()}

    started, rounds_before, receivers_before = bench_cpu(), rounds.count, rounds.receivers
    try:
        found = trim.lockstep(searches, evaluate)[0]
    except ValueError as error:
        fail(str(error))
    print(f"{BENCH}: {len(searches)} searches in {rounds.count - rounds_before} rounds, "
          f"{rounds.receivers - receivers_before} transients, {bench_cpu() - started:.1f} CPU-s", flush=True)
    return found


def main():
    parser = argparse.ArgumentParser(description="Offset after the logic's trim search over mismatch seeds, "
                                                 "through rx_afe, at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--folder")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="how many seeds, from the first named one")
    args = parser.parse_args()
    started = time.time()
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / args.corner,
                       wirescale=args.wirescale)
    seeds = tuple(range(SEEDS[0], SEEDS[0] + args.seeds))
    draws = {seed: receiver_draw(seed) for seed in seeds}
    nominal = {key: 0.0 for key in draws[seeds[0]]}
    rounds = Rounds(run)
    units = ("sa", "sb")
    other = {"sa": "sb", "sb": "sa"}
    print(f"{BENCH}: corner {run.corner}, vdd {run.vdd} V, seeds {seeds[0]} to {seeds[-1]}", flush=True)

    # Bisect the nominal receiver's trips at the pads
    searches = {f"n{code}": trim.moving_bisection_steps(centre, NOMINAL_HALF_WIDTH, NOMINAL_RESOLUTION, NOMINAL_SPAN)
                for code, centre in zip(SPAN_CODES, NOMINAL_CENTRES)}
    found = run_searches(rounds, SINGLE, searches, lambda name, trial: (
        (nominal, False, {"first": ("sa", int(name[1:])), "second": ("sb", MID_CODE)}, trial), ("first",)), COARSE_STEP)
    table = [sum(found[f"n{code}"]) / 2 for code in SPAN_CODES]
    print(f"{BENCH}: nominal trips at codes {', '.join(str(code) for code in SPAN_CODES)}: "
          f"{', '.join(f'{value * MV:.1f}' for value in table)} mV at the pads", flush=True)

    # Search each seed's trims with cal asserted, both slicers at once as the logic does
    searches = {f"s{seed}": pair(trim.successive_approximation_steps(), trim.successive_approximation_steps())
                for seed in seeds}
    found = run_searches(rounds, CALIBRATION, searches, lambda name, trial: (
        (draws[int(name[1:])], True, {"first": ("sb", trial[0]), "second": ("sa", trial[1])}, 0.0),
        ("first", "second")), COARSE_STEP)
    codes = {}
    for seed in seeds:
        codes[(seed, "sb")], codes[(seed, "sa")] = found[f"s{seed}"]
        print(f"{BENCH}: seed {seed} trims to {codes[(seed, 'sa')]} and {codes[(seed, 'sb')]}", flush=True)
    railed = sorted({seed for (seed, unit), code in codes.items() if code in (0, 63)})

    # Bisect each slicer's residual at its code, then its trip at code 32, then its trips at codes
    # 0 and 63, one slicer a receiver. Each trip's grid is the nominal table shifted to the
    # slicer's trim, and each bracket starts on that grid at the trip that the slicer's results
    # so far predict: the residual for code 32, code 32 and the nominal table for slicer A's
    # other codes, and slicer A's steps from code 32 for slicer B's, because both slicers sit
    # behind the same rx_afe.
    def nominal_trip(code):
        return float(np.interp(code, SPAN_CODES, table))

    def pad_layout(name, trial):
        seed, unit, code = int(name[1:4]), name[4:6], int(name[6:])
        return ((draws[seed], False, {"first": (unit, code), "second": (other[unit], codes[(seed, other[unit])])},
                 trial), ("first",))

    def trip_searches(keys, code, predict):
        searches = {}
        for key in keys:
            grid = nominal_trip(code) - nominal_trip(codes[key])
            start = trim.on_grid(predict(key), grid, TRIP_RESOLUTION)
            searches[f"t{key[0]}{key[1]}{code}"] = trim.moving_bisection_steps(
                start, TRIP_HALF_WIDTH, TRIP_RESOLUTION, SEARCH_LIMIT)
        return searches

    searches = {f"r{seed}{unit}{found_code}": trim.moving_bisection_steps(
        RESIDUAL_CENTRE, RESIDUAL_HALF_WIDTH, RESIDUAL_RESOLUTION, SEARCH_LIMIT)
        for (seed, unit), found_code in codes.items()}
    residual = run_searches(rounds, SINGLE, searches, pad_layout)
    residual = {key: residual[f"r{key[0]}{key[1]}{codes[key]}"] for key in codes}
    found = run_searches(rounds, SINGLE, trip_searches(codes, MID_CODE, lambda key: sum(residual[key]) / 2
                                                       + nominal_trip(MID_CODE) - nominal_trip(codes[key])),
                         pad_layout, COARSE_STEP)
    trips = {(key, MID_CODE): sum(found[f"t{key[0]}{key[1]}{MID_CODE}"]) / 2 for key in codes}
    for unit, model in (("sa", None), ("sb", "sa")):
        keys = [key for key in codes if key[1] == unit]
        searches = {}
        for code in SPAN_CODES:
            if code == MID_CODE:
                continue
            if model is None:
                shift = {key: nominal_trip(code) - nominal_trip(MID_CODE) for key in keys}
            else:
                shift = {key: trips[((key[0], model), code)] - trips[((key[0], model), MID_CODE)] for key in keys}
            searches.update(trip_searches(keys, code, lambda key: trips[(key, MID_CODE)] + shift[key]))
        found = run_searches(rounds, SINGLE, searches, pad_layout, COARSE_STEP)
        trips.update({(key, code): sum(found[f"t{key[0]}{key[1]}{code}"]) / 2
                      for key in keys for code in SPAN_CODES if code != MID_CODE})

    # Residuals at their worse bracket end; spans between bracket centres less a resolution
    worst = max(max(abs(value) for value in bracket) for bracket in residual.values())
    up = {key: abs(trips[(key, 63)] - trips[(key, MID_CODE)]) - TRIP_RESOLUTION for key in codes}
    down = {key: abs(trips[(key, MID_CODE)] - trips[(key, 0)]) - TRIP_RESOLUTION for key in codes}
    untrimmed = np.array([trips[(key, MID_CODE)] for key in codes])
    for key in sorted(codes):
        low, high = residual[key]
        print(f"{BENCH}: seed {key[0]} slicer {key[1][1].upper()}: code {codes[key]}, residual "
              f"{(low + high) / 2 * MV:+.2f} mV, untrimmed {trips[(key, MID_CODE)] * MV:+.1f} mV, span at least "
              f"+{up[key] * MV:.1f} / -{down[key] * MV:.1f} mV", flush=True)
    with open(run.folder / "slicer_seeds.csv", "w") as table_file:
        table_file.write("seed,slicer,code,residual_low_mv,residual_high_mv,trip_code0_mv,trip_code32_mv,"
                         "trip_code63_mv,span_up_mv,span_down_mv\n")
        for key in sorted(codes):
            table_file.write(",".join([str(key[0]), key[1][1].upper(), str(codes[key])] + [
                f"{value * MV:.3f}" for value in (*residual[key], *(trips[(key, code)] for code in SPAN_CODES),
                                                  up[key], down[key])]) + "\n")
    worst_key = max(residual, key=lambda key: max(abs(value) for value in residual[key]))
    print(f"{BENCH}: worst residual at seed {worst_key[0]} slicer {worst_key[1][1].upper()}; "
          f"{rounds.count} rounds, {rounds.receivers} transients, {time.time() - started:.0f} s wall", flush=True)
    if railed:
        print(f"{BENCH}: a code at a rail at seeds {', '.join(str(seed) for seed in railed)}", flush=True)

    print(f"offset_trimmed_mv = {worst * MV:.3f}")
    print(f"samples = {len(seeds) - len(railed)}")
    print(f"seeds = {len(seeds)}")
    print(f"trim_up_mv = {min(up.values()) * MV:.2f}")
    print(f"trim_down_mv = {min(down.values()) * MV:.2f}")
    print(f"nominal_trim_up_mv = {(table[2] - table[1]) * MV:.2f}")
    print(f"nominal_trim_down_mv = {(table[1] - table[0]) * MV:.2f}")
    print(f"offset_untrimmed_sigma_mv = {np.std(untrimmed, ddof=1) * MV:.2f}")
    print(f"offset_untrimmed_worst_mv = {np.max(np.abs(untrimmed)) * MV:.2f}")
    print(f"rounds = {rounds.count}")
    print(f"transients = {rounds.receivers}")
    print(f"operating_points = {len(rounds.points)}")
    print(f"cpu_seconds = {bench_cpu():.0f}")


def bench_cpu():
    """CPU time (s) of the bench and of every run it has waited for. The bench's own share counts,
    because it starts a few hundred runs."""
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


if __name__ == "__main__":
    main()
