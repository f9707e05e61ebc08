"""Trim searches"""

import math


def _decision(value):
    if isinstance(value, bool) or value in (0, 1):
        return bool(value)
    raise ValueError(f"a decision must be 0 or 1, got {value!r}")


def successive_approximation_steps(bits=6):
    """The calibration's successive approximation as a generator: it yields each trial
    code and is sent the decision for it, and returns the final code.

    The search starts at the MSB (code 32 for 6 bits) and tries setting each bit in
    turn. A decision of 1 says the trip point is still below the input, so the bit
    is kept."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive integer, got {bits!r}")
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if _decision((yield trial)):
            code = trial
    return code


def successive_approximation(decide, bits=6):
    """Final code of the successive approximation, one call of decide(code) a bit."""
    return drive(successive_approximation_steps(bits), decide)


def bisection_steps(low, high, resolution):
    """Bisection for the flip point of a decision as a generator: it yields each trial
    value and is sent True when the trial lies above the flip point. It returns the
    final bracket (low, high), no wider than resolution.

    A flip point outside the starting bracket raises ValueError: the search has then
    answered the same way at every step and cannot tell where the flip is."""
    low, high, resolution = float(low), float(high), float(resolution)
    if not all(math.isfinite(value) for value in (low, high, resolution)) or resolution <= 0 or high <= low:
        raise ValueError(f"bisection needs low < high and a positive resolution, got {low}, {high}, {resolution}")
    start = (low, high)
    # a bracket of resolution times a power of two ends on exactly that many steps
    while high - low > resolution * (1 + 1e-9):
        middle = (low + high) / 2
        if _decision((yield middle)):
            high = middle
        else:
            low = middle
    if low == start[0] or high == start[1]:
        side = "below" if low == start[0] else "above"
        raise ValueError(f"the flip point lies {side} the bracket {start[0]:g} to {start[1]:g}")
    return low, high


def on_grid(value, origin, spacing):
    """The point of the grid origin + k * spacing nearest to value."""
    value, origin, spacing = float(value), float(origin), float(spacing)
    if not all(math.isfinite(number) for number in (value, origin, spacing)) or spacing <= 0:
        raise ValueError(f"a grid needs finite values and a positive spacing, got {value}, {origin}, {spacing}")
    return origin + spacing * round((value - origin) / spacing)


def moving_bisection_steps(centre, half_width, resolution, limit):
    """Bisection for a flip point expected near centre, as a generator like bisection_steps.

    The bracket starts at centre +- half_width, widened to a power of two of the resolution.
    An end that the bisection never tried is tried at the close. When the flip lies beyond
    it, a new bracket of the same width starts from that end, until the bracket reaches
    beyond +-limit about centre; then ValueError is raised."""
    centre, half_width, resolution, limit = (float(value) for value in (centre, half_width, resolution, limit))
    if not all(math.isfinite(value) for value in (centre, half_width, resolution, limit)) \
            or resolution <= 0 or half_width <= 0 or limit < half_width:
        raise ValueError(f"a moving bisection needs 0 < half_width <= limit and a positive resolution, "
                         f"got {half_width}, {limit}, {resolution}")
    width = resolution * 2 ** math.ceil(math.log2(2 * half_width / resolution))
    low, high = centre - width / 2, centre + width / 2
    low_tried = high_tried = False
    while True:
        if low < centre - limit - 1e-9 * width or high > centre + limit + 1e-9 * width:
            side = "below" if low < centre - limit else "above"
            raise ValueError(f"the flip point lies {side} {centre:g} +- {limit:g}")

        # Bisect
        while high - low > resolution * (1 + 1e-9):
            middle = (low + high) / 2
            if _decision((yield middle)):
                high, high_tried = middle, True
            else:
                low, low_tried = middle, True

        # Try an untried end, and move past it if the flip lies beyond
        if not low_tried:
            if _decision((yield low)):
                high, high_tried, low = low, True, low - width
                continue
            low_tried = True
        if not high_tried:
            if not _decision((yield high)):
                low, low_tried, high = high, True, high + width
                continue
            high_tried = True
        return low, high


def bisect(decide, low, high, resolution):
    """Bracket (low, high) around the flip point, one call of decide(value) a step."""
    return drive(bisection_steps(low, high, resolution), decide)


def drive(search, decide):
    """Run one search generator to its end with decide() answering each trial."""
    try:
        trial = next(search)
        while True:
            trial = search.send(decide(trial))
    except StopIteration as done:
        return done.value


def lockstep(searches, evaluate):
    """Run several searches side by side, one shared evaluation a step.

    searches maps a name to a search generator. evaluate() is called with a dict of
    the pending trials by name and must return the decision for each of them; a
    search that has finished drops out. Returns (results by name, steps), where
    steps lists the trials and decisions of every call."""
    pending, results, steps = {}, {}, []
    for name, search in searches.items():
        try:
            pending[name] = next(search)
        except StopIteration as done:
            results[name] = done.value
    while pending:
        decisions = evaluate(dict(pending))
        if set(decisions) != set(pending):
            raise ValueError(f"evaluate answered for {sorted(decisions)}, asked for {sorted(pending)}")
        steps.append({name: (pending[name], decisions[name]) for name in pending})
        for name in list(pending):
            try:
                pending[name] = searches[name].send(decisions[name])
            except StopIteration as done:
                results[name] = done.value
                del pending[name]
            except ValueError as error:
                raise ValueError(f"{name}: {error}") from None
    return results, steps
