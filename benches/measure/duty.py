"""Duty cycle and trim steps"""

import math
import re

NAME = re.compile(r"[A-Za-z_]\w*")


def control(node, result, cycles, indent="    "):
    """ngspice control lines that measure the duty (%) of v(node) at the level $&half over
    `cycles` whole cycles, from its first rise after $&tmeasure:

        duty = 100 * sum(tf_k - tr_k) / (tr_cycles - tr_0)

    with tr_k the rises and tf_k the falls. The lines leave the duty in `result` and the last
    rise in tr, and add one to failed for a rise not found or for each cycle whose edges are
    missing or out of order. They use tr, tf, tn, tfirst, high and n."""
    for name, value in (("node", node), ("result", result)):
        if not isinstance(value, str) or not NAME.fullmatch(value):
            raise ValueError(f"{name} must be a plain net or vector name, got {value!r}")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    lines = ["let tr = -1",
             f"meas tran tr when v({node})=$&half rise=1 td=$&tmeasure > /dev/null",
             "if tr lt 0",
             "  let failed = failed + 1",
             "end",
             "let tfirst = tr",
             "let high = 0",
             "let n = 0",
             f"while n < {cycles}",
             "  let tf = -1",
             "  let tn = -1",
             f"  meas tran tf when v({node})=$&half fall=1 td=$&tr > /dev/null",
             f"  meas tran tn when v({node})=$&half rise=1 td=$&tf > /dev/null",
             "  if tf le tr | tn le tf",
             "    let failed = failed + 1",
             "  end",
             "  let high = high + tf - tr",
             "  let tr = tn",
             "  let n = n + 1",
             "end",
             f"let {result} = high/(tr - tfirst)*100"]
    return "\n".join(indent + line for line in lines) + "\n"


def steps(segments):
    """Signed duty steps between adjacent codes run, in rising code order, from (code, duty)
    pairs. A code run twice keeps its last duty."""
    duties = {}
    for pair in segments:
        try:
            code, duty = pair
        except (TypeError, ValueError):
            raise ValueError(f"a segment must be a (code, duty) pair, got {pair!r}") from None
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"a code must be an integer, got {code!r}")
        duties[code] = _finite(duty, f"the duty at code {code}")
    ordered = sorted(duties.items())
    return [later - earlier for (code, earlier), (following, later) in zip(ordered, ordered[1:]) if following == code + 1]


def largest_step(values):
    """The largest duty step by magnitude, max |step|, so that a large step the wrong way is
    not hidden behind a small one the right way."""
    values = [_finite(value, "a step") for value in values]
    if not values:
        raise ValueError("no steps")
    return max(abs(value) for value in values)


def _finite(value, name):
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number
