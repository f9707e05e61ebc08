"""TX clock lane and route set-up"""

import re

import clock_route
import deck


def test_transmitter_clock_starts_at_the_delay():
    text = clock_route.transmitter(deck.mismatch_draw(), 0.7, 125e-12)
    assert "time-1.2500e-10" in text
    assert re.search(r"(?m)^Xclock ck8 ck8b rp0 rp1 rp2 tx_cp tx_cn vdd_clk 0 tx_clock_lane$", text)
    assert re.search(r"(?m)^Vclk vdd_clk vdd_tx 0$", text)
    assert re.search(r"(?m)^Xrcv tckp tckn ck8 ck8b vdd_tx 0 clk_rcv mm_", text)


def test_route_carries_every_pair_to_the_pads():
    text = clock_route.route(20e-12, 8, 0.7)
    assert text.splitlines()[-1] == ("Xroute tx_ap tx_an tx_vp tx_vn tx_bp tx_bn tx_cp tx_cn rx_ap rx_an rx_vp rx_vn "
                                     "rx_bp rx_bn rx_cp rx_cn 0 interposer")
    for source in ("Vaggap", "Vaggbp", "Vvicp", "Vvicn"):
        assert re.search(rf"(?m)^{source} ", text)
