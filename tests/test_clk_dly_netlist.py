"""clk_dly's netlist is its generator's output"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "circuits" / "gen_clk_dly.py"
sys.path.insert(0, str(GENERATOR.parent))

import gen_clk_dly  # noqa: E402


def test_committed_netlist_is_the_generators_output():
    done = subprocess.run([sys.executable, str(GENERATOR), "--check"], capture_output=True, text=True)
    print(f"clk_dly netlist check: exit {done.returncode} {done.stderr.strip()}")
    assert done.returncode == 0


def test_every_chain_carries_each_bits_slots():
    text = gen_clk_dly.netlist()
    counts = {bit: sum(line.startswith("Cs_") and line.split()[0].endswith(f"_s{bit}") for line in text.splitlines())
              for bit in range(6)}
    print(f"clk_dly slots a bit over four chains: {counts}")
    assert counts == {0: 4, 1: 8, 2: 16, 3: 28, 4: 56, 5: 112}


def test_every_device_name_is_unique():
    names = [line.split()[0] for line in gen_clk_dly.netlist().splitlines() if line[:1] in ("N", "R", "C")]
    print(f"clk_dly: {len(names)} elements")
    assert len(names) == len(set(names))
