#!/usr/bin/env python3
"""Interposer route fit: skin and dielectric branches, then the DC resistance for the loss target."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402

ROUTE = ROOT / "channel" / "interposer.sp"
TARGET_DB = 3.00
FIT_HZ = 8e9

# Skin model Z = rdc*sqrt(1 + j*f/SKIN_ONSET) as three parallel R-L branches
SKIN_ONSET = 4e9
SKIN_CORNERS = (3e9, 15e9, 100e9)
SKIN_BAND = (5e7, 40e9)

# Loss tangent as two series R-C branches beside the wire capacitance
LOSS_TANGENT = 0.01
DIELECTRIC_CORNERS = (1.5e9, 25e9)
DIELECTRIC_BAND = (1e9, 40e9)


def skin_branches():
    """Branch resistances as multiples of rdc, one for each corner, with the DC value exactly rdc."""
    freq = np.logspace(np.log10(SKIN_BAND[0]), np.log10(SKIN_BAND[1]), 300)
    omega = 2 * np.pi * freq
    target = np.sqrt(1 + 1j * freq / SKIN_ONSET)
    poles = 2 * np.pi * np.array(SKIN_CORNERS)
    basis = 1 / (1j * omega[:, None] + poles[None, :])
    weight = np.abs(target)[:, None]
    matrix = np.vstack([(basis * weight).real, (basis * weight).imag])
    goal = np.concatenate([(weight[:, 0] / target).real, (weight[:, 0] / target).imag])
    residues, *_ = np.linalg.lstsq(matrix, goal, rcond=None)
    if np.any(residues <= 0):
        raise SystemExit("skin fit gave a negative branch")
    residues /= np.sum(residues / poles)
    shares = poles / residues
    model = 1 / (basis @ residues)
    return shares, np.max(np.abs(model / target - 1))


def dielectric_branches():
    """Branch capacitances as shares of the wire capacitance, one for each corner."""
    freq = np.logspace(np.log10(DIELECTRIC_BAND[0]), np.log10(DIELECTRIC_BAND[1]), 200)
    ratio = freq[:, None] / np.array(DIELECTRIC_CORNERS)[None, :]
    basis = ratio / (1 + ratio ** 2)
    shares, *_ = np.linalg.lstsq(basis, np.full(freq.size, LOSS_TANGENT), rcond=None)
    if np.any(shares <= 0):
        raise SystemExit("dielectric fit gave a negative branch")
    return shares, np.max(np.abs(basis @ shares / LOSS_TANGENT - 1))


def route_text(rdc):
    text = ROUTE.read_text()
    text, count = re.subn(r"^(\.param rdc=)[0-9.eE+-]+", rf"\g<1>{rdc:.4f}", text, flags=re.M)
    if count != 1:
        raise SystemExit("no single '.param rdc=' line in the route")
    return text


def loss_at(rdc, folder):
    """Victim SDD21 loss in dB at FIT_HZ, pads removed, 50 ohm a side."""
    deck = folder / "fit.sp"
    deck.write_text("interposer loss fit\n" + route_text(rdc) + """
Xroute ap an svp svn bp bn cp cn ap_rx an_rx v_p_rx v_n_rx bp_rx bn_rx cp_rx cn_rx 0 interposer cpad=0
Rap ap 0 50
Ran an 0 50
Rbp bp 0 50
Rbn bn 0 50
Rcp cp 0 50
Rcn cn 0 50
Rap_rx ap_rx 0 50
Ran_rx an_rx 0 50
Rbp_rx bp_rx 0 50
Rbn_rx bn_rx 0 50
Rcp_rx cp_rx 0 50
Rcn_rx cn_rx 0 50
Vvp dvp 0 dc 0 ac 0.5
Vvn dvn 0 dc 0 ac 0.5 180
Rvp dvp svp 50
Rvn dvn svn 50
Rtp v_p_rx 0 50
Rtn v_n_rx 0 50
.control
ac lin 1 8g 8g
let sdd21 = 2*(v(v_p_rx)-v(v_n_rx))/(v(dvp)-v(dvn))
print mag(sdd21)
.endc
.end
""")
    log = corner.run(deck, "tt", folder / "run")
    found = re.findall(r"mag\(sdd21\)\s*=\s*([0-9.eE+-]+)", log)
    if not found:
        raise SystemExit(f"no SDD21 in {folder / 'run' / 'run.log'}")
    return -20 * np.log10(float(found[-1]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rdc", type=float, default=6.0, help="starting DC resistance, ohm/mm")
    parser.add_argument("--folder", default=str(ROOT / "build" / "dev" / "channel" / "fit"))
    args = parser.parse_args()
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Branch shares
    shares, error = skin_branches()
    print("skin branches (multiple of rdc):", " ".join(f"{value:.3f}" for value in shares),
          f"at {', '.join(f'{c / 1e9:g} GHz' for c in SKIN_CORNERS)}; worst error {100 * error:.1f}%")
    shares, error = dielectric_branches()
    print("dielectric branches (share of wire C):", " ".join(f"{value:.4f}" for value in shares),
          f"at {', '.join(f'{c / 1e9:g} GHz' for c in DIELECTRIC_CORNERS)}; worst error {100 * error:.1f}%")

    # Secant on rdc, a fixed number of steps
    points = [(args.rdc, loss_at(args.rdc, folder))]
    print(f"rdc {points[0][0]:.4f} ohm/mm: {points[0][1]:.4f} dB")
    points.append((args.rdc * 1.1, loss_at(args.rdc * 1.1, folder)))
    print(f"rdc {points[1][0]:.4f} ohm/mm: {points[1][1]:.4f} dB")
    for _ in range(6):
        (r0, l0), (r1, l1) = points[-2:]
        if abs(l1 - TARGET_DB) < 1e-4 or l1 == l0:
            break
        rdc = r1 + (TARGET_DB - l1) * (r1 - r0) / (l1 - l0)
        points.append((rdc, loss_at(rdc, folder)))
        print(f"rdc {points[-1][0]:.4f} ohm/mm: {points[-1][1]:.4f} dB")
    rdc, loss = points[-1]
    if abs(loss - TARGET_DB) > 0.005:
        print(f"fit did not converge: {loss:.4f} dB", file=sys.stderr)
        return 1
    print(f"fitted rdc {rdc:.4f} ohm/mm for {loss:.4f} dB at {FIT_HZ / 1e9:g} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
