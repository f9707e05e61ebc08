#!/usr/bin/env python3
"""Delay code walk on the forwarded clock"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
import corner  # noqa: E402
import deck  # noqa: E402
import train  # noqa: E402
from deck import CLOCK_PERIOD, CLOCK_START  # noqa: E402
from measure import timing, walk  # noqa: E402

BENCH = "delay_walk"

# Walk: code 0 until the receiver's divider runs, then one code up every DWELL, a word clock, as
# the logic walks the code, and the top code held for HOLD. Every code of the lower half loads
# each stage less than code 63 does, so that half walks at a quarter of the dwell.
FIRST = 2.0e-9
DWELL_LOW = 0.25e-9
DWELL = 1.0e-9
HOLD = 1.5e-9
CODES = 64

# Each code's last two periods must carry ck and ckb a period apart and ck4r two periods apart
PERIODS = 2

# Codes until the logic sets them: slicer trims at mid-code and the duty trim at code 16
TRIM_CODE = 32

# Slicers that only load the clock take a steady input through the block runs' source
# resistance, at about rx_afe's output common mode
SLICER_COMMON = 0.63
SLICER_INPUT = 50e-3

# A 2 ps step limit times edges to well under a tenth of a period
STEP = 1e-12
MAX_STEP = 2e-12


def fail(message):
    deck.fail(message, BENCH)


def say(message):
    print(f"{BENCH}: {message}", flush=True)


def windows():
    """(code, begin, end) of every code, the lower half at DWELL_LOW and the upper at DWELL."""
    found = [(0, 0.0, FIRST)]
    moment = FIRST
    for code in range(1, CODES):
        dwell = HOLD if code == CODES - 1 else (DWELL_LOW if code < CODES // 2 else DWELL)
        found.append((code, moment, moment + dwell))
        moment += dwell
    return found


def walk_draw(draw_name, offset):
    """The lane's draw, or every mismatch parameter at 0; with an offset, clk_fwd's p-side input
    inverter of the RX gets it on both devices, the NMOS raised and the PMOS lowered, which moves
    its trip point by about the offset and reaches the delay line untrimmed at duty code 16."""
    draw = deck.mismatch_draw()
    if draw_name == "zero":
        draw = {key: 0.0 for key in draw}
    if offset:
        for name, sign in (("mm_rcv_inp_n", 1.0), ("mm_rcv_inp_p", -1.0)):
            if ("lane_rx", name) not in draw:
                fail(f"lane_rx declares no {name}")
            draw[("lane_rx", name)] = sign * offset
    return draw


def bits(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def walk_deck(run, draw, steps, release, duty_code=deck.DUTY_CODE):
    """The TX clock path from the bench clock through the clock lane and the route's clock pair
    into clk_fwd on the clock rail from clk_ldo, then clk_dly, whose outputs clock both slicers
    and div2, and div2 both demux units, as in lane_rx. The route's other pairs are grounded."""
    vdd = run.vdd
    middle = SLICER_COMMON * vdd
    return "\n".join([
        deck.preamble(run, "* delay code walk"), deck.supplies(),
        blocks.clock_transmitter(draw, vdd, CLOCK_START),
        "Xroute 0 0 0 0 0 0 tx_cp tx_cn 0 0 0 0 0 0 rx_cp rx_cn 0 interposer",
        "Xldo vreg vreg vdd_rx 0 clk_ldo",
        deck.code("dc", bits("dc", 5), duty_code, vdd),
        "Xfwd rx_cp rx_cn " + " ".join(bits("dc", 5)) + " ckr ckrb vreg 0 clk_fwd "
        + deck.block_parameters(draw, "lane_rx", "rcv"),
        deck.register("c", bits("c", 6), steps, vdd),
        "Xdly ckr ckrb ck ckb " + " ".join(bits("c", 6)) + " vreg vdd_rx 0 clk_dly",
        blocks.driven_inputs("sin", f"{middle + SLICER_INPUT / 2:.5f}", f"{middle - SLICER_INPUT / 2:.5f}"),
        deck.code("ta", bits("ta", 6), TRIM_CODE, vdd), deck.code("tb", bits("tb", 6), TRIM_CODE, vdd),
        "Xsa sin_ip sin_in ck " + " ".join(bits("ta", 6)) + " sap san vdd_rx 0 slicer "
        + deck.block_parameters(draw, "lane_rx", "sa"),
        "Xsb sin_ip sin_in ckb " + " ".join(bits("tb", 6)) + " sbp sbn vdd_rx 0 slicer "
        + deck.block_parameters(draw, "lane_rx", "sb"),
        "Xla san sap da dab vdd_rx 0 sr_latch", "Xlb sbn sbp db dbb vdd_rx 0 sr_latch",
        deck.control("rstrx", "rstb_rx", 0, 1, release, vdd),
        "Xrxdiv ck ckb rstb_rx ck4r ck4rb vdd_rx 0 div2",
        "Xdma da ck4r ck4rb q0 q1 vdd_rx 0 demux2", "Xdmb db ck4r ck4rb q2 q3 vdd_rx 0 demux2",
        # Start the rail at its level, as lane_rx's clock rail is started
        deck.rail_start("x", vdd).replace("v(x.xldo.", "v(xldo.").replace("v(x.vreg)", "v(vreg)")])


def main():
    parser = argparse.ArgumentParser(description="clk_dly's code walked from 0 to 63 on the route's forwarded "
                                                 "clock, counting ck's edges at every code, at one corner.")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--cscale", type=float, help="designed capacitors' scale, outside signoff")
    parser.add_argument("--rscale", type=float, help="designed resistors' scale, outside signoff")
    parser.add_argument("--draw", choices=("lane", "zero"), default="lane",
                        help="the lane's mismatch draw, or every mismatch parameter at 0")
    parser.add_argument("--fwd-offset", type=float, default=0.0,
                        help="offset (V) on both devices of clk_fwd's p-side input inverter")
    parser.add_argument("--duty-code", type=int, default=deck.DUTY_CODE,
                        help="clk_fwd's duty code, 16 (no trim) as the search runs it")
    parser.add_argument("--folder")
    args = parser.parse_args()
    started = time.time()
    overrides = {name: getattr(args, name) for name in ("cscale", "rscale") if getattr(args, name) is not None}
    if overrides and "SIGNOFF_HEADER" in os.environ:
        fail("--cscale and --rscale are for runs outside signoff, whose header sets them")
    label = (args.corner + "".join(f"_{name[0]}{value:g}" for name, value in overrides.items())
             + ("" if args.draw == "lane" else f"_{args.draw}") + (f"_o{args.fwd_offset * 1e3:+g}" if args.fwd_offset else "")
             + (f"_d{args.duty_code}" if args.duty_code != deck.DUTY_CODE else ""))
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / label)
    if overrides:
        Path(run.header).write_text(corner.header(args.corner, **overrides))
    key = (run.corner, run.wirescale)
    if key not in deck.RESET_RELEASE_RX:
        fail(f"no receiver reset release time for corner {run.corner} at wirescale {run.wirescale:g}")
    vdd = run.vdd
    deck.kit_cells(run)
    draw = walk_draw(args.draw, args.fwd_offset)
    codes = windows()
    stop = codes[-1][2]
    drawn = f"mismatch draw {deck.DRAW_SEED}" if args.draw == "lane" else "every mismatch parameter at 0"
    say(f"corner {run.corner}, vdd {vdd} V, {drawn}, clk_fwd input offset {args.fwd_offset * 1e3:+.1f} mV, "
        f"duty code {args.duty_code}, codes 0 to {CODES - 1} to {stop * 1e9:.2f} ns")

    # Walk the code
    steps = [(begin, code) for code, begin, _ in codes]
    text = walk_deck(run, draw, steps, deck.RESET_RELEASE_RX[key], args.duty_code)
    data = deck.simulate(run, "walk", text, stop, ["v(ck)", "v(ckb)", "v(ck4r)", "v(vreg)"], step=STEP,
                         bench=BENCH, max_step=MAX_STEP, progress=2e-9)
    ck = timing.crossings(data["time"], data["v(ck)"], vdd / 2)
    ckb = timing.crossings(data["time"], data["v(ckb)"], vdd / 2)
    ck4r = timing.crossings(data["time"], data["v(ck4r)"], vdd / 2)
    for name, edges in (("ck", ck), ("ckb", ckb), ("ck4r", ck4r)):
        if edges.size < 2:
            fail(f"{name} rose {edges.size} times over the whole walk")

    # Count each code's edges and read ck's high time over its last two periods
    clocked, highs = 0, []
    last = data["time"][-1]
    for code, begin, end in codes:
        end = min(end, last)
        tail = end - PERIODS * CLOCK_PERIOD
        running = (walk.clocked(ck, end, CLOCK_PERIOD, PERIODS) and walk.clocked(ckb, end, CLOCK_PERIOD, PERIODS)
                   and walk.clocked(ck4r, end, PERIODS * CLOCK_PERIOD, 1))
        high = walk.high_fraction(data["time"], data["v(ck)"], vdd / 2, tail, end)
        highs.append((code, high))
        clocked += int(running)
        say(f"code {code:2d}: {'clocked' if running else 'NOT CLOCKED'}, ck high {high:.1f} % of its last "
            f"{PERIODS} periods, rail {np.mean(data['v(vreg)'][(data['time'] > tail) & (data['time'] <= end)]):.4f} V")
    worst_code, worst = walk.worst_high(highs)
    say(f"done in {time.time() - started:.0f} s wall")
    print(f"codes_walked = {len(codes)}")
    print(f"codes_clocked = {clocked}")
    print(f"ck_high_worst_pct = {worst:.2f}")
    print(f"ck_high_worst_code = {worst_code}")
    print(f"ck_high_min_pct = {min(value for _, value in highs):.2f}")
    print(f"ck_high_max_pct = {max(value for _, value in highs):.2f}")
    print(f"cpu_seconds = {train.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
