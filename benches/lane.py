#!/usr/bin/env python3
"""Lane and model bench"""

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
import offsets  # noqa: E402
import deck  # noqa: E402
import fit  # noqa: E402
import train  # noqa: E402
from deck import CLOCK_PERIOD, CLOCK_START, IDLE_RELEASE, UI, WORD_PERIOD  # noqa: E402
from measure import bits as bitcompare  # noqa: E402
from measure import clock_delay, energy, eye, supply_noise, timing, words  # noqa: E402
from measure.prbs import prbs  # noqa: E402
from measure.timing import all_crossings, clock_settling, worse_miss  # noqa: E402

BENCH = "lane"

# Sequence after the block runs: electrical idle, then data; warm-up and window in bits
WARMUP_BITS = 64
COMPARED_BITS = 254
PERIOD_BITS = 127
PIPELINE_BITS = 10
TAIL = 0.3e-9
ROUTE_FLIGHT = 28e-12
LAUNCH_AFTER_CK4 = WORD_PERIOD / 2

# The delay code stays at its reset value until both dividers run, then takes the trained
# code in one step. A step up only lengthens one clock period, so the divider cannot lose
# a count, as it can when the delay shrinks by a large step. The receiver's divider starts
# about 0.4 ns after its release near 1 ns.
DELAY_SWITCH = 1.7e-9

# Logic leaves reset after the dividers and the input stage have settled.
LOGIC_RESET = 2.0e-9

# Data delays of the model bench's skew sweep, over one UI
SKEWS = 8

# Supply noise: seed and peak to peak by default
NOISE_SEED = 1
NOISE_MVPP = 10.0

# Aggressors: ideal drivers behind the nominal crdw network, edges half a UI after the victim's.
# Rp is the large-signal value of the triode resistor at code 4; the bias tap is the wires' level.
AGGRESSOR_EDGE = 12e-12
NOMINAL_RS = 100.0
NOMINAL_CS = 250e-15
NOMINAL_RP = 8.3e3
NOMINAL_RL = 2e3
NOMINAL_TAP = 0.39
NOMINAL_RX_COUPLING = 200e-15
NOMINAL_RX_BIAS = 25e3


def fail(message):
    deck.fail(message, BENCH)


def ps(value):
    return f"{value * 1e12:.4f}"


# ---- Model: block runs, fit and training

def bench_timing(measured):
    """The bench's clock source and reset crossings, shared by the model and the lane deck."""
    return {"tx_clock_start_ps": ps(CLOCK_START),
            "tx_reset_ps": f"{measured['tx_clock']['reset_crossing_ps']:.4f}",
            "rx_reset_ps": f"{measured['rx_clock']['reset_crossing_ps']:.4f}",
            "tx_logic_reset_ps": ps(LOGIC_RESET), "rx_logic_reset_ps": ps(LOGIC_RESET)}


def model_eye(eye_data):
    """Eye height (V), centre (s, modulo a UI) and the sampling instants' worst miss of that
    centre (s), from a training run's record of the slicer input."""
    ui, start = eye_data["ui"], eye_data["start"]
    window = eye_data["time"][0] + 2 * ui
    window_start = start + np.ceil((window - start) / ui) * ui
    samples = int((eye_data["time"][-1] - ui - window_start) / ui) - 1
    opening = eye.measure(eye_data["time"], eye_data["slicer"], ui, eye_data["bits"], window_start,
                          window_start + samples * ui, period=None)
    if opening.centre is None:
        return opening.height, None, None
    centre = (window_start + opening.centre) % ui
    misses = [words.phase_miss(eye_data["instants"][eye_data["side"] == side], centre, ui) for side in (0, 1)]
    return opening.height, centre, max(misses, key=abs)


def model_part(run, draw, sweep=blocks.FULL_SWEEP):
    """Block runs, the fit, and the RTL of both dies trained on the model at the bench's timing.
    sweep sets the codes that the forwarded clock deck reads."""
    measured = blocks.run(run, draw, sweep=sweep)
    parameters = fit.parameters(measured, run.folder / "blocks.npz", run.folder / "model.params")
    for name, value in parameters["quality"].items():
        print(f"{BENCH}: fit {name} {value:.3f}", flush=True)
    print(f"{BENCH}: training the logic on the model at {run.corner}", flush=True)
    image = train.compile_testbench(run.folder / "training", "train_tb")
    training = train.run(image, run.folder / "model.params", run.folder / "training", "train",
                         eye="train_eye", trace="train.trace", **bench_timing(measured))
    if training.figures.get("train_done") != 1:
        return measured, parameters, training, None, None
    height, centre, miss = model_eye(training.eye)
    return measured, parameters, training, height, miss


def delay_range(measured):
    """clk_dly's range in the model's delay table (s), code 63 less code 0."""
    receiver = measured["rx_clock"]
    table = dict(zip(receiver["delay_codes"], receiver["delay_ps"]))
    if 0 not in table or 63 not in table:
        fail("the block run's delay table lacks code 0 or code 63")
    return (table[63] - table[0]) * 1e-12


def skew_sweep(run, measured):
    """Train with the data delayed against the forwarded clock by steps over one UI; the worst
    miss of the model eye's centre (s)."""
    image = run.folder / "training" / "train_tb.vvp"
    worst, trained = 0.0, 0
    for index in range(SKEWS):
        skew = index * UI / SKEWS
        result = train.run(image, run.folder / "model.params", run.folder / "training", f"skew{index}",
                           eye=f"skew{index}_eye", data_delay_ps=ps(skew), **bench_timing(measured))
        if result.figures.get("train_done") != 1:
            print(f"{BENCH}: data delay {skew * 1e12:.1f} ps did not train (cause {result.figures.get('cause')})",
                  flush=True)
            continue
        _, centre, miss = model_eye(result.eye)
        if miss is None:
            continue
        trained += 1
        worst = max(worst, abs(miss))
        print(f"{BENCH}: data delay {skew * 1e12:.1f} ps trains to delay code {result.figures['delay_code']:.0f}, "
              f"{miss * 1e12:+.1f} ps from the model eye's centre", flush=True)
    return worst, trained


# ---- Lane deck on transistors

def transmitter(draw, quarter, launch, rp_code, vdd, tone=None):
    parts = [deck.clock("tck", "tckp", "tckn", CLOCK_START, vdd, tone=tone),
             deck.control("rsttx", "rstb_tx", 0, 1, deck.RESET_RELEASE_TX, vdd),
             deck.control("idle", "idle", 1, 0, IDLE_RELEASE, vdd),
             deck.code("rp", ["rp0", "rp1", "rp2"], rp_code, vdd)]
    for index, stream in enumerate(quarter):
        parts.append(deck.pwl(f"d{index}", f"d{index}_source", None, stream, launch, WORD_PERIOD, 15e-12, 0.0, vdd))
        parts.append(f"Rd{index} d{index}_source d{index}_buffer 50")
        parts.append(f"Xbuf{index} d{index}_buffer vdd_bench 0 d{index} BUFx2_ASAP7_75t_R")
    parts.append(f"Xtx d0 d1 d2 d3 tckp tckn rstb_tx idle rp0 rp1 rp2 tx_vp tx_vn tx_cp tx_cn ck4 vdd_txc vdd_tx 0 lane_tx "
                 f"{deck.instance_parameters(draw, 'lane_tx')}")
    return "\n".join(parts)


def aggressors(victim_phase, count, vdd, tone=None):
    """Pairs A and B: PRBS9 and PRBS11 behind the nominal network, edges half a UI after the victim's."""
    parts = [f"Vbias_agg agg_bias 0 {NOMINAL_TAP}", "Vrx_agg agg_rx 0 {vdd/2}"]
    start = victim_phase + UI / 2
    shift = None
    if tone is not None:
        # Move the aggressors' edges with the TX clock's tone, as lanes on the same clock would: each
        # by the shift of the bench clock edge that launched the victim's edge half a UI before. The
        # TX's own latency is taken as under one UI.
        amplitude, frequency, phase = tone
        lag = (victim_phase - CLOCK_START) % UI + UI / 2
        shift = lambda moment: amplitude * np.sin(2 * np.pi * frequency * (moment - lag) + phase)  # noqa: E731
    for pair, order in (("a", 9), ("b", 11)):
        sequence = prbs(order, count)
        parts.append(deck.pwl(f"agg{pair}", f"agg_{pair}p", f"agg_{pair}n", sequence, start, UI, AGGRESSOR_EDGE,
                              0.0, vdd, shift=shift))
        parts.append(nominal_network(pair, f"agg_{pair}"))
    return "\n".join(parts), start


def nominal_network(pair, drive):
    """The nominal Cs, Rp and bias network from an ideal driver's nodes drive+p and drive+n to
    pair's wires, and the RX coupling and bias at their far end."""
    parts = []
    for side in "pn":
        source, wire = f"{drive}{side}", f"tx_{pair}{side}"
        parts += [f"Rs_{pair}{side} {source} {source}_x {NOMINAL_RS:.4e}",
                  f"Cs_{pair}{side} {source}_x {wire} {NOMINAL_CS:.4e}",
                  f"Rp_{pair}{side} {source}_x {wire} {NOMINAL_RP:.4e}",
                  f"Rl_{pair}{side} {wire} agg_bias {NOMINAL_RL:.4e}",
                  f"Cc_{pair}{side} rx_{pair}{side} afe_{pair}{side} {NOMINAL_RX_COUPLING:.4e}",
                  f"Rb_{pair}{side} afe_{pair}{side} agg_rx {NOMINAL_RX_BIAS:.4e}"]
    return "\n".join(parts)


def lane_deck(run, draw, quarter, launch, victim_phase, count, codes, release, vdd, tone=None):
    aggressor, aggressor_start = aggressors(victim_phase, count, vdd, tone)
    delay_nodes = [f"c{bit}" for bit in range(6)]
    parts = [deck.preamble(run, "* glarcwire lane"), deck.supplies(),
             # The TX clock lane is on the data's supply, read through a zero-volt source. The RX
             # clock rail's regulator draws from vddc, a supply of its own.
             "Vtxc vdd_txc vdd_tx 0\nVrxc vdd_rxc 0 {vdd}",
             transmitter(draw, quarter, launch, codes["rp_code"], vdd, tone),
             aggressor,
             "Xroute tx_ap tx_an tx_vp tx_vn tx_bp tx_bn tx_cp tx_cn rx_ap rx_an rx_vp rx_vn rx_bp rx_bn rx_cp rx_cn 0 "
             "interposer",
             deck.control("rstrx", "rstb_rx", 0, 1, release, vdd),
             deck.code("cal", ["cal"], 0, vdd),
             deck.code("ta", [f"ta{bit}" for bit in range(6)], codes["trim_a_code"], vdd),
             deck.code("tb", [f"tb{bit}" for bit in range(6)], codes["trim_b_code"], vdd),
             deck.code("dc", [f"dc{bit}" for bit in range(5)], codes["duty_code"], vdd),
             deck.register("c", delay_nodes, [(0.0, 0), (DELAY_SWITCH, codes["delay_code"])], vdd),
             "Xrx rx_vp rx_vn rx_cp rx_cn rstb_rx cal ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 "
             "c0 c1 c2 c3 c4 c5 dc0 dc1 dc2 dc3 dc4 q0 q1 q2 q3 ck4r vdd_rxc vdd_rx 0 lane_rx "
             + deck.instance_parameters(draw, "lane_rx"), deck.rail_start("xrx", vdd)]
    for index in range(4):
        parts.append(f"Xflop{index} ck4r q{index} qn{index} vdd_bench 0 DFFHQNx1_ASAP7_75t_R")
    return "\n".join(parts), aggressor_start


def replay(run, measured, codes, quarter, launch, window):
    """The lane's streams, timing and codes on the model: slicer input over the window, and the
    quarter-rate edges with the demux outputs."""
    folder = run.folder / "training"
    stream_file = folder / "replay.streams"
    timing = bench_timing(measured)
    header = [timing["tx_clock_start_ps"], timing["tx_reset_ps"], timing["rx_reset_ps"], ps(IDLE_RELEASE), ps(launch),
              ps(DELAY_SWITCH), ps(window[0]), ps(window[1])]
    lines = [" ".join(header), f"{codes['rp_code']} {codes['trim_a_code']} {codes['trim_b_code']} "
                               f"{codes['delay_code']} {codes['duty_code']} {len(quarter[0])}"]
    lines += ["".join(str(int(quarter[stream][word])) for stream in (3, 2, 1, 0)) for word in range(len(quarter[0]))]
    stream_file.write_text("\n".join(lines) + "\n")
    image = train.compile_testbench(folder, "replay_tb")
    train.run(image, run.folder / "model.params", folder, "replay", streams=stream_file, out="replay")
    wave = np.loadtxt(folder / "replay.wave")
    return wave[:, 0] * 1e-12, wave[:, 1], words.read_edges(folder / "replay.edges")


def record_edges(run, data, ck4_rises, aperture, window, tone, vdd):
    """Write the edges that the jitter bench compares between lanes with and without the TX clock's
    tone (tone.npz), and print how close the data streams' edges come to the ck4 rises, at which
    the serialiser's input latches close."""
    moments = data["time"]
    streams = np.sort(np.concatenate([all_crossings(moments, data[f"v(d{index})"], vdd / 2)
                                      for index in range(4)]))
    rises = ck4_rises[ck4_rises > IDLE_RELEASE]
    before = np.searchsorted(streams, rises) - 1
    inside = (before >= 0) & (before + 1 < streams.size)
    setup = rises[inside] - streams[before[inside]]
    hold = streams[before[inside] + 1] - rises[inside]
    if setup.size < 16:
        fail("too few ck4 rises between the data streams' edges")
    ck8 = all_crossings(moments, data["v(xtx.ck8)"] - data["v(xtx.ck8b)"], 0.0)
    slicer = all_crossings(moments, data["v(xrx.ap)"] - data["v(xrx.an)"], 0.0)
    np.savez(run.folder / "tone.npz", ck8=ck8,
             sample_a=deck.crossings(moments, data["v(xrx.ck)"], vdd / 2) + aperture,
             sample_b=deck.crossings(moments, data["v(xrx.ckb)"], vdd / 2) + aperture,
             slicer=slicer, ck4=ck4_rises, streams=streams,
             window=np.array(window), tone=np.array(tone or (0.0, 0.0, 0.0)))
    print(f"{BENCH}: data streams' edges at least {setup.min() * 1e12:.1f} ps before and "
          f"{hold.min() * 1e12:.1f} ps after every ck4 rise over {setup.size} rises", flush=True)
    print(f"stream_setup_ps = {setup.min() * 1e12:.2f}")
    print(f"stream_hold_ps = {hold.min() * 1e12:.2f}")


def forwarded_clock(data, release, warmup_end, window, vdd):
    """The worst distance (s) of ckr's rising edges from their phase over the compared window,
    from the receiver divider's reset release on and from the end of the warm-up on. Prints that
    and the clock pads' common mode at those moments and over the window."""
    t = data["time"]
    ckr = deck.crossings(t, data["v(xrx.ckr)"], vdd / 2)
    try:
        worst = clock_settling(ckr, CLOCK_PERIOD, window, release=release, warmup_end=warmup_end)
    except ValueError as error:
        fail(str(error))
    common = (data["v(rx_cp)"] + data["v(rx_cn)"]) / 2

    def level(moment):
        grid = np.arange(moment, moment + CLOCK_PERIOD, 1e-12)
        return float(np.mean(np.interp(grid, t, common))) * 1e3

    print(f"{BENCH}: forwarded clock at ckr within {worst['release'] * 1e12:.2f} ps of its phase over the compared "
          f"bits from the receiver's divider release at {release * 1e9:.3f} ns, within {worst['warmup'] * 1e12:.2f} ps "
          f"from the warm-up's end at {warmup_end * 1e9:.3f} ns", flush=True)
    print(f"{BENCH}: clock pads' common mode {level(0.0):.0f} mV at the start, {level(release):.0f} mV at the divider "
          f"release, {level(warmup_end):.0f} mV at the warm-up's end, {level(window[0]):.0f} to "
          f"{level(window[1] - CLOCK_PERIOD):.0f} mV over the compared bits", flush=True)
    return worst


def noisy_deck(deck_text, die, seed, millivolts, stop, tone_frequency=None):
    """The lane deck with seeded noise on every supply source of one die, each source from its own
    stream of the seed, and with the tone, when given, on all of them in one phase. Returns the deck,
    the supply nets of both dies and the tone's smallest peak to peak over the sources (V)."""
    sources = supply_noise.supply_sources(deck_text)
    nets = {side: [net for _, net, owner in sources if owner == side] for side in ("tx", "rx")}
    chosen = [name for name, _, owner in sources if owner == die]
    if not chosen or not nets["tx"] or not nets["rx"]:
        fail(f"the lane deck has no supply source of the {die.upper()} die, or none of the other")
    tone = None
    if tone_frequency is not None:
        tone = (tone_frequency, float(supply_noise.generator(seed, "tone").uniform(0.0, 2 * np.pi)))
    waveforms, tone_pp = {}, []
    for name in chosen:
        shape = supply_noise.waveform(seed, name, stop, millivolts * 1e-3, tone=tone)
        waveforms[name] = (shape["times"], shape["values"])
        tone_pp.append(shape["tone_pp"])
        print(f"{BENCH}: {name} carries {millivolts:g} mV peak to peak from seed {seed}: noise "
              f"{shape['noise_pp'] * 1e3:.2f} mV" + (f", tone {shape['tone_pp'] * 1e3:.2f} mV at "
                                                     f"{tone_frequency / 1e6:.1f} MHz" if tone else ""), flush=True)
    return supply_noise.add_noise(deck_text, waveforms), nets, min(tone_pp)


def sampling_errors(data, aperture, window, vdd):
    """Each slicer's sampling instants against the data over the window, as timing.sampling_errors."""
    t = data["time"]
    crossings = all_crossings(t, data["v(xrx.ap)"] - data["v(xrx.an)"], 0.0)
    try:
        return {side: timing.sampling_errors(deck.crossings(t, data[vector], vdd / 2) + aperture, crossings, UI,
                                             *window)
                for side, vector in (("a", "v(xrx.ck)"), ("b", "v(xrx.ckb)"))}
    except ValueError as error:
        fail(str(error))


def segment_timing(data, aperture, start, segments, vdd):
    """Print each stretch of COMPARED_BITS compared bits of a longer run: the eye's centre, each
    slicer's sampling instant against it, the duty at the slicers and the clock pads' common mode.
    Returns the spread of each over the stretches."""
    t = data["time"]
    slicer = data["v(xrx.ap)"] - data["v(xrx.an)"]
    common = (data["v(rx_cp)"] + data["v(rx_cn)"]) / 2
    edges = {side: deck.crossings(t, data[vector], vdd / 2) for side, vector in (("a", "v(xrx.ck)"),
                                                                                 ("b", "v(xrx.ckb)"))}
    rows = []
    for index in range(segments):
        first = start + index * COMPARED_BITS * UI
        last = first + COMPARED_BITS * UI
        opening = eye.measure(t, slicer, UI, prbs(7, COMPARED_BITS + PERIOD_BITS), first, last, period=None)
        if opening.centre is None:
            fail(f"the eye is closed over stretch {index + 1}")
        centre = (first + opening.centre) % UI
        try:
            instants = {side: timing.phase(moments[(moments >= first) & (moments < last)] + aperture, UI)
                        for side, moments in edges.items()}
            duty = timing.duty_spacing(edges["a"], edges["b"], CLOCK_PERIOD, first, last)
        except ValueError as error:
            fail(str(error))
        level = float(np.mean(common[(t >= first) & (t < last)])) * 1e3
        rows.append({"centre": centre, "instants": instants, "duty": duty, "level": level,
                     "height": opening.height})
        misses = {side: (moment - centre + UI / 2) % UI - UI / 2 for side, moment in instants.items()}
        print(f"{BENCH}: bits {index * COMPARED_BITS} to {(index + 1) * COMPARED_BITS - 1}: eye "
              f"{opening.height * 1e3:.2f} mV centred at {centre * 1e12:.2f} ps, slicers A and B "
              f"{misses['a'] * 1e12:+.2f} and {misses['b'] * 1e12:+.2f} ps from it, duty {duty:.3f}%, clock pads' "
              f"common mode {level:.1f} mV", flush=True)
    try:
        spread = {"centre": timing.circular_spread([row["centre"] for row in rows], UI),
                  "instant": max(timing.circular_spread([row["instants"][side] for row in rows], UI)
                                 for side in "ab")}
    except ValueError as error:
        fail(str(error))
    spread["duty"] = float(np.ptp([row["duty"] for row in rows]))
    spread["level"] = rows[-1]["level"] - rows[0]["level"]
    return spread


def main():
    parser = argparse.ArgumentParser(description="The lane's model and the whole lane on transistors at one corner.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--twins", help="comma-separated cells (or 'all') to run as behavioural twins, outside signoff")
    parser.add_argument("--folder")
    parser.add_argument("--model", action="store_true", help="stop after the model: block runs, fit, training "
                                                             "and the skew sweep")
    parser.add_argument("--draw", type=int, default=deck.DRAW_SEED,
                        help=f"mismatch draw's seed, outside signoff (default the lane's own, {deck.DRAW_SEED})")
    parser.add_argument("--tone-ps", type=float,
                        help="peak phase modulation of the TX bench clock in the transistor deck (ps), outside "
                             "signoff; 0 runs the plain deck. Either records the edges for the jitter bench")
    parser.add_argument("--tone-mhz", type=float, default=100.0, help="modulation frequency (MHz)")
    parser.add_argument("--tone-seed", type=int, default=1, help="seed of the modulation's phase")
    parser.add_argument("--supply-noise", choices=("rx", "tx"),
                        help="band-limited noise on every supply of one die in the transistor deck; the TX run "
                             "adds a tone at 1/(2 D)")
    parser.add_argument("--noise-seed", type=int, default=NOISE_SEED, help="seed of the supply noise")
    parser.add_argument("--noise-mvpp", type=float, default=NOISE_MVPP,
                        help="peak to peak of each supply's noise over the run (mV)")
    parser.add_argument("--noise-tone-mhz", type=float, help="the TX run's tone (MHz), in place of 1/(2 D)")
    parser.add_argument("--no-plain", action="store_true",
                        help="leave out the plain deck that a noise run's excursion is read against")
    parser.add_argument("--compared-bits", type=int, default=COMPARED_BITS,
                        help=f"bits compared, a multiple of {COMPARED_BITS}; a longer run reports each stretch "
                             f"of {COMPARED_BITS}")
    args = parser.parse_args()
    if args.compared_bits < COMPARED_BITS or args.compared_bits % COMPARED_BITS:
        fail(f"the bits compared must be a multiple of {COMPARED_BITS}")
    if args.supply_noise and args.tone_ps is not None:
        fail("the supply noise and the clock tone are separate runs")
    if args.supply_noise and (args.noise_seed < 0 or not args.noise_mvpp > 0):
        fail("the supply noise needs a seed of 0 or more and a positive peak to peak")
    if args.noise_tone_mhz is not None and (args.supply_noise != "tx" or not args.noise_tone_mhz > 0):
        fail("the noise tone belongs to a TX noise run and needs a positive frequency")
    compared = args.compared_bits
    started = time.time()
    twins = deck.CELLS if args.twins == "all" else [name for name in (args.twins or "").split(",") if name]
    run = deck.setting(args.corner, args.folder or ROOT / "build" / "dev" / BENCH / args.corner,
                       wirescale=args.wirescale, twins=twins)
    vdd = run.vdd
    deck.kit_cells(run)
    draw = deck.mismatch_draw(args.draw)
    print(f"{BENCH}: corner {run.corner}, vdd {vdd} V, mismatch draw {args.draw} over {len(draw)} devices",
          flush=True)

    # Draw the tone's phase. Block runs, fit and training keep the clean clock, so the codes are
    # the plain lane's.
    tone = None
    if args.tone_ps is not None:
        if "SIGNOFF_HEADER" in os.environ:
            fail("the tone options are for runs outside signoff")
        if args.tone_ps < 0 or args.tone_mhz <= 0:
            fail("the tone needs an amplitude of 0 or more and a positive frequency")
        phase = float(np.random.default_rng(args.tone_seed).uniform(0.0, 2 * np.pi))
        if args.tone_ps > 0:
            tone = (args.tone_ps * 1e-12, args.tone_mhz * 1e6, phase)
            print(f"{BENCH}: TX bench clock in the transistor deck moved by {args.tone_ps:g} ps at "
                  f"{args.tone_mhz:g} MHz, phase {phase:.4f} rad from seed {args.tone_seed}", flush=True)

    # Model: block runs, fit, training. The model bench reports a training that never
    # finishes as a figure; the lane can't run without its codes.
    measured, parameters, training, model_height, model_miss = model_part(run, draw)
    if args.model:
        print(f"delay_range_ps = {delay_range(measured) * 1e12:.2f}")
    if training.figures.get("train_done") != 1:
        cause = training.figures.get("cause")
        if not args.model:
            fail(f"training did not finish: cause {cause}; see {run.folder / 'training'}")
        print(f"{BENCH}: training did not finish at {run.corner}: cause {cause}", flush=True)
        print("train_done = 0")
        print(f"cpu_seconds = {train.cpu_seconds():.0f}")
        return
    codes = {name: int(training.figures[name]) for name in
             ("trim_a_code", "trim_b_code", "delay_code", "duty_code", "rp_code", "slip", "tx_word_phase",
              "rx_word_phase")}
    print(f"{BENCH}: trained in {training.figures['train_word_clocks']:.0f} word clocks: trims "
          f"{codes['trim_a_code']} and {codes['trim_b_code']}, delay code {codes['delay_code']}, duty code "
          f"{codes['duty_code']}, Rp code "
          f"{codes['rp_code']}, slip {codes['slip']}, model eye {model_height * 1e3:.1f} mV", flush=True)
    print(f"train_word_clocks = {training.figures['train_word_clocks']:.0f}")
    print(f"train_done = {training.figures['train_done']:.0f}")
    for name in ("trim_a_code", "trim_b_code", "delay_code", "duty_code", "rp_code", "slip"):
        print(f"{name} = {codes[name]}")
    print(f"model_eye_mv = {model_height * 1e3:.2f}")

    # Clock-to-data delay D of the model at the trained codes
    try:
        delay = clock_delay.from_file(run.folder / "model.params", codes["delay_code"], codes["duty_code"])
    except ValueError as error:
        fail(str(error))
    print(f"clock_to_data_delay_ps = {delay['delay_ps']:.2f}")
    print(f"clock_to_data_edges_ui = {delay['edges_ui']}")
    if args.model:
        for phase, clocks in train.phase_word_clocks(run.folder / "training" / "train.trace", training.log).items():
            print(f"train_{phase}_word_clocks = {clocks}")
        worst, trained = skew_sweep(run, measured)
        print(f"skew_runs = {SKEWS}")
        print(f"skew_trained = {trained}")
        print(f"skew_phase_error_ps = {worst * 1e12:.2f}")
        print(f"{BENCH}: model bench done in {time.time() - started:.0f} s wall", flush=True)
        print(f"cpu_seconds = {train.cpu_seconds():.0f}")
        return

    # Lane deck with the trained codes
    order = [tuple(slot) for slot in measured["transmit"]["serial_order"]]
    launch = measured["tx_clock"]["ck4_phase_ps"] * 1e-12 + LAUNCH_AFTER_CK4
    victim_phase = measured["transmit"]["driver_edge_phase_ps"] * 1e-12
    stop = IDLE_RELEASE + (WARMUP_BITS + 2 + PIPELINE_BITS + compared + 8) * UI + TAIL
    count = int(stop / WORD_PERIOD) + 2
    sequence = prbs(7, 4 * count + 16)
    quarter = words.streams(sequence, order, count)
    release = measured["rx_clock"]["reset_release_ps"] * 1e-12
    deck_text, aggressor_start = lane_deck(run, draw, quarter, launch, victim_phase, len(sequence), codes, release,
                                           vdd, tone)
    vectors = ["v(ck4)", "v(ck4r)", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "v(xrx.ap)", "v(xrx.an)",
               "v(xrx.ck)", "v(xrx.ckb)", "v(xrx.ckr)", "v(rx_cp)", "v(rx_cn)", "i(vtx)", "i(vrx)", "i(vtxc)",
               "i(vrxc)"]
    progress = 2e-9 if args.supply_noise or compared > COMPARED_BITS else None
    if args.tone_ps is not None:
        vectors += ["v(xtx.ck8)", "v(xtx.ck8b)"] + [f"v(d{index})" for index in range(4)]
        progress = 2e-9

    # Add the noise, and run the plain deck first for the excursion's reference
    plain = None
    if args.supply_noise:
        tone_frequency = None
        if args.supply_noise == "tx":
            if delay["edges_ui"] < 1:
                fail("the clock-to-data delay is under one UI, so the TX run has no tone")
            tone_frequency = (args.noise_tone_mhz * 1e6 if args.noise_tone_mhz is not None
                              else 1 / (2 * delay["edges_ps"] * 1e-12))
        try:
            noisy_text, supply_nets, tone_pp = noisy_deck(deck_text, args.supply_noise, args.noise_seed,
                                                          args.noise_mvpp, stop, tone_frequency)
        except ValueError as error:
            fail(str(error))
        noise_vectors = [f"v({net})" for side in ("tx", "rx") for net in supply_nets[side]]
        if not args.no_plain:
            plain = deck.simulate(run, "lane_plain", deck_text, stop, vectors, bench=BENCH, progress=progress)
        deck_text = noisy_text
        vectors = vectors + noise_vectors
    data = deck.simulate(run, "lane", deck_text, stop, vectors, bench=BENCH, progress=progress)

    # Compare the bits after the warm-up, on word boundaries
    receiver = words.receiver_order(parameters["values"])
    ck4r_rises = deck.crossings(data["time"], data["v(ck4r)"], vdd / 2)
    received, moments = words.received_bits(data, ck4r_rises, receiver, vdd)
    first = int(np.searchsorted(moments, IDLE_RELEASE + (WARMUP_BITS + 2 + PIPELINE_BITS) * UI, side="right"))
    if moments.size - first < compared:
        fail(f"only {moments.size - first} bits after the warm-up")
    ck4_rises = deck.crossings(data["time"], data["v(ck4)"], vdd / 2)
    sent_offset = words.sent_word_offset(launch, ck4_rises, WORD_PERIOD, codes["tx_word_phase"])
    received_offset = words.received_word_offset(codes["rx_word_phase"], codes["slip"])
    window = received[first:first + compared]
    free = bitcompare.compare(sequence, window)
    result = bitcompare.compare(sequence, window, lags=words.aligned_lags(
        sequence.size - compared, sent_offset, received_offset, first))
    print(f"{BENCH}: {result.errors} errors at the word-aligned lag {result.lag}, {free.errors} at the best lag "
          f"{free.lag} ({(free.lag - result.lag) % 16} bits off a word boundary)", flush=True)

    # Measure the eye at the slicer input over the same bits
    slicer = data["v(xrx.ap)"] - data["v(xrx.an)"]
    rough_start = IDLE_RELEASE + (WARMUP_BITS + 2) * UI
    rough = eye.measure(data["time"], slicer, UI, sequence, rough_start, rough_start + COMPARED_BITS * UI,
                        period=None)
    start = rough_start + (result.lag - rough.lag) * UI
    if start + rough.phase - 2 * UI < IDLE_RELEASE + WARMUP_BITS * UI:
        fail("the compared bits reach into the warm-up")
    stop_window = start + compared * UI
    if stop_window + UI > data["time"][-1]:
        fail("the run ends inside the compared window")
    opening = eye.measure(data["time"], slicer, UI, sequence, start, stop_window, period=PERIOD_BITS)
    if opening.centre is None:
        fail("the transistor eye is closed")
    centre = (start + opening.centre) % UI

    # The trained sampling instants against the transistor eye's centre
    aperture = parameters["values"]["slicer_aperture_ps"] * 1e-12
    inside = (data["time"] > start) & (data["time"] < stop_window)
    misses = [words.phase_miss(deck.crossings(data["time"][inside], data[vector][inside], vdd / 2) + aperture,
                               centre, UI) for vector in ("v(xrx.ck)", "v(xrx.ckb)")]
    phase_error = worse_miss(*misses)
    if args.tone_ps is not None:
        record_edges(run, data, ck4_rises, aperture, (start, stop_window), tone, vdd)

    # Each slicer's sampling instant against the data, and against the plain deck's
    errors = sampling_errors(data, aperture, (start, stop_window), vdd)
    try:
        excursions = {side: timing.excursion(errors[side]) for side in "ab"}
        if plain is not None:
            plain_errors = sampling_errors(plain, aperture, (start, stop_window), vdd)
            plain_excursions = {side: timing.excursion(plain_errors[side]) for side in "ab"}
            own = {side: timing.paired_excursion(plain_errors[side], errors[side], UI) for side in "ab"}
    except ValueError as error:
        fail(str(error))

    # The model's eye over the same bits
    model_time, model_slicer, model_edges = replay(run, measured, codes, quarter, launch,
                                                   (start - 3 * UI, stop_window + 3 * UI))
    model_opening = eye.measure(model_time, model_slicer, UI, sequence, start, stop_window, period=None)
    model_error = 100.0 * (model_opening.height - opening.height) / opening.height
    model_received, _ = words.received_bits_from_edges(model_edges, receiver)
    model_window = model_received[first:first + compared]
    model_result = bitcompare.compare(sequence, model_window, lags=words.aligned_lags(
        sequence.size - compared, words.sent_word_offset(launch, model_edges["tx"], WORD_PERIOD,
                                                              codes["tx_word_phase"]), received_offset, first))

    # Check that the forwarded clock had settled when the divider started and the warm-up ended
    settling = forwarded_clock(data, measured["rx_clock"]["reset_crossing_ps"] * 1e-12,
                               IDLE_RELEASE + WARMUP_BITS * UI, (start, stop_window), vdd)

    # Integrate every supply over the window
    spent = {source: energy.supply_energy(data["time"], data[f"i({source})"], vdd, start, stop_window)
             for source in ("vtx", "vrx", "vtxc", "vrxc")}
    data_tx = spent["vtx"] - spent["vtxc"]
    per_bit, clock_lane, bundle = energy.lane_split(spent, compared)
    print(f"{BENCH}: energy a bit {data_tx / compared * 1e15:.1f} fJ TX, {spent['vrx'] / compared * 1e15:.1f} "
          f"fJ RX, {spent['vtxc'] / compared * 1e15:.1f} fJ in the TX clock lane and "
          f"{spent['vrxc'] / compared * 1e15:.1f} fJ on the RX clock rail", flush=True)

    # Count aggressor edges that reach the victim's far end inside the window
    edges = {}
    for pair, order_of in (("a", 9), ("b", 11)):
        pattern = prbs(order_of, len(sequence))
        changes = np.nonzero(np.diff(pattern))[0] + 1
        arrival = aggressor_start + changes * UI + ROUTE_FLIGHT
        edges[pair] = int(np.count_nonzero((arrival >= start + opening.phase - UI / 2) &
                                           (arrival < stop_window + opening.phase - UI / 2)))

    # Residual offset of each slicer at its trained trim
    residual = offsets.residual_offsets(run, draw, codes["trim_a_code"], codes["trim_b_code"])

    window_mask = (data["time"] > start - 2 * UI) & (data["time"] < stop_window + 2 * UI)
    np.savez(run.folder / "eye.npz", time=data["time"][window_mask], slicer=slicer[window_mask], start=start,
             phase=opening.centre, ui=UI, bits=compared,
             title=f"Slicer input eye, lane bench at {run.corner}, {compared} bits (schematic)")

    # Stretches of a longer run
    spread = None
    if compared > COMPARED_BITS:
        spread = segment_timing(data, aperture, start, compared // COMPARED_BITS, vdd)
    print(f"{BENCH}: done in {time.time() - started:.0f} s wall", flush=True)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"word_offset_bits = {(free.lag - result.lag) % 16}")
    print(f"model_errors = {model_result.errors}")
    print(f"agg_a_edges = {edges['a']}")
    print(f"agg_b_edges = {edges['b']}")
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.3f}")
    print(f"eye_first_period_mv = {opening.first_height * 1e3:.2f}")
    print(f"eye_last_period_mv = {opening.last_height * 1e3:.2f}")
    print(f"model_eye_window_mv = {model_opening.height * 1e3:.2f}")
    print(f"model_eye_error_pct = {model_error:.2f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"phase_error_a_ps = {misses[0] * 1e12:.2f}")
    print(f"phase_error_b_ps = {misses[1] * 1e12:.2f}")
    print(f"offset_residual_a_mv = {residual['a']:.2f}")
    print(f"offset_residual_b_mv = {residual['b']:.2f}")
    print(f"energy_pj_per_bit = {per_bit * 1e12:.4f}")
    print(f"energy_bundle_pj_per_bit = {bundle * 1e12:.4f}")
    print(f"energy_clock_lane_pj_per_bit = {clock_lane * 1e12:.4f}")
    print(f"clock_settle_release_ps = {settling['release'] * 1e12:.2f}")
    print(f"clock_settle_warmup_ps = {settling['warmup'] * 1e12:.2f}")
    print(f"sampling_excursion_ps = {worse_miss(excursions['a'], excursions['b']) * 1e12:.2f}")
    print(f"sampling_excursion_a_ps = {excursions['a'] * 1e12:.2f}")
    print(f"sampling_excursion_b_ps = {excursions['b'] * 1e12:.2f}")
    if args.supply_noise:
        for side in ("tx", "rx"):
            applied = max(supply_noise.peak_to_peak(data["time"], data[f"v({net})"], 0.0, stop)
                          for net in supply_nets[side])
            print(f"supply_noise_{side}_mvpp = {applied * 1e3:.2f}")
        if args.supply_noise == "tx":
            print(f"supply_noise_tone_mhz = {tone_frequency / 1e6:.1f}")
            print(f"supply_noise_tone_mvpp = {tone_pp * 1e3:.2f}")
    if plain is not None:
        print(f"sampling_excursion_plain_ps = {worse_miss(plain_excursions['a'], plain_excursions['b']) * 1e12:.2f}")
        print(f"sampling_excursion_noise_ps = {worse_miss(own['a'], own['b']) * 1e12:.2f}")
    if spread is not None:
        print(f"stretches = {compared // COMPARED_BITS}")
        print(f"stretch_eye_centre_ps = {spread['centre'] * 1e12:.2f}")
        print(f"stretch_sampling_instant_ps = {spread['instant'] * 1e12:.2f}")
        print(f"stretch_duty_pct = {spread['duty']:.3f}")
        print(f"stretch_common_mode_mv = {spread['level']:.1f}")
    print(f"cpu_seconds = {train.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
