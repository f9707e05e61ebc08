"""PRBS31 run measurement tests"""

import math

import numpy as np
import pytest

import prbs31
from measure.prbs import prbs

FIGURES = {name: 0 for name in prbs31.FIGURES}


def log_text(figures=None, instants=None, scans=None):
    figures = dict(FIGURES, **(figures or {}))
    instants = instants or {"a": (120.0, -110.0), "b": (115.0, -118.0)}
    scans = scans or {side: [(-5.0, 10.0, -9.0), (0.0, 20.0, -18.0), (5.0, 9.0, -8.0)] for side in "ab"}
    lines = ["model: input stage step response settles within 766 ps", "prbs31_tb: done after 1190 word clocks"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    for side in "ab":
        lines.append(f"instant {side} {instants[side][0]} {instants[side][1]}")
        lines += [f"scan {side} {offset} {one} {zero}" for offset, one, zero in scans[side]]
    return "\n".join(lines) + "\n"


def packed(bits):
    return (np.asarray(bits).reshape(-1, 16).astype(np.int64) << np.arange(16)).sum(axis=1)


# Bound from the bits compared

def test_bound_with_no_error_is_three_over_the_bits():
    assert prbs31.rate_bound(0, 1_000_000) == pytest.approx(2.9957e-6, rel=1e-4)


def test_bound_with_one_error_follows_the_poisson_table():
    assert prbs31.rate_bound(1, 1_000_000) == pytest.approx(4.7439e-6, rel=1e-4)


def test_bound_holds_for_many_errors():
    assert prbs31.rate_bound(5000, 1_000_000) == pytest.approx((5000 + 1.645 * math.sqrt(5000)) / 1e6, rel=2e-3)


@pytest.mark.parametrize("errors, bits", [(-1, 100), (0, 0), (1.5, 100), (101, 100)])
def test_bound_refuses_impossible_counts(errors, bits):
    with pytest.raises(ValueError):
        prbs31.rate_bound(errors, bits)


# Gaussian tail and its inverse

def test_tail_known_values():
    assert prbs31.log10_tail(0.0) == pytest.approx(math.log10(0.5), abs=1e-12)
    assert prbs31.log10_tail(10.0) == pytest.approx(math.log10(7.6198530e-24), abs=1e-6)
    assert prbs31.log10_tail(-1.0) == pytest.approx(math.log10(0.8413447), abs=1e-6)


def test_tail_is_continuous_where_the_series_takes_over():
    below = prbs31.log10_tail(30.0 - 1e-9)
    above = prbs31.log10_tail(30.0)
    assert above == pytest.approx(below, abs=1e-5)
    assert prbs31.log10_tail(40.0) == pytest.approx(-349.43, abs=0.01)


def test_inverse_tail_at_1e_12():
    assert prbs31.inverse_tail(1e-12) == pytest.approx(7.0345, abs=1e-3)


# Estimate from the margins

def test_estimate_from_the_voltage_margin():
    result = prbs31.estimate(7.0345, 100.0, 1.0, 0.5)
    assert result["q_voltage"] == pytest.approx(7.0345) and result["log10_rate"] == pytest.approx(-12.0, abs=1e-3)


def test_estimate_from_the_timing_margin():
    result = prbs31.estimate(100.0, 3.51725, 1.0, 0.5)
    assert result["q_timing"] == pytest.approx(7.0345) and result["log10_rate"] == pytest.approx(-12.0, abs=1e-3)


def test_estimate_adds_both_tails():
    result = prbs31.estimate(7.0345, 3.51725, 1.0, 0.5)
    assert result["log10_rate"] == pytest.approx(-12.0 + math.log10(2.0), abs=1e-3)


@pytest.mark.parametrize("voltage, timing, noise, jitter", [(-5.0, 20.0, 1.0, 0.5), (5.0, -20.0, 1.0, 0.5),
                                                           (5.0, 20.0, 0.0, 0.5), (5.0, 20.0, 1.0, 0.0)])
def test_estimate_refuses_a_closed_eye_or_no_noise(voltage, timing, noise, jitter):
    with pytest.raises(ValueError):
        prbs31.estimate(voltage, timing, noise, jitter)


# Eye of a slicer from its scan

def test_open_span_places_unequal_ends():
    offsets = np.arange(-10.0, 10.1, 2.0)
    profile = np.minimum(offsets + 7.0, 3.0 - offsets)
    early, late = prbs31.open_span(offsets, profile)
    assert early == pytest.approx(-7.0) and late == pytest.approx(3.0)
    early, late = prbs31.open_span(offsets, profile[::-1])
    assert early == pytest.approx(-3.0) and late == pytest.approx(7.0)


def test_open_span_fails_when_the_eye_stays_open_or_is_closed():
    offsets = np.arange(-4.0, 4.1, 2.0)
    with pytest.raises(ValueError):
        prbs31.open_span(offsets, np.array([1.0, 2.0, 3.0, 2.0, -1.0]))
    with pytest.raises(ValueError):
        prbs31.open_span(offsets, np.array([-1.0, 2.0, -3.0, 2.0, -1.0]))
    with pytest.raises(ValueError):
        prbs31.open_span(np.arange(1.0, 6.0), np.array([-1.0, 2.0, 3.0, 2.0, -1.0]))


def test_slicer_eye_takes_the_nearer_level_against_the_threshold():
    offsets = np.arange(-20.0, 20.1, 2.5)
    ones = 100.0 - 10.0 * np.abs(offsets + 2.0)
    zeros = -(80.0 - 8.0 * np.abs(offsets - 1.0))
    eye = prbs31.slicer_eye((80.0, -72.0), np.column_stack([offsets, ones, zeros]), 62.5)
    assert eye["height_mv"] == pytest.approx(152.0)
    assert eye["voltage_margin_mv"] == pytest.approx(72.0)
    assert eye["early_ps"] == pytest.approx(9.0) and eye["late_ps"] == pytest.approx(8.0)
    assert eye["timing_margin_ps"] == pytest.approx(8.0)
    # ones less zeros, 180 - 10|x + 2| - 8|x - 1|, closes at -32/3 and +28/3 ps
    assert eye["width_ui"] == pytest.approx(20.0 / 62.5)


def test_worst_picks_the_largest_rate_in_either_order():
    low, high = {"side": "a", "log10_rate": -600.0}, {"side": "b", "log10_rate": -550.0}
    assert prbs31.worst([low, high], "log10_rate")["side"] == "b"
    assert prbs31.worst([high, low], "log10_rate")["side"] == "b"
    with pytest.raises(ValueError):
        prbs31.worst([], "log10_rate")


# Payload comparison

def prbs_words(count):
    return packed(prbs(31, 16 * count))


def unused_word(words):
    return next(value for value in range(0x10000) if value not in set(int(word) for word in words))


def test_clean_streams_pair_one_for_one_and_leave_the_tail_in_flight():
    accepted = prbs_words(300)
    result = prbs31.compare_streams(accepted, accepted[:295], 290)
    assert {key: result[key] for key in ("words", "bits", "bit_errors", "word_errors", "dropped", "repeated",
                                         "extra", "in_flight")} == \
        {"words": 295, "bits": 4720, "bit_errors": 0, "word_errors": 0, "dropped": 0, "repeated": 0, "extra": 0,
         "in_flight": 5}
    assert result["events"] == []


def test_a_dropped_a_repeated_and_an_extra_word_are_counted_as_such():
    accepted = prbs_words(300)
    extra = unused_word(accepted)
    delivered = np.concatenate([accepted[:50], accepted[51:120], [accepted[119]], accepted[120:200], [extra],
                                accepted[200:290]])
    result = prbs31.compare_streams(accepted, delivered, 290)
    assert (result["dropped"], result["repeated"], result["extra"], result["word_errors"]) == (1, 1, 1, 0)
    assert result["words"] == 289 and result["bit_errors"] == 0 and result["in_flight"] == 10
    assert any("accepted words 50 to 50 skipped" in event for event in result["events"])


def test_the_same_faults_in_the_other_order_count_the_same():
    accepted = prbs_words(300)
    extra = unused_word(accepted)
    delivered = np.concatenate([accepted[:40], [extra], accepted[40:150], [accepted[149]], accepted[150:250],
                                accepted[251:290]])
    result = prbs31.compare_streams(accepted, delivered, 290)
    assert (result["dropped"], result["repeated"], result["extra"], result["word_errors"]) == (1, 1, 1, 0)


def test_a_wrong_word_counts_its_bits_and_nothing_else():
    accepted = prbs_words(200)
    delivered = accepted.copy()
    delivered[100] ^= 0x8421
    result = prbs31.compare_streams(accepted, delivered, 200)
    assert (result["word_errors"], result["bit_errors"], result["dropped"], result["repeated"], result["extra"]) == \
        (1, 4, 0, 0, 0)
    assert result["words"] == 200


def test_wrong_words_side_by_side_pair_in_order():
    accepted = prbs_words(200)
    delivered = accepted.copy()
    delivered[160:163] ^= 0x0001
    result = prbs31.compare_streams(accepted, delivered, 200)
    assert (result["word_errors"], result["bit_errors"], result["dropped"], result["extra"]) == (3, 3, 0, 0)


def test_a_run_delivered_again_is_repeated_word_by_word():
    accepted = prbs_words(300)
    delivered = np.concatenate([accepted[:100], accepted[90:100], accepted[100:300]])
    result = prbs31.compare_streams(accepted, delivered, 300)
    assert (result["repeated"], result["dropped"], result["extra"], result["word_errors"]) == (10, 0, 0, 0)


def test_two_words_swapped_are_one_repeated_and_none_dropped():
    accepted = prbs_words(200)
    delivered = np.concatenate([accepted[:110], [accepted[111], accepted[110]], accepted[112:]])
    result = prbs31.compare_streams(accepted, delivered, 200)
    assert (result["repeated"], result["dropped"], result["extra"], result["word_errors"]) == (1, 0, 0, 0)


def test_a_word_held_in_place_of_the_next_is_repeated_and_the_next_dropped():
    accepted = prbs_words(200)
    delivered = np.concatenate([accepted[:150], [accepted[149]], accepted[151:]])
    result = prbs31.compare_streams(accepted, delivered, 200)
    assert (result["repeated"], result["dropped"], result["word_errors"], result["extra"]) == (1, 1, 0, 0)


def test_a_wrong_word_beside_a_drop_pairs_with_its_nearer_word():
    accepted = prbs_words(100)
    delivered = np.concatenate([accepted[:50], [accepted[51] ^ 0x0004], accepted[52:]])
    result = prbs31.compare_streams(accepted, delivered, 100)
    assert (result["dropped"], result["word_errors"], result["bit_errors"], result["extra"]) == (1, 1, 1, 0)


def test_a_garbled_stream_is_wrong_word_for_word():
    accepted = prbs_words(120)
    result = prbs31.compare_streams(accepted, accepted ^ 0x0100, 120)
    assert (result["word_errors"], result["bit_errors"], result["dropped"], result["extra"]) == (120, 120, 0, 0)


def test_words_missing_before_the_cut_are_dropped_and_after_it_in_flight():
    accepted = prbs_words(200)
    result = prbs31.compare_streams(accepted, accepted[:185], 190)
    assert (result["dropped"], result["in_flight"], result["words"]) == (5, 10, 185)


def test_an_extra_word_ahead_of_the_stream_is_extra():
    accepted = prbs_words(100)
    delivered = np.concatenate([[unused_word(accepted)], accepted])
    result = prbs31.compare_streams(accepted, delivered, 100)
    assert (result["extra"], result["dropped"], result["words"]) == (1, 0, 100)


def test_nothing_delivered_drops_the_whole_run():
    accepted = prbs_words(50)
    result = prbs31.compare_streams(accepted, np.array([], dtype=np.int64), 40)
    assert (result["dropped"], result["in_flight"], result["words"]) == (40, 10, 0)


@pytest.mark.parametrize("accepted, delivered, cut", [([0, 1, 2], [0, 0x10000], 3), ([0, 1, 2], [0, -1], 3),
                                                      ([0, 1, 2], [0, 1], 0), ([0, 1, 2], [0, 1], 4),
                                                      ([], [0], 1), ([0, 1, 2], [0, 1], 1.5)])
def test_compare_refuses_bad_input(accepted, delivered, cut):
    with pytest.raises(ValueError):
        prbs31.compare_streams(np.array(accepted), np.array(delivered), cut)


def test_pair_gap_takes_the_fewest_unpaired_then_the_fewest_bits():
    assert prbs31.pair_gap([0x00F0], [0x0F00, 0x00F1]) == [(0, 1)]
    assert prbs31.pair_gap([0x0F01, 0x00F0], [0x0F00, 0x00F1, 0x1234]) == [(0, 0), (1, 1)]
    assert prbs31.pair_gap([], [1, 2]) == []


def test_place_words_places_only_words_in_a_matching_pair():
    accepted = prbs_words(50)
    delivered = np.concatenate([accepted[:5], [accepted[5] ^ 1], accepted[6:10]])
    placed = prbs31.place_words(accepted, delivered)
    assert placed.tolist() == [0, 1, 2, 3, 4, -1, 6, 7, 8, 9]


# Framing overhead

def framing(kinds, first=1000):
    clocks = [first + index for index, kind in enumerate(kinds) if kind == "P"]
    return first, kinds, np.array(clocks)


SESSIONS = "L" * 8 + "S" + "H" + "P" * 255 + "H" + "P" * 10 + "E" + "-" * 20 + "L" * 8 + "S" + "H" + "P" * 5


def test_overhead_splits_the_span_from_the_first_sop():
    first, kinds, clocks = framing(SESSIONS)
    result = prbs31.framing_overhead(first, kinds, clocks, 270, 0)
    assert (result["word_clocks"], result["payload"], result["headers"], result["starts"], result["bursts"]) == \
        (304, 270, 3, 10, 21)
    assert (result["ends"], result["sessions"], result["spans"]) == (1, 2, [31])
    assert result["delivered_share"] == pytest.approx(270 / 304)
    assert result["headers_share"] + result["starts_share"] + result["bursts_share"] + \
        result["delivered_share"] == pytest.approx(1.0)


def test_overhead_ends_at_the_run_s_last_word_and_counts_drops_apart():
    first, kinds, clocks = framing(SESSIONS)
    result = prbs31.framing_overhead(first, kinds, clocks, 265, 2)
    assert (result["word_clocks"], result["payload"], result["delivered"], result["ends"]) == (268, 265, 263, 0)
    assert result["dropped_share"] == pytest.approx(2 / 268)
    assert result["spans"] == [] and result["span_most"] == 0


def test_overhead_refuses_a_record_that_disagrees_with_the_words():
    first, kinds, clocks = framing(SESSIONS)
    with pytest.raises(ValueError):
        prbs31.framing_overhead(first, kinds, clocks[1:], 260, 0)
    with pytest.raises(ValueError):
        prbs31.framing_overhead(first, kinds.replace("S", "L"), clocks, 270, 0)
    with pytest.raises(ValueError):
        prbs31.framing_overhead(first, kinds, clocks, 271, 0)
    with pytest.raises(ValueError):
        prbs31.framing_overhead(first, kinds, clocks, 270, 271)


def test_designed_overhead_is_one_header_a_block_and_a_lead_and_sop_a_session():
    design = prbs31.designed_overhead(256, 8, 10_000)
    assert design["headers_share"] == pytest.approx(1 / 256)
    assert (design["start_words"], design["starts_share"]) == (9, pytest.approx(9e-4))
    assert design["share"] == pytest.approx(1 / 256 + 9e-4)
    with pytest.raises(ValueError):
        prbs31.designed_overhead(256, 8, 0)


def test_block_and_lead_come_from_the_package(tmp_path):
    assert prbs31.read_package() == (256, 8)
    garbled = tmp_path / "link_pkg.sv"
    garbled.write_text(prbs31.PACKAGE.read_text().replace("BLOCK_WORDS = 256", "BLOCK_WORDS = 0x100"))
    with pytest.raises(ValueError, match="BLOCK_WORDS"):
        prbs31.read_package(garbled)


# Judging a corner

PASSING = {"loss_register": 0, "losses_seen": 0, "bursts": 6, "recentre_interval": 10_000, "end_words": 6,
           "tx_sessions": 7, "rx_sessions": 7, "final_state": 6, "final_step": 3}
CLEAN = {"dropped": 0, "repeated": 0, "extra": 0}
SPAN = {"word_clocks": 66_000}


def test_judge_passes_a_clean_run():
    assert prbs31.judge(PASSING, CLEAN, SPAN, 10_000) == []


@pytest.mark.parametrize("figures, compared, words", [
    ({}, {"dropped": 2}, "2 payload words dropped"),
    ({}, {"repeated": 1}, "1 payload word repeated"),
    ({}, {"extra": 3}, "3 payload words delivered but never accepted"),
    ({"loss_register": 1, "losses_seen": 1, "tx_sessions": 8, "rx_sessions": 8}, {}, "losses of framing"),
    ({"bursts": 2, "end_words": 2, "tx_sessions": 3, "rx_sessions": 3}, {}, "fewer than 3"),
    ({"recentre_interval": 0}, {}, "reads 0"),
    ({"end_words": 5}, {}, "5 END words"),
    ({"tx_sessions": 8}, {}, "8 sessions sent and 7 taken"),
    ({"final_state": 8}, {}, "not in a payload session"),
    ({"final_step": 2}, {}, "not in a payload session")])
def test_judge_names_each_failure(figures, compared, words):
    reasons = prbs31.judge(dict(PASSING, **figures), dict(CLEAN, **compared), SPAN, 10_000)
    assert len(reasons) == 1 and words in reasons[0]


def test_verdict_says_plainly_that_a_run_failed():
    results = [{"corner": "tt", "reasons": []}, {"corner": "ss", "reasons": ["1 payload word dropped"]},
               {"corner": "ff", "reasons": ["2 payload words dropped", "1 payload word repeated", "3 bursts"]}]
    assert prbs31.verdict(results) == ("**The run failed.** At ss, 1 payload word dropped. At ff, 2 payload words "
                                       "dropped, 1 payload word repeated and 3 bursts. `make prbs31` exits with an "
                                       "error.")
    assert prbs31.verdict(results[:1]).startswith("The run passed.")


def test_sent_words_are_prbs31_bit_zero_first():
    bits = prbs(31, 16 * 40)
    prbs31.check_prbs31(packed(bits))
    reversed_words = packed(bits.reshape(-1, 16)[:, ::-1].reshape(-1))
    with pytest.raises(ValueError):
        prbs31.check_prbs31(reversed_words)


# Reading the testbench's output

def test_read_log_takes_figures_instants_and_scans():
    figures, instants, scans = prbs31.read_log(log_text({"bursts": 3, "ui_ps": 62.5}))
    assert figures["bursts"] == 3 and figures["ui_ps"] == 62.5
    assert instants["b"] == (115.0, -118.0) and scans["a"].shape == (3, 3) and scans["b"][1, 1] == 20.0


def test_read_log_fails_on_a_missing_figure():
    text = log_text().replace("bursts = 0\n", "")
    with pytest.raises(ValueError, match="bursts"):
        prbs31.read_log(text)


@pytest.mark.parametrize("old, new", [("bursts = 0", "bursts = x"), ("bursts = 0", "bursts = nan"),
                                      ("scan a 0.0 20.0 -18.0", "scan a 0.0 20.0"),
                                      ("scan b 5.0 9.0 -8.0", "scan b -5.0 9.0 -8.0"),
                                      ("instant a 120.0 -110.0", "instant a 120.0 -110.0\ninstant a 1 2")])
def test_read_log_fails_on_a_garbled_line(old, new):
    text = log_text()
    assert old in text
    with pytest.raises(ValueError):
        prbs31.read_log(text.replace(old, new))


def test_read_log_fails_on_a_repeated_figure():
    with pytest.raises(ValueError):
        prbs31.read_log(log_text() + "bursts = 0\n")


def test_word_files_read_and_refuse_garbled_lines(tmp_path):
    sent = tmp_path / "run.sent"
    sent.write_text("# index word_clock word\n0 1330 0000\n1 1331 7000\n")
    clocks, words = prbs31.read_words(sent)
    assert clocks.tolist() == [1330, 1331] and words.tolist() == [0x0000, 0x7000]
    for garbled in ("0 1330 0000\n2 1331 7000\n", "0 1330 0000\n1 1330 7000\n", "0 1330 00x0\n",
                    "0 0000\n", "", "0 -5 0000\n"):
        sent.write_text("# index word_clock word\n" + garbled)
        with pytest.raises(ValueError):
            prbs31.read_words(sent)
    with pytest.raises(OSError):
        prbs31.read_words(tmp_path / "absent.received")


def test_framing_record_reads_and_refuses_garbled_lines(tmp_path):
    record = tmp_path / "run.framing"
    record.write_text("# word_clock slot\n1320 L\n1321 S\n1322 H\n1323 P\n1324 -\n")
    assert prbs31.read_framing(record) == (1320, "LSHP-")
    for garbled in ("1320 L\n1322 S\n", "1320 X\n", "1320 LL\n", "1320\n", ""):
        record.write_text("# word_clock slot\n" + garbled)
        with pytest.raises(ValueError):
            prbs31.read_framing(record)
    with pytest.raises(OSError):
        prbs31.read_framing(tmp_path / "absent.framing")


# Figures of the noise bench

def test_noise_figures_are_read_by_name():
    text = "noise: corner tt\nslicer_noise_mv = 1.4057\nsampling_jitter_ps = 0.7308\nother = 3\n"
    assert prbs31.read_figures(text, ("slicer_noise_mv", "sampling_jitter_ps")) == {
        "slicer_noise_mv": 1.4057, "sampling_jitter_ps": 0.7308}


@pytest.mark.parametrize("text", ["slicer_noise_mv = 1.4\n", "slicer_noise_mv = 1.4\nsampling_jitter_ps = x\n",
                                  "slicer_noise_mv = 1.4\nsampling_jitter_ps = nan\n",
                                  "slicer_noise_mv = 1.4\nslicer_noise_mv = 1.5\nsampling_jitter_ps = 0.7\n"])
def test_missing_or_garbled_noise_figures_fail(text):
    with pytest.raises(ValueError):
        prbs31.read_figures(text, ("slicer_noise_mv", "sampling_jitter_ps"))
