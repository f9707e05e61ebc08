#!/usr/bin/env python3
"""Kit standard cells for benches."""

import re
from pathlib import Path

import corner

# The schematic (CDL) view: the extracted SPICE view's parasitic networks made the operating
# point fail or the transient crawl at 0.5 ps steps next to the lane's blocks.
LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.cdl"

# Port order of the schematic view
PORTS = {"BUFx2_ASAP7_75t_R": "A VDD VSS Y", "DFFHQNx1_ASAP7_75t_R": "CLK D QN VDD VSS",
         "TIEHIx1_ASAP7_75t_R": "H VDD VSS", "TIELOx1_ASAP7_75t_R": "L VDD VSS"}


def extract(cells, destination):
    """Write the named kit cells as a netlist that the OSDI model accepts: device names M...
    become N..., the drawn width, which BSIM-CMG does not take (nfin sets it), is dropped, and
    each device gets the junction geometry of its fins (27 nm pitch, 44 nm of diffusion)."""
    path = corner.kit() / LIBRARY
    if not path.is_file():
        raise FileNotFoundError(f"kit cell library {path} is missing")
    text = path.read_text()
    lines = ["* kit cells, schematic view, devices renamed for OSDI"]
    for cell in cells:
        match = re.search(rf"(?ms)^\.SUBCKT {cell} ([^\n]*)\n.*?^\.ENDS", text)
        if not match:
            raise ValueError(f"kit cell {cell} not found in {path}")
        if cell in PORTS and match[1].split() != PORTS[cell].split():
            raise ValueError(f"kit cell {cell} has ports {match[1]}, expected {PORTS[cell]}")
        for line in match[0].split("\n"):
            if re.match(r"M\w+ ", line):
                line = re.sub(r" w=\S+", "", "N" + line[1:], flags=re.I)
                fins = int(re.search(r"nfin=(\d+)", line)[1])
                area, perimeter = fins * 1.19e-15, 2 * (fins * 27e-9 + 44e-9)
                line += f" asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
            lines.append(line)
    Path(destination).write_text("\n".join(lines) + "\n")
    return destination
