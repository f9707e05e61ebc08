"""Link budget tests"""

import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "budget" / "link_budget.py"
SPEC = importlib.util.spec_from_file_location("link_budget", SCRIPT)
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

STATUS = re.compile(r"^  (\S+) .* (PASS|NO FIGURE|--|MISS(, listed in signoff/pending as \S+)?)$")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def test_eye_height_known_answer():
    # 200 * (1 - 0.20 - 0.05) - 2 * 8 = 134; a lost factor of 2 on the offset gives 142, a swapped sign 166
    assert budget.eye_height_mv(200.0, 0.20, 0.05, 8.0) == pytest.approx(134.0, abs=1e-9)
    assert budget.eye_height_mv(150.0, 0.25, 0.05, 8.0) == pytest.approx(89.0, abs=1e-9)


def test_droop_known_answer():
    # 1 - exp(-23 / 81) = 0.24720; swapping run and tau gives 0.97, doubling the run 0.43
    assert budget.droop_fraction(23, 81.0) == pytest.approx(0.247196, abs=1e-6)
    assert budget.droop_fraction(7, 80.5) == pytest.approx(0.083283, abs=1e-6)
    assert budget.droop_fraction(0, 80.5) == 0.0


def test_swing_and_isi_known_answer():
    assert budget.slicer_swing_mv(230.0, 1.02) == pytest.approx(234.6, abs=1e-9)
    assert budget.isi_fraction(197.0, 230.0) == pytest.approx(33.0 / 230.0, abs=1e-12)


def test_drift_known_answer():
    # (25.86 + 6.07) / 100 + 16.1 / 10000 = 0.32091 ps/us, so 4 ps lasts 12.46 us
    rate = budget.drift_rate_ps_per_us(25.86, 6.07, 100.0, 16.1, 10_000.0)
    assert rate == pytest.approx(0.32091, abs=1e-6)
    assert budget.drift_rate_ps_per_us(-25.86, 6.07, 100.0, 16.1, 10_000.0) == pytest.approx(rate, abs=1e-12)
    assert 4.0 / rate == pytest.approx(12.4645, abs=1e-3)


def test_delay_table_known_answer():
    table = {0: 100.0, 16: 132.0, 63: 250.0}
    assert budget.delay_at(table, 8) == pytest.approx(116.0, abs=1e-12)
    assert budget.delay_at(table, 16) == 132.0
    with pytest.raises(ValueError):
        budget.delay_at(table, 64)


def test_clock_to_data_delay_known_answer():
    # tt of the release: 23.286 + 208.807 + 7.907 - 2.5 - 31.25; a whole UI in place of half gives 175
    assert budget.clock_to_data_delay_ps(23.286, 208.807, 7.907, 2.5) == pytest.approx(206.25, abs=1e-9)
    assert budget.clock_to_data_delay_ps(0.0, 100.0, 0.0, 10.0, ui_ps=50.0) == pytest.approx(65.0, abs=1e-12)


@pytest.mark.parametrize("delay, edges", [(206.25, 187.5), (227.24, 250.0), (132.1, 125.0), (250.0, 250.0)])
def test_edge_delay_is_a_whole_number_of_ui(delay, edges):
    assert budget.edge_delay_ps(delay) == edges


def test_shared_gain_known_answers():
    # 2 at 1 / (2 D); 0.18 at 100 MHz and 0.88 at 500 MHz for 290 ps; 0.65 at 500 MHz for 210 ps
    assert budget.shared_gain(1 / (2 * 290e-12), 290.0) == pytest.approx(2.0, abs=1e-12)
    assert budget.shared_gain(100e6, 290.0) == pytest.approx(0.1820, abs=1e-4)
    assert budget.shared_gain(500e6, 290.0) == pytest.approx(0.8799, abs=1e-4)
    assert budget.shared_gain(500e6, 210.0) == pytest.approx(0.6478, abs=1e-4)
    assert budget.shared_gain(0.0, 290.0) == 0.0


def test_tail_q_known_answer():
    assert budget.tail_q(1e-12) == pytest.approx(7.0345, abs=1e-3)
    assert budget.tail_q(0.158655) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(ValueError):
        budget.tail_q(0.0)


def test_sampler_jitter_known_answer():
    # a 5 ps tone at 1 / (2 D) arrives as 10 ps; sqrt(0.3^2 + 2 * 0.2^2) = 0.4123 ps rms at Q 7
    tone, random = budget.sampler_jitter_ps(250.0, 5.0, 2e9, 0.2, 0.3, 7.0)
    assert tone == pytest.approx(10.0, abs=1e-9)
    assert random == pytest.approx(7.0 * 0.412311, abs=1e-5)


def test_each_corner_takes_its_own_jitter(monkeypatch):
    for order in ({"tt": 0.5, "ss": 2.0, "ff": 0.4}, {"ff": 2.0, "tt": 0.5, "ss": 0.4}):
        monkeypatch.setattr(budget, "SAMPLING_JITTER_PS", order)
        lines = {line.key: line for line in budget.timing_budget()}
        for name, rms in order.items():
            assert lines[f"timing.{name}.random"].value == pytest.approx(
                budget.tail_q(1e-12) * math.sqrt(rms ** 2 + 2 * 0.3 ** 2))
            terms = [lines[f"timing.{name}.{term}"].value for term in ("tone", "random", "supply_rx", "supply_tx")]
            half = budget.half_eye_ps(budget.CORNER_WIDTH_UI[name])
            assert lines[f"timing.{name}.spare"].value == pytest.approx(half - 18.25 - sum(terms))


def test_band_gain_known_answers():
    # 1 / (2 D) = 2 GHz for 250 ps lies in the band; for 187.5 ps it lies at 2.67 GHz, beyond it
    assert budget.band_gain(250.0, (1e6, 2e9)) == 2.0
    assert budget.band_gain(187.5, (1e6, 2e9)) == pytest.approx(2 * math.sin(math.pi * 2e9 * 187.5e-12), abs=1e-12)
    assert budget.band_gain(62.5, (1e6, 2e9)) == pytest.approx(0.7654, abs=1e-4)
    # the third peak of 1 ns lies at 2.5 GHz, inside a band from 2.2 to 2.6 GHz
    assert budget.band_gain(1000.0, (2.2e9, 2.6e9)) == 2.0
    assert budget.band_gain(0.0, (1e6, 2e9)) == 0.0
    with pytest.raises(ValueError):
        budget.band_gain(250.0, (2e9, 1e6))


def test_supply_terms_known_answers():
    # 0.36 ps/mV against -0.14 ps/mV's sign kept: |(-0.36) - (-0.014)| * 10 = 3.46; a sum would give 3.74
    assert budget.rx_supply_ps(-0.36, -0.014, 10.0) == pytest.approx(3.46, abs=1e-12)
    assert budget.rx_supply_ps(-0.014, -0.36, 10.0) == pytest.approx(3.46, abs=1e-12)
    # 0.082 ps/mV at D = 250 ps over 1 MHz to 2 GHz: 0.082 * 10 * 2 = 1.64
    assert budget.tx_supply_ps(-0.082, 10.0, 250.0, (1e6, 2e9)) == pytest.approx(1.64, abs=1e-12)
    assert budget.tx_supply_ps(0.082, 10.0, 250.0, (1e6, 1e8)) == pytest.approx(0.082 * 10 * 0.157, abs=1e-3)


def test_tolerated_tone_known_answers():
    # 1.14 ps spare at 100 MHz and D = 250 ps: 1.14 / 0.15692 = 7.265 ps
    assert budget.tolerated_tone_ps(1.14, 100e6, 250.0) == pytest.approx(7.2649, abs=1e-3)
    assert budget.tolerated_tone_ps(1.14, 2e9, 250.0) == pytest.approx(0.57, abs=1e-9)
    assert budget.tolerated_tone_ps(-0.5, 100e6, 250.0) == 0.0
    assert budget.tolerated_tone_ps(1.0, 4e9, 250.0) is None


def test_cpu_minutes():
    assert budget.cpu_minutes([60, 120, 30]) == pytest.approx(3.5, abs=1e-12)


def test_training_phases_must_account_for_the_total(monkeypatch):
    phases = {"wake": 50, "calibration": 50, "search": 300, "duty": 450, "align": 16, "check": 134}
    monkeypatch.setattr(budget, "TRAINING_WORD_CLOCKS", {"tt": 950, "ss": 1000})
    monkeypatch.setattr(budget, "TRAINING_PHASE_WORD_CLOCKS", {"tt": dict(phases, search=250), "ss": phases})
    lines = {line.key: line for line in budget.training_budget()}
    assert lines["training.unaccounted"].value == pytest.approx(0.0, abs=1e-12)
    assert lines["training.search"].value == 300
    monkeypatch.setattr(budget, "TRAINING_PHASE_WORD_CLOCKS", {"tt": phases, "ss": dict(phases, duty=380)})
    lines = {line.key: line for line in budget.training_budget()}
    assert lines["training.unaccounted"].value == pytest.approx(7.0, abs=1e-12)
    assert budget.judge(lines["training.unaccounted"], [])[0] == "MISS"


def test_half_eye_known_answer():
    assert budget.half_eye_ps(0.867) == pytest.approx(27.09375, abs=1e-9)


@pytest.mark.parametrize("values", [[0.93, -1.19, 0.16], [0.16, -1.19, 0.93], [-1.19, 0.93, 0.16]])
def test_largest_takes_the_magnitude_in_any_order(values):
    assert budget.largest(values) == 1.19


@pytest.mark.parametrize("values", [[0.083, 0.074], [0.074, 0.083]])
def test_largest_droop_in_both_orders(values):
    assert budget.largest(values) == 0.083


def test_lane_eye_takes_the_smaller(monkeypatch):
    for order in ({"ss": 150.0, "ss x2": 180.0}, {"ss x2": 150.0, "ss": 180.0}):
        monkeypatch.setattr(budget, "LANE_EYE_MV", order)
        lines = {line.key: line for line in budget.eye_budget()}
        assert lines["eye.lane_ss"].value == 150.0
        assert lines["eye.lane_budget"].limit == 150.0


def test_training_takes_the_slowest_corner(monkeypatch):
    for order in ({"tt": 1900, "ss": 2100}, {"tt": 2100, "ss": 1900}):
        monkeypatch.setattr(budget, "TRAINING_WORD_CLOCKS", order)
        lines = {line.key: line for line in budget.training_budget()}
        assert lines["training.measured"].value == 2100
        assert budget.judge(lines["training.measured"], []) == ("MISS", True)


@pytest.mark.parametrize("bound, value, status", [
    ("max", 7.9, "PASS"), ("max", 8.1, "MISS"), ("min", 8.1, "PASS"), ("min", 7.9, "MISS"),
])
def test_judge_and_margin(bound, value, status):
    line = budget.Line("eye.offset", "offset", value, "mV", 8.0, bound)
    assert budget.judge(line, []) == (status, status == "MISS")
    assert budget.margin(line) == pytest.approx(0.1 if status == "PASS" else -0.1, abs=1e-12)


def test_listed_miss_does_not_fail():
    line = budget.Line("ci.total", "total", 231.0, "CPU-min", 200.0, "max")
    assert budget.judge(line, ["ci.model_share", "ci.total"]) == ("MISS, listed in signoff/pending as ci.total", False)
    assert budget.judge(line, ["ci.*"]) == ("MISS, listed in signoff/pending as ci.*", False)
    assert budget.judge(line, ["ci.total_share"]) == ("MISS", True)


def test_missing_figure_is_no_pass():
    line = budget.Line("eye.crosstalk", "crosstalk", None, "%", 5.0, "max")
    assert budget.judge(line, []) == ("NO FIGURE", False)
    assert budget.margin(line) is None


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\n\nci.total  about 189 CPU-min\nlane:spec:flow_period  not built\n")
    assert budget.read_pending(pending) == ["ci.total", "lane:spec:flow_period"]


@pytest.mark.parametrize("row", ["ci.total", "ci.total  ", "  ci.total  indented", "ci,total  comma", "\u2014  dash"])
def test_garbled_pending_row_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(f"ci.model_share  over its share\n{row}\n")
    with pytest.raises(budget.PendingError, match=":2: unreadable row"):
        budget.read_pending(pending)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(budget.PendingError):
        budget.read_pending(tmp_path / "pending")
    done = run("--pending", str(tmp_path / "pending"))
    assert done.returncode == 2
    assert "can't be read" in done.stderr
    assert "PASS" not in done.stdout


def test_garbled_pending_fails_the_run(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("ci.total\n")
    done = run("--pending", str(pending))
    assert done.returncode == 2
    assert "unreadable row" in done.stderr


def test_whole_run_on_the_committed_figures(tmp_path):
    done = run()
    print(done.stdout)
    assert done.returncode in (0, 1), done.stderr
    for title in ("Swing and eye", "Timing", "Energy", "Training", "CI run table"):
        assert title in done.stdout

    # Every line carries a status, and the exit agrees with the misses not listed
    statuses = {}
    for row in done.stdout.splitlines():
        match = STATUS.match(row)
        if match:
            statuses[match.group(1)] = match.group(2)
    assert len(statuses) >= 40
    for key in ("eye.training_ss", "eye.payload_ss", "timing.total", "energy.lane", "training.measured", "ci.total"):
        assert key in statuses
    failing = [key for key, status in statuses.items() if status == "MISS"]
    assert done.returncode == (1 if failing else 0)
    assert ("MISS on " + ", ".join(failing) in done.stdout) if failing else ("link budget: PASS" in done.stdout)

    # The same run with every miss listed passes, and with none listed fails
    misses = [key for key, status in statuses.items() if status.startswith("MISS")]
    pending = tmp_path / "pending"
    pending.write_text("".join(f"{key}  listed\n" for key in misses))
    again = run("--pending", str(pending))
    assert again.returncode == 0, again.stdout
    assert "link budget: PASS" in again.stdout
    assert again.stdout.count("MISS, listed in signoff/pending as") == len(misses)
    pending.write_text("# nothing listed\n")
    bare = run("--pending", str(pending))
    assert bare.returncode == (1 if misses else 0)
