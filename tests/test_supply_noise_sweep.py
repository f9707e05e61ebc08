"""Supply noise sweep report tests"""

import pytest

import supply_noise

ORIGIN = {"date": "2026-01-01", "command": "python sweeps/supply_noise.py", "commit": "abc", "state": "clean",
          "cpu": 10.0, "wall": 5.0}


def figures(errors=0, tone=True):
    values = {name: 1.0 for name in supply_noise.FIGURES + (supply_noise.TONE_FIGURES if tone else ())}
    values.update(errors=errors, bits=254, sampling_excursion_ps=8.07, sampling_excursion_plain_ps=7.11,
                  sampling_excursion_noise_ps=1.63)
    return values


def test_failures_name_errors_and_failed_runs():
    runs = [{"label": "rx_tt", "figures": figures(0, False)}, {"label": "tx_tt", "figures": figures(3)},
            {"label": "rx_ss", "failure": "lane.py exited with code 1"}]
    found = supply_noise.failures_of(runs)
    assert len(found) == 2
    assert any("tx_tt has 3 errors" in line for line in found)
    assert any("rx_ss failed" in line for line in found)
    assert supply_noise.failures_of(runs[:1]) == []


def test_report_holds_a_row_a_run_and_the_tree():
    runs = [{"corner": "tt", "die": "tx", "label": "tx_tt", "figures": figures(), "cpu": 1104.0},
            {"corner": "ss", "die": "rx", "label": "rx_ss", "failure": "crashed", "cpu": 5.0}]
    text = supply_noise.report(runs, ORIGIN, supply_noise.failures_of(runs), 10.0, 1)
    assert "| tt | TX | 0 / 254 |" in text and "8.07 / 7.11 / 1.63" in text
    assert "| ss | RX | failed |" in text
    assert "**The run failed.**" in text and "| commit | abc |" in text and "| tree | clean |" in text
    assert "| lanes at once | 3 |" in text and "above the noise's 2 GHz band" not in text


def test_report_names_a_tone_above_the_band_and_the_jobs():
    tone = figures()
    tone["supply_noise_tone_mhz"] = 2666.7
    runs = [{"corner": "tt", "die": "tx", "label": "tx_tt", "figures": tone, "cpu": 1.0}]
    text = supply_noise.report(runs, ORIGIN, [], 10.0, 1, jobs=2)
    assert "At tt D is under 4 UI" in text and "| lanes at once | 2 |" in text


def test_a_tx_run_without_its_tone_fails_to_read(tmp_path):
    text = "\n".join(f"{name} = 1" for name in supply_noise.FIGURES)
    with pytest.raises(ValueError):
        supply_noise.prbs31.read_figures(text, supply_noise.FIGURES + supply_noise.TONE_FIGURES)
