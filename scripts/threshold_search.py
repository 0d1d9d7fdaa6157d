class SearchError(RuntimeError):
    pass


class Unresolved(SearchError):
    """The latch was still between the rails when it was read."""


# A comparison may answer BALANCED: the input sits so close to the threshold that the latch
# had not resolved when it was read, so the search ends there.
BALANCED = "balanced"


def find_threshold(compare, low, high, resolution):
    """Input at which compare() turns from False to True, within resolution.

    compare(x) must be False at low and True at high. Anything else (no flip,
    an inverted flip, BALANCED at an end) raises rather than returning an end of
    the range. BALANCED inside the range ends the search at that input.
    """
    if not low < high:
        raise SearchError(f"empty range {low}..{high}")
    if not resolution > 0:
        raise SearchError(f"resolution {resolution} is not positive")

    at_low = compare(low)
    at_high = compare(high)
    if at_low is not False or at_high is not True:
        raise SearchError(f"no rising flip in {low}..{high}: {at_low} at low, {at_high} at high")

    steps = 0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        result = compare(middle)
        if result is True:
            high = middle
        elif result is False:
            low = middle
        elif result == BALANCED:
            return middle, steps + 3
        else:
            raise SearchError(f"comparison at {middle} gave {result!r}")
        steps += 1
    return 0.5 * (low + high), steps + 2


def decision(out_left, out_right, data_line, vdd):
    """True when the latch decided BL > BLB, False for BL < BLB.

    out_left and out_right are the StrongARM nodes, data_line the buffered
    result. The latch must be resolved (one node below a quarter of vdd, the
    other above three quarters) and the data line must agree, else it raises.
    """
    values = [float(v) for v in (out_left, out_right, data_line, vdd)]
    out_left, out_right, data_line, vdd = values
    if not vdd > 0:
        raise SearchError(f"supply {vdd} is not positive")

    low, high = 0.25 * vdd, 0.75 * vdd
    if out_left < low and out_right > high:
        result = True
    elif out_right < low and out_left > high:
        result = False
    else:
        raise Unresolved(f"latch unresolved: out_l {out_left:.3f} V, out_r {out_right:.3f} V")

    if (result and not data_line > high) or (not result and not data_line < low):
        raise SearchError(f"data line {data_line:.3f} V disagrees with the latch")
    return result


def parse_answer(line, marker):
    """Numbers after marker in one simulator line, as floats."""
    fields = line.split()
    if not fields or fields[0] != marker:
        raise SearchError(f"expected {marker!r}, got {line!r}")
    try:
        return [float(field) for field in fields[1:]]
    except ValueError:
        raise SearchError(f"garbled answer {line!r}") from None


def split_at(measured, setting):
    """Measured split at a stimulus setting, interpolated between the nearest settings either side.

    measured maps each stimulus setting of the search to the split that the bench read at
    the sense enable. The settings nearest below and above must both be there.
    """
    below = [x for x in measured if x <= setting]
    above = [x for x in measured if x >= setting]
    if not below or not above:
        raise SearchError(f"no measured split on both sides of {setting}")
    low, high = max(below), min(above)
    values = [float(measured[low]), float(measured[high])]
    if any(value != value or value in (float("inf"), float("-inf")) for value in values):
        raise SearchError(f"measured split not a number near {setting}: {values}")
    if high == low:
        return values[0]
    return values[0] + (values[1] - values[0]) * (setting - low) / (high - low)
