#!/usr/bin/env python3
"""Writes circuits/clk_dly.sp, the switched-load clock delay, from its slot table.

The delay line repeats one stage 112 times (four chains of 28), so its netlist is written from
the table below rather than by hand; every size and its reason is set here once. Run
`python3 circuits/gen_clk_dly.py` after an edit; tests/test_clk_dly_netlist.py checks that the
committed netlist is this script's output.
"""

import sys
from pathlib import Path

TARGET = Path(__file__).resolve().parent / "clk_dly.sp"

STAGES = 28

# The lower bit each stage carries beside its c5 slot. Every bit spreads over stages of both
# parities, so its rising and falling edges are loaded alike.
LOWER_BITS = [0, 4, 4, 3, 3, 4, 4, 2, 2, 4, 4, 3, 3, 4, 4, 1, 1, 4, 4, 3, 3, 4, 4, 2, 2, 4, 4, 3]

# Slot capacitance of each bit (fF), fitted on the weights of single bits at ss, tt and ff and
# scaled for the range at ff with doubled wire loads.
SLOT_FF = {0: 1.218, 1: 1.157, 2: 1.152, 3: 1.327, 4: 1.204, 5: 1.263}

# Stages whose I and Ib (Q and Qb) nodes are held complementary by a cross-coupled pair
CROSS_COUPLED = [4, 8, 12, 16, 20, 24, 27]

CHAINS = [("i", "ya", "I, from the divider's latch a"), ("ib", "yab", "Ib, complement of I"),
          ("q", "yb", "Q, from the divider's latch b"), ("qb", "ybb", "Qb, complement of Q")]

HEADER = """\
* Switched-load clock delay
* Written by circuits/gen_clk_dly.py from its slot table; edit that script and run it again.

.subckt clk_dly inp inn outp outn c0 c1 c2 c3 c4 c5 vreg vdd vss

* A divide-by-two at the input turns the 8 GHz clock into two 4 GHz clocks, I toggling at each
* rising edge of inp and Q at each rising edge of inn, each exactly half high whatever inp's
* duty. Four chains of 28 switched-load stages on the regulated rail vreg delay I, Ib, Q and Qb,
* and an XNOR of the delayed I and Q gives back an 8 GHz clock whose rising edges are inp's and
* whose falling edges are inn's. A chain that carried the 8 GHz clock itself had to swing fully
* within each half period: at slow devices with the capacitors at 1.2, stages short of that
* grew a 1.7% duty error at the input into a stopped ck from code 58. The chains now carry half
* periods of 125 ps at exactly 50%, and the input's duty reaches ck at unit gain.
* Each stage carries one slot switched by c5 and one slot of a lower bit, so that a stage
* carries at most 2.6 fF at code 63. The output stages run on vdd and restore the swing for
* the slicers and the divider.

* code lines
* Each bit reaches its switches through about 100 ps (c0) to 300 ps (c5) of RC. An open slot's
* plate follows its stage up to the rail, and a switch closed at once while the stage was high
* pulled the stage down by about a fifth of its swing.
"""

DIVIDER = """
* divide-by-two
* Latch a is transparent while inp is high and takes the complement of latch b's state, latch b
* is transparent while inn is high and takes latch a's. Both halves of each latch are the same,
* so I and Q are each exactly half high and their rising and falling edges alike.
"""


def device(name, drain, gate, source, kind, fins, note):
    """One FinFET with the kit's junction sizes for its fin count, and the reason for its size."""
    area = fins * 1.19e-15
    perimeter = 0.88e-7 + fins * 0.54e-7
    body = "vss" if kind.startswith("nmos") else "vreg"
    if source == "vdd":
        body = "vdd"
    return (f"{name} {drain} {gate} {source} {body} {kind} nfin={fins} asej={area:.4g} adej={area:.4g} "
            f"psej={perimeter:.4g} pdej={perimeter:.4g} ; {note}")


def wire(node):
    return f"Cw_{node} {node} vss {{0.15f*wirescale}}"


def code_lines():
    lines = []
    for bit in range(6):
        lines += [f"Rc{bit} c{bit} c{bit}r {{20k*rscale}} ; softens the slots' switching, well inside a word clock",
                  f"Cc{bit} c{bit}r vss {{5f*cscale}} ; sets the edge with the switches' gates",
                  wire(f"c{bit}r")]
    return lines


def divider():
    lines = [DIVIDER.rstrip("\n")]
    latches = (("a", "inp", "inn", "ybb", "yb"), ("b", "inn", "inp", "ya", "yab"))
    for latch, n_gate, p_gate, source, source_b in latches:
        lines.append(f"* latch {latch}")
        for node, driver in ((f"x{latch}", source), (f"x{latch}b", source_b)):
            lines.append(device(f"Ntn_{node}", driver, n_gate, node, "nmos_slvt", 2,
                                "2-fin gates overwrite the 1-fin keeper within a quarter period at ss"))
            lines.append(device(f"Ntp_{node}", driver, p_gate, node, "pmos_slvt", 2,
                                "passes the high level that the NMOS gate leaves short"))
        for node, other in ((f"x{latch}", f"x{latch}b"), (f"x{latch}b", f"x{latch}")):
            lines.append(device(f"Nku_{node}", node, other, "vreg", "pmos_slvt", 1,
                                "keeper, weak so that the gates overwrite it"))
            lines.append(device(f"Nkd_{node}", node, other, "vss", "nmos_slvt", 1,
                                "keeper, weak so that the gates overwrite it"))
        for node, latch_node in ((f"y{latch}", f"x{latch}"), (f"y{latch}b", f"x{latch}b")):
            lines.append(device(f"Npu_{node}", node, latch_node, "vreg", "pmos_slvt", 5,
                                "drives a chain's first stage and the other latch's gates"))
            lines.append(device(f"Npd_{node}", node, latch_node, "vss", "nmos_slvt", 4,
                                "drives a chain's first stage and the other latch's gates"))
        lines += [wire(node) for node in (f"x{latch}", f"x{latch}b", f"y{latch}", f"y{latch}b")]
    return lines


def chain(name, source, about):
    lines = ["", f"* chain {name}: {about}"]
    for stage in range(1, STAGES + 1):
        node = f"{name}{stage}"
        before = source if stage == 1 else f"{name}{stage - 1}"
        lines.append(f"* stage {stage}")
        lines.append(device(f"Npu_{node}", node, before, "vreg", "pmos_slvt", 5, "5 fins balance rise and fall at ss"))
        lines.append(device(f"Npd_{node}", node, before, "vss", "nmos_slvt", 4, "sets the delay per fF of the slots"))
        lines.append(wire(node))
        for bit in (5, LOWER_BITS[stage - 1]):
            slot = f"{node}_s{bit}"
            lines.append(f"Cs_{slot} {node} {slot} {{{SLOT_FF[bit]}f*cscale}}")
            lines.append(device(f"Nsw_{slot}", slot, f"c{bit}r", "vss", "nmos_lvt", 3,
                                "on-resistance adds little to the slot's charging time"))
            lines.append(wire(slot))
    return lines


def recombination():
    """gp = XNOR(I, Q), high while inp was high; gn = XOR(I, Q). Each is two transmission-gate
    multiplexers on one node, one selected by I passing Q or Qb and one selected by Q passing I or
    Ib, so that I and Q each reach it both as select and as data, and every edge meets alike
    devices. The node is always driven through one gate of each, so it never floats."""
    i, ib, q, qb = (f"{name}{STAGES}" for name in ("i", "ib", "q", "qb"))
    lines = ["", "* recombination",
             "* gp = I.Q + Ib.Qb, the XNOR of I and Q, high while inp was high; gn is the XOR. Each is two",
             "* transmission-gate multiplexers on one node: one selected by I passing Q or Qb, one selected",
             "* by Q passing I or Ib, so that I and Q each reach it both as select and as data."]
    # (output, select high, select low, data passed while the select is high, while it is low)
    gates = (("gp", i, ib, q, qb), ("gp", q, qb, i, ib), ("gn", i, ib, qb, q), ("gn", q, qb, ib, i))
    for index, (out, high, low, when_high, when_low) in enumerate(gates):
        for half, (n_gate, p_gate, data) in enumerate(((high, low, when_high), (low, high, when_low))):
            name = f"{out}_{index % 2}{half}"
            lines.append(device(f"Ngn_{name}", data, n_gate, out, "nmos_slvt", 3,
                                "3 fins pass a chain's edge into pb's gate within a few ps"))
            lines.append(device(f"Ngp_{name}", data, p_gate, out, "pmos_slvt", 3,
                                "passes the high level that the NMOS gate leaves short"))
    lines += [wire("gp"), wire("gn")]
    return lines


OUTPUT = """
* output buffers
* The last stage is on vdd. Its pull-up sees about 0.1 V across its gate while pb is high,
* which leaks 4.4 uA a side at ss and 1.4 uA at tt, against the clock path's 1 mA.
"""


def output():
    lines = [OUTPUT.rstrip("\n")]
    for side, gate, out in (("p", "gp", "outp"), ("n", "gn", "outn")):
        lines.append(device(f"Npu_{side}b", f"{side}b", gate, "vreg", "pmos_slvt", 12,
                            "a fast edge into the level restorer, whose trip moves with vdd"))
        lines.append(device(f"Npd_{side}b", f"{side}b", gate, "vss", "nmos_slvt", 10,
                            "a fast edge into the level restorer, whose trip moves with vdd"))
        lines.append(wire(f"{side}b"))
        lines.append(device(f"Npu_{out}", out, f"{side}b", "vdd", "pmos_slvt", 18,
                            "slvt and strong, so vdd moves its edge by 0.02 ps/mV or less"))
        lines.append(device(f"Npd_{out}", out, f"{side}b", "vss", "nmos_slvt", 28,
                            "its gate reaches only vreg, so 28 fins match the pull-up's fall to rise"))
        lines.append(wire(out))
    return lines


def cross_coupled():
    lines = ["", "* cross-coupled pairs that hold each chain and its complement complementary",
             "* They average the rising and falling edges of the two chains, so that I rises and falls",
             "* alike through 28 stages whose rise and fall differ."]
    pairs = ([(f"i{stage}", f"ib{stage}") for stage in CROSS_COUPLED]
             + [(f"q{stage}", f"qb{stage}") for stage in CROSS_COUPLED] + [("pb", "nb")])
    for one, other in pairs:
        for source, target in ((one, other), (other, one)):
            lines.append(device(f"Nxu_{source}", target, source, "vreg", "pmos_slvt", 2,
                                "averages the edges of the two chains"))
            lines.append(device(f"Nxd_{source}", target, source, "vss", "nmos_slvt", 2,
                                "averages the edges of the two chains"))
    return lines


def netlist():
    lines = HEADER.rstrip("\n").split("\n") + code_lines() + divider()
    for name, source, about in CHAINS:
        lines += chain(name, source, about)
    lines += recombination() + output() + cross_coupled() + ["", ".ends clk_dly"]
    return "\n".join(lines) + "\n"


def main():
    text = netlist()
    if len(sys.argv) > 1 and sys.argv[1] == "--check":
        sys.exit(0 if TARGET.read_text() == text else f"{TARGET} is not this script's output")
    TARGET.write_text(text)


if __name__ == "__main__":
    main()
