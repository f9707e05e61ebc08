"""Residual slicer offsets at trained trims"""

import re
import subprocess

import corner
import deck

BENCH = "offsets"
STEPS = 10
SPAN = 0.1

# One receiver a slicer: pads stepped from zero to the test level 70 ps before the sampling
# edge, from an operating point with the coupling discharged, as the slicer block deck does.
# The partner slicer on the other clock phase shares the inputs, and each slicer output
# carries its SR latch.
RECEIVER = """
Vsrc{name}p src{name}p 0 pwl(0 0.35 100p 0.35 120p {{0.35+vtest{name}/2}})
Vsrc{name}n src{name}n 0 pwl(0 0.35 100p 0.35 120p {{0.35-vtest{name}/2}})
Rsrc{name}p src{name}p pad{name}p 100
Rsrc{name}n src{name}n pad{name}n 100
Cpad{name}p pad{name}p 0 150f
Cpad{name}n pad{name}n 0 150f
Xafe{name} pad{name}p pad{name}n a{name}p a{name}n cal vdd 0 rx_afe {afe}
Xdut{name} a{name}p a{name}n ck {trims} dut{name}p dut{name}n vdd 0 slicer {dut}
Xpartner{name} a{name}p a{name}n ckb {partner_trims} part{name}p part{name}n vdd 0 slicer {partner}
Xlatch{name} dut{name}n dut{name}p q{name} qb{name} vdd 0 sr_latch
Xplatch{name} part{name}n part{name}p pq{name} pqb{name} vdd 0 sr_latch
"""


def trim_sources(name, value, vdd):
    return "\n".join(f"Vt{name}{bit} t{name}{bit} 0 {vdd if (value >> bit) & 1 else 0}" for bit in range(6))


def residual_offsets(run, draw, trim_a, trim_b):
    """Each slicer's trip point at the pads (mV) with its trained trim, through rx_afe, at the
    lane's mismatch draw, found by bisection with one decision a step. cal is low: its short
    after the coupling capacitors removes any test step at the pads."""
    vdd = run.vdd
    afe = deck.block_parameters(draw, "lane_rx", "afe")
    slicers = {"a": deck.block_parameters(draw, "lane_rx", "sa"), "b": deck.block_parameters(draw, "lane_rx", "sb")}
    codes = {"a": trim_a, "b": trim_b}
    parts = [f"* residual slicer offsets\n.include {run.header}\n.include {run.netlist}",
             ".option method=gear klu", ".param vtesta=0 vtestb=0",
             "Vdd vdd 0 {vdd}", "Vcal cal 0 0",
             "* clocks, both low at the operating point, the sampling edge crossing mid-supply at 190 ps",
             "Vck cksrc 0 pulse(0 {vdd} 182.5p 15p 15p 47.5p 125p)",
             "Vckb ckbsrc 0 pulse(0 {vdd} 120p 15p 15p 47.5p 125p)",
             "Rck cksrc ck 200", "Rckb ckbsrc ckb 200"]
    for name, other in (("a", "b"), ("b", "a")):
        parts.append(trim_sources(name, codes[name], vdd))
        parts.append(trim_sources(f"{name}x", codes[other], vdd))
        parts.append(RECEIVER.format(name=name, afe=afe, dut=slicers[name], partner=slicers[other],
                                     trims=" ".join(f"t{name}{bit}" for bit in range(6)),
                                     partner_trims=" ".join(f"t{name}x{bit}" for bit in range(6))))
    control = [".control", "set lowa = -{0}".format(SPAN), "set higha = {0}".format(SPAN),
               "set lowb = -{0}".format(SPAN), "set highb = {0}".format(SPAN), f"repeat {STEPS}"]
    for name in "ab":
        control += [f"  let middle{name} = ($low{name} + $high{name})/2", f"  set middle{name} = \"$&middle{name}\"",
                    f"  alterparam vtest{name} = $middle{name}"]
    control += ["  reset", "  tran 0.5p 242p", "  let last = length(time) - 1"]
    for name in "ab":
        control += [f"  if v(dut{name}n)[last] < v(dut{name}p)[last]", f"    set high{name} = $middle{name}", "  else",
                    f"    set low{name} = $middle{name}", "  end"]
    control += ["end"]
    for name in "ab":
        control += [f"let trip{name} = ($low{name} + $high{name})/2*1e3", f"echo \"trip_{name}_mv = $&trip{name}\""]
    control += ["echo \"offsets: bisection finished\"", ".endc", ".end"]
    folder = run.folder / BENCH
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offsets.sp").write_text("\n".join(parts + control) + "\n")
    print(f"{BENCH}: bisecting both slicers' trip points at trims {trim_a} and {trim_b}", flush=True)
    done = subprocess.run(["ngspice", "-b", "offsets.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "offsets.log").write_text(log)
    try:
        corner.check_log(log, analysis=None)
    except RuntimeError as error:
        deck.fail(f"{error}; see {folder / 'offsets.log'}", BENCH)
    found = dict(re.findall(r"^trip_([ab])_mv = (\S+)$", log, re.M))
    if done.returncode != 0 or "offsets: bisection finished" not in log or set(found) != {"a", "b"}:
        deck.fail(f"the bisection did not finish; see {folder / 'offsets.log'}", BENCH)
    trips = {name: float(value) for name, value in found.items()}
    for name, value in trips.items():
        if abs(value) > 1e3 * SPAN * (1 - 2 ** -STEPS) - 1e-6:
            deck.fail(f"slicer {name}'s trip point lies at the end of the search span, {value:.2f} mV", BENCH)
    return trips
