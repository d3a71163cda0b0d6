"""Trim code choice: the code whose f0 lies nearest the target."""


def nearest_code(f0_by_code, target_hz):
    """Code with f0 nearest target_hz; a tie goes to the lower code.

    f0_by_code maps code to f0 in Hz, in any order.
    """
    if not f0_by_code:
        raise ValueError("no codes were measured")
    ranked = sorted(f0_by_code.items(), key=lambda item: (abs(item[1] - target_hz), item[0]))
    return ranked[0][0]


def largest_step(f0_by_code):
    """Largest relative f0 step between neighbouring codes."""
    codes = sorted(f0_by_code)
    if len(codes) < 2:
        raise ValueError("a step needs two codes")
    steps = [f0_by_code[b] / f0_by_code[a] - 1 for a, b in zip(codes, codes[1:])]
    return max(steps, key=abs)


def step_search(f0_of_code, codes, target_hz, start=None):
    """Steps the code from the middle towards the target until f0 crosses it.

    f0 must rise with the code. Returns the nearest code and every f0 measured,
    so a sweep that wanders the wrong way fails loudly instead of trimming wrong.
    """
    codes = sorted(codes)
    index = len(codes) // 2 if start is None else codes.index(start)
    measured = {codes[index]: f0_of_code(codes[index])}
    direction = 1 if measured[codes[index]] < target_hz else -1
    while 0 <= index + direction < len(codes):
        before = measured[codes[index]]
        if (before - target_hz) * direction >= 0:
            break
        index += direction
        measured[codes[index]] = f0_of_code(codes[index])
        if (measured[codes[index]] - before) * direction <= 0:
            raise ValueError(f"f0 does not rise with the code at code {codes[index]}")
    return nearest_code(measured, target_hz), measured


def walk_order(codes, measured, current):
    """The codes not yet measured, in the order that keeps each step from the
    code before short: from `current` down and up, the shorter side first."""
    remaining = [code for code in sorted(codes) if code not in measured]
    below = [code for code in reversed(remaining) if code < current]
    above = [code for code in remaining if code > current]
    return below + above if len(below) <= len(above) else above + below
