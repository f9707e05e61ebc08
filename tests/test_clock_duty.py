"""Duty deck search and deck text tests"""

import re

import pytest

import clock_duty


def test_nearest_code():
    assert clock_duty.nearest([(16, 50.9), (14, 50.2), (13, 49.7)]) == (14, 50.2)


def test_bracketed_either_side():
    assert clock_duty.bracketed([(16, 50.9), (14, 50.2), (13, 49.7)])


def test_bracketed_fails_on_one_side():
    assert not clock_duty.bracketed([(16, 50.9), (14, 50.2)])


def test_bracketed_at_a_rail():
    assert clock_duty.bracketed([(16, 57.7), (0, 50.4), (1, 50.8)])


def test_monotonic():
    assert clock_duty.monotonic([(16, 50.9), (14, 50.2), (13, 49.7)])
    assert not clock_duty.monotonic([(12, 49.85), (13, 49.82)])


def test_device_lines_keep_sizes_and_drop_mismatch():
    lines = clock_duty.device_lines(["Nn1p", "Np1p", "Nrep_n"])
    model, sizes = lines["Nn1p"]
    assert model == "nmos_slvt"
    assert "nfin=16" in sizes and "delvtrand" not in sizes and ";" not in sizes
    assert lines["Np1p"][0] == "pmos_slvt"


def test_control_searches_every_receiver():
    text = clock_duty.control("duty", 0.7, [0.0] * 32, [1e-10] * 32)
    for tag in clock_duty.RECEIVERS:
        assert f"v(ckr_{tag})" in text
        assert f"alter vdc_{tag}{{$&k}}" in text
    assert len(re.findall(r"(?m)^\s*tran ", text)) == 1
    assert "echo \"duty complete\"" in text
    assert not re.search(r"\{[a-z_]+\}", text.replace("{$&k}", ""))
