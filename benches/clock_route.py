"""TX clock lane and the route to the RX clock pads"""

import blocks
import deck
import lane
from deck import UI
from measure import timing
from measure.prbs import prbs

# Short run of the clock lane for its driver's phase
PRERUN_STOP = 1.2e-9
PRERUN_SETTLE = 0.6e-9


def transmitter(draw, vdd, delay):
    """lane_tx's clock path with the clock lane on a supply of its own."""
    return blocks.clock_transmitter(draw, vdd, delay, own_supply=True)


def victim(phase, count, vdd):
    """PRBS7 on the victim pair from an ideal driver behind the aggressors' nominal network, its
    edges in step with the clock lane's as the data lane's would be."""
    return "\n".join([deck.pwl("vic", "vic_p", "vic_n", prbs(7, count), phase, UI, lane.AGGRESSOR_EDGE, 0.0, vdd),
                      lane.nominal_network("v", "vic_")])


def route(phase, count, vdd):
    """The route from the clock wires to the RX clock pads, with pairs A, V and B beside them
    carrying count bits of PRBS from phase (s) on."""
    aggressors, _ = lane.aggressors(phase, count, vdd)
    return "\n".join([aggressors, victim(phase, count, vdd),
                      "Xroute tx_ap tx_an tx_vp tx_vn tx_bp tx_bn tx_cp tx_cn rx_ap rx_an rx_vp rx_vn rx_bp rx_bn "
                      "rx_cp rx_cn 0 interposer"])


def driver_phase(run, text, bench, quiet=False):
    """Phase (s, modulo a UI) of the clock lane's driver crossings, from a short run of a deck
    that holds the clock lane as Xclock."""
    data = deck.simulate(run, "prerun", text, PRERUN_STOP, ["v(xclock.dp)", "v(xclock.dn)"], bench=bench,
                         from_dc=True, quiet=quiet)
    drive = data["v(xclock.dp)"] - data["v(xclock.dn)"]
    edges = timing.all_crossings(data["time"], drive, 0.0)
    edges = edges[edges > PRERUN_SETTLE]
    if edges.size < 8:
        deck.fail(f"prerun: only {edges.size} driver crossings after {PRERUN_SETTLE * 1e9:.1f} ns", bench)
    return timing.phase(edges, UI)
