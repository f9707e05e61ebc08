#!/usr/bin/env python3
"""Electrical idle bench"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import deck  # noqa: E402
import lane  # noqa: E402
import train  # noqa: E402
from deck import CLOCK_PERIOD, UI  # noqa: E402
from measure import bits as bitcompare  # noqa: E402
from measure import eye, resume  # noqa: E402
from measure.prbs import prbs  # noqa: E402

BENCH = "idle"

# Sequence in bits, counted from the first bit after the first idle release
RELEASE = deck.IDLE_RELEASE
WARMUP_BITS = 64
COMPARED_BITS = 127
SPARE_BITS = 16
IDLE_BITS = 3200
WORD_BITS = 16
WORDS = 8
RUN_WORD = 3
TAIL_BITS = 8
TAIL = 0.2e-9
IDLE_BIT = WARMUP_BITS + COMPARED_BITS + SPARE_BITS

# Control edges are 20 ps long, so each starts 10 ps before its mid-supply crossing.
CONTROL_HALF_EDGE = 10e-12

# Slicer clocks: rail to rail, tanh-shaped with 15 ps from 10% to 90%, through 200 ohm as in
# the slicer block decks, plus the divider's 14 clock fins and the wire that clk_dly drives in
# the lane.
CLOCK_SHAPE = 3.0
CLOCK_SOURCE = 200
CLOCK_LOAD = 1.2e-15

# Aggressor pairs hold a static bit behind the lane's nominal network, so their wires sit at
# the level and termination that the lane gives them, and nothing switches.
AGGRESSOR_BIT = 1

# Time step: the output step and the largest internal step. Internal steps above about 5 ps
# ended in a singular matrix (slicer trim varactors, route inductors) with the slicer clocks
# running, so the step is held to 4 ps throughout. A 1 ps step gives the same decisions before
# and after idle at tt.
STEP = 1e-12
MAX_STEP = 4e-12
PROGRESS = 5e-9

# The SR latch is read this long before the next mid-supply crossing of its slicer's clock.
READ_LEAD = 2e-12


def fail(message):
    deck.fail(message, BENCH)


# ---- Sources

def sequences(idle_bits):
    """The sent bits over the whole run, and the resumed PRBS7's offset. The resumed PRBS7
    starts where its run of seven ones falls in the middle of word RUN_WORD."""
    period = 127
    before = prbs(7, IDLE_BIT)
    cycle = prbs(7, 2 * period)
    runs = np.flatnonzero(np.convolve(cycle, np.ones(7, dtype=int), "valid") == 7)
    if runs.size == 0:
        fail("PRBS7 holds no run of seven ones")
    wanted = (RUN_WORD - 1) * WORD_BITS + (WORD_BITS - 7) // 2
    offset = int(runs[0] - wanted) % period
    after = prbs(7, offset + WORDS * WORD_BITS + TAIL_BITS + 2 * period)[offset:offset + WORDS * WORD_BITS + TAIL_BITS]
    word = after[(RUN_WORD - 1) * WORD_BITS:RUN_WORD * WORD_BITS]
    if not np.any(np.convolve(word, np.ones(7, dtype=int), "valid") == 7):
        fail(f"word {RUN_WORD} after resumption holds no run of seven equal bits")
    held = np.full(idle_bits, before[-1], dtype=np.uint8)
    return np.concatenate([before, held, after]), offset


def transmitter(sequence, rp_code, vdd, idle_schedule):
    """Serial data from a kit buffer into tx_drv, crdw and crdw_bias, wired as lane_tx wires them."""
    return "\n".join([
        deck.pwl("d", "d_source", None, sequence, RELEASE, UI, 15e-12, 0.0, vdd),
        "Rd d_source d_buffer 50",
        "Xbuf d_buffer vdd_bench 0 ser BUFx2_ASAP7_75t_R",
        deck.register("idle", ["idle"], idle_schedule, vdd),
        deck.code("rp", ["rp0", "rp1", "rp2"], rp_code, vdd),
        "Xdrv ser idle dp dn vdd_tx 0 tx_drv",
        "Xcrdw dp dn tx_vp tx_vn rp0 rp1 rp2 vdd_tx 0 crdw",
        "Xbias dp dn tx_vp tx_vn vdd_tx 0 crdw_bias"])


def quiet_aggressors(vdd):
    """Pairs A and B behind the lane's nominal network with static drivers."""
    parts = [f"Vbias_agg agg_bias 0 {lane.NOMINAL_TAP}", "Vrx_agg agg_rx 0 {vdd/2}"]
    for pair in "ab":
        for side in "pn":
            drive, wire = f"agg_{pair}{side}", f"tx_{pair}{side}"
            level = vdd if (side == "p") == bool(AGGRESSOR_BIT) else 0.0
            parts += [f"V{drive} {drive} 0 {level}",
                      f"Rs_{pair}{side} {drive} {drive}_x {lane.NOMINAL_RS:.4e}",
                      f"Cs_{pair}{side} {drive}_x {wire} {lane.NOMINAL_CS:.4e}",
                      f"Rp_{pair}{side} {drive}_x {wire} {lane.NOMINAL_RP:.4e}",
                      f"Rl_{pair}{side} {wire} agg_bias {lane.NOMINAL_RL:.4e}",
                      f"Cc_{pair}{side} rx_{pair}{side} afe_{pair}{side} {lane.NOMINAL_RX_COUPLING:.4e}",
                      f"Rb_{pair}{side} afe_{pair}{side} agg_rx {lane.NOMINAL_RX_BIAS:.4e}"]
    return "\n".join(parts)


def slicer_clocks(crossing, vdd):
    """ck and ckb from the bench, rail to rail; ck crosses mid-supply upwards at crossing
    (modulo a clock period)."""
    omega = 2 * np.pi / CLOCK_PERIOD
    shape = f"tanh({CLOCK_SHAPE}*sin({omega:.6e}*(time-{crossing:.6e})))/{np.tanh(CLOCK_SHAPE):.8f}"
    return "\n".join([
        f"Bcka cka_source 0 V={vdd / 2}*(1+{shape})",
        f"Bckb ckb_source 0 V={vdd / 2}*(1-{shape})",
        f"Rcka cka_source cka {CLOCK_SOURCE}",
        f"Rckb ckb_source ckb {CLOCK_SOURCE}",
        f"Ccka cka 0 {CLOCK_LOAD:.3e}",
        f"Cckb ckb 0 {CLOCK_LOAD:.3e}"])


def held_clocks():
    return "\n".join(["Vckoff ckoff 0 0", f"Rcka ckoff cka {CLOCK_SOURCE}", f"Rckb ckoff ckb {CLOCK_SOURCE}",
                      f"Ccka cka 0 {CLOCK_LOAD:.3e}", f"Cckb ckb 0 {CLOCK_LOAD:.3e}"])


def receiver(draw, codes, vdd):
    """rx_afe, both slicers and both SR latches on the lane's draw, cal low."""
    return "\n".join([
        deck.code("cal", ["cal"], 0, vdd),
        deck.code("ta", [f"ta{bit}" for bit in range(6)], codes["trim_a_code"], vdd),
        deck.code("tb", [f"tb{bit}" for bit in range(6)], codes["trim_b_code"], vdd),
        "Xafe rx_vp rx_vn ap an cal vdd_rx 0 rx_afe " + deck.block_parameters(draw, "lane_rx", "afe"),
        "Xsa ap an cka ta0 ta1 ta2 ta3 ta4 ta5 sap san vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sa"),
        "Xsb ap an ckb tb0 tb1 tb2 tb3 tb4 tb5 sbp sbn vdd_rx 0 slicer " + deck.block_parameters(draw, "lane_rx", "sb"),
        "Xla san sap da dab vdd_rx 0 sr_latch",
        "Xlb sbn sbp db dbb vdd_rx 0 sr_latch"])


def idle_deck(run, draw, codes, sequence, idle_schedule, clocks, vdd, title):
    return "\n".join([deck.preamble(run, title), deck.supplies(),
                      transmitter(sequence, codes["rp_code"], vdd, idle_schedule),
                      quiet_aggressors(vdd),
                      # There is no TX clock path here, so the clock lane is left out and its pair is grounded
                      # at the TX end. Its only neighbour, pair B, holds still.
                      "Xroute tx_ap tx_an tx_vp tx_vn tx_bp tx_bn 0 0 rx_ap rx_an rx_vp rx_vn rx_bp rx_bn rx_cp rx_cn 0 "
                      "interposer",
                      clocks, receiver(draw, codes, vdd)])


def bit_time(index):
    """Launch of a sent bit at the data source (s)."""
    return RELEASE + index * UI


def simulate(run, name, text, stop, vectors, max_step):
    """One transient from the DC operating point, on which rx_afe's self-bias is settled, with
    its progress and CPU time."""
    started = train.cpu_seconds()
    data = deck.simulate(run, name, text, stop, vectors, step=STEP, bench=BENCH, from_dc=True, max_step=max_step,
                         progress=PROGRESS)
    seconds = train.cpu_seconds() - started
    print(f"{BENCH}: {name} took {seconds:.0f} CPU-s, {seconds / (stop * 1e9):.2f} CPU-s a simulated ns, "
          f"{data['time'].size} time points", flush=True)
    return data


# ---- Prerun: eye centre at the slicer input

def eye_centre(run, draw, codes, sequence, vdd, max_step):
    """Absolute eye centre (s) of sent bit 0 at the slicer input, from a run of the data path
    alone with the slicers as load and their clocks held low."""
    count = WARMUP_BITS + COMPARED_BITS + 8
    schedule = [(0.0, 1), (RELEASE - CONTROL_HALF_EDGE, 0)]
    text = idle_deck(run, draw, codes, sequence[:count], schedule, held_clocks(), vdd, "* idle: data path prerun")
    stop = round(bit_time(count) + 4 * UI, 15)
    data = simulate(run, "prerun", text, stop, ["v(ap)", "v(an)"], max_step)
    start = bit_time(WARMUP_BITS)
    opening = eye.measure(data["time"], data["v(ap)"] - data["v(an)"], UI, sequence[:count], start,
                          start + COMPARED_BITS * UI, period=None)
    if opening.centre is None:
        fail("the prerun's eye at the slicer input is closed")
    print(f"{BENCH}: prerun eye {opening.height * 1e3:.1f} mV high, {opening.width_ui:.3f} UI wide, centre "
          f"{(start + opening.centre) % UI * 1e12:.2f} ps modulo a UI, sent bit {opening.lag} at the window's "
          f"first sample", flush=True)
    return start + opening.centre - opening.lag * UI


# ---- Decisions

def decisions(data, first_instant, aperture, vdd):
    """Each slicer's decisions from its SR latch, keyed by the sent bit its clock was placed on
    (A on even bits, B on odd)."""
    decided = {}
    for clock, latch, parity in (("v(cka)", "v(da)", 0), ("v(ckb)", "v(db)", 1)):
        starts, values = resume.latched(data["time"], data[clock], data[latch], vdd / 2, READ_LEAD)
        position = (starts + aperture - first_instant) / UI
        index = np.round(position).astype(int)
        if np.max(np.abs(position - index)) > 0.25 or np.any(index % 2 != parity):
            fail(f"{clock} does not rise on its placed phase")
        decided.update(zip(index.tolist(), values.tolist()))
    return decided


def average(t, values, start, stop):
    """Mean of a trace over [start, stop] on a 1 ps grid."""
    grid = np.arange(start, stop, 1e-12)
    return float(np.mean(np.interp(grid, t, values)))


def common_modes(data, spans):
    """Print the common mode of the far-end wires, rx_afe's gates and the slicer inputs over
    each named span (s), and its range over the last span."""
    t = data["time"]
    last = list(spans.values())[-1]
    for label, nodes in {"far-end wires": ("v(rx_vp)", "v(rx_vn)"), "rx_afe gates": ("v(xafe.gp)", "v(xafe.gn)"),
                         "slicer inputs": ("v(ap)", "v(an)")}.items():
        common = (data[nodes[0]] + data[nodes[1]]) / 2
        levels = [f"{average(t, common, *span) * 1e3:.0f} mV {when}" for when, span in spans.items()]
        inside = common[(t > last[0]) & (t < last[1])]
        print(f"{BENCH}: common mode of the {label}: {', '.join(levels)} ({np.min(inside) * 1e3:.0f} to "
              f"{np.max(inside) * 1e3:.0f} mV)", flush=True)


def pick(decided, indices):
    missing = [index for index in indices if index not in decided]
    if missing:
        fail(f"no decision for bits {missing[0]} to {missing[-1]}")
    return np.array([decided[index] for index in indices], dtype=np.uint8)


def main():
    parser = argparse.ArgumentParser(description="Electrical idle and resumption of the lane's data path on "
                                                 "transistors at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, help="largest time step (ps)")
    parser.add_argument("--idle-ns", type=float, default=IDLE_BITS * UI * 1e9,
                        help="electrical idle (ns); shorter than 200 only for development")
    args = parser.parse_args()
    started = time.time()
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / args.corner)
    vdd = run.vdd
    max_step = args.max_step * 1e-12
    idle_bits = int(round(args.idle_ns * 1e-9 / UI))
    deck.kit_cells(run)
    draw = deck.mismatch_draw()
    print(f"{BENCH}: corner {run.corner}, vdd {vdd} V, mismatch draw {deck.DRAW_SEED} over {len(draw)} devices",
          flush=True)

    # Train on the model as the lane bench does, with the forwarded clock deck on its training
    # sweep. This deck has no clock path, and the offset calibration that sets the trims does not
    # depend on the clock's timing, so the full sweep's delay and duty tables would only cost CPU
    # time here. The trained instant comes from the coarser clock model, within 3.2 ps of the
    # full sweep's at the locked corners.
    measured, parameters, training, model_height, model_miss = lane.model_part(run, draw, blocks.TRAINING_SWEEP)
    codes = {name: int(training.figures[name]) for name in ("trim_a_code", "trim_b_code", "rp_code")}
    if model_miss is None:
        fail("the model's eye is closed, so the trained sampling instant is unknown")
    aperture = parameters["values"]["slicer_aperture_ps"] * 1e-12
    print(f"{BENCH}: trims {codes['trim_a_code']} and {codes['trim_b_code']}, Rp code {codes['rp_code']}, "
          f"trained instant {model_miss * 1e12:+.2f} ps from the model eye's centre, slicer aperture "
          f"{aperture * 1e12:.2f} ps", flush=True)

    # Find the eye centre and place the slicer clocks on the trained instant
    sequence, offset = sequences(idle_bits)
    centre = eye_centre(run, draw, codes, sequence, vdd, max_step)
    first_instant = centre + model_miss
    crossing = (first_instant - aperture) % CLOCK_PERIOD
    print(f"{BENCH}: prerun eye centre {centre % UI * 1e12:.2f} ps modulo a UI; slicer A's clock placed at "
          f"{crossing * 1e12:.2f} ps modulo {CLOCK_PERIOD * 1e12:.0f} ps, B's half a period later", flush=True)

    # Run data, electrical idle and data again
    idle_bit, resume_bit = IDLE_BIT, IDLE_BIT + idle_bits
    schedule = [(0.0, 1), (RELEASE - CONTROL_HALF_EDGE, 0), (bit_time(idle_bit) - CONTROL_HALF_EDGE, 1),
                (bit_time(resume_bit) - CONTROL_HALF_EDGE, 0)]
    text = idle_deck(run, draw, codes, sequence, schedule, slicer_clocks(crossing, vdd), vdd, "* idle: electrical idle")
    last_bit = resume_bit + WORDS * WORD_BITS
    stop = round(first_instant + (last_bit + 2) * UI + TAIL, 15)
    vectors = ["v(idle)", "v(ap)", "v(an)", "v(cka)", "v(ckb)", "v(da)", "v(db)", "v(rx_vp)", "v(rx_vn)",
               "v(xafe.gp)", "v(xafe.gn)"]
    data = simulate(run, "idle", text, stop, vectors, max_step)
    t = data["time"]

    # Time the electrical idle as simulated
    edges = [deck.crossings(t, data["v(idle)"], vdd / 2, rising) for rising in (True, False)]
    if edges[0].size != 1 or edges[1].size != 2:
        fail(f"idle crosses mid-supply {edges[0].size} times up and {edges[1].size} times down")
    idle_time = edges[1][1] - edges[0][0]

    # Compare before idle and find the lag
    decided = decisions(data, first_instant, aperture, vdd)
    window = range(WARMUP_BITS, WARMUP_BITS + COMPARED_BITS)
    before = bitcompare.compare(sequence[:idle_bit], pick(decided, window))
    shift = before.lag - WARMUP_BITS
    if window[-1] + shift >= idle_bit:
        fail(f"the compared bits before idle reach into idle at lag {before.lag}")
    print(f"{BENCH}: {before.errors} errors in {before.bits} bits before idle at lag {before.lag} "
          f"(each decision reads sent bit {'+' if shift >= 0 else ''}{shift} from the one its clock was placed on)",
          flush=True)

    # Compare each word after idle at the same lag
    sent = resume_bit + np.arange(WORDS * WORD_BITS)
    errors = resume.word_errors(sequence[sent], pick(decided, (sent - shift).tolist()), WORD_BITS)
    for word, count in enumerate(errors, 1):
        print(f"{BENCH}: word {word} after resumption, {count} errors", flush=True)

    # Report the common modes with data, late in idle and in word 1
    spans = {"with data": (first_instant + WARMUP_BITS * UI, first_instant + (WARMUP_BITS + COMPARED_BITS) * UI),
             "late in idle": (edges[1][1] - 5e-9, edges[1][1]),
             "in word 1": (first_instant + (resume_bit - shift) * UI,
                           first_instant + (resume_bit - shift + WORD_BITS) * UI)}
    common_modes(data, spans)
    np.savez(run.folder / "decisions.npz", bits=np.array(sorted(decided)),
             decisions=np.array([decided[bit] for bit in sorted(decided)]), sequence=sequence,
             shift=shift, resume_bit=resume_bit, offset=offset)

    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    print(f"first_clean_word = {resume.first_clean_word(errors)}")
    print(f"idle_ns = {idle_time * 1e9:.3f}")
    print(f"words = {WORDS}")
    print(f"errors_before_idle = {before.errors}")
    print(f"bits_before_idle = {before.bits}")
    print(f"errors_after_idle = {int(errors.sum())}")
    print(f"lag_bits = {before.lag}")
    print(f"cpu_seconds = {train.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
