import math
import pathlib

from threshold_search import BALANCED, SearchError, Unresolved, decision, find_threshold, parse_answer, split_at

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def raises(function, *args):
    try:
        function(*args)
    except SearchError:
        return True
    return False


def comparator(threshold):
    calls = []

    def compare(x):
        calls.append(x)
        return x > threshold
    return compare, calls


def test_known_threshold():
    for threshold in (3.1e-3, -7.4e-3, 0.0):
        compare, calls = comparator(threshold)
        found, steps = find_threshold(compare, -0.06, 0.06, 0.5e-3)
        assert abs(found - threshold) <= 0.25e-3, (threshold, found)
        assert steps == len(calls)
        assert 8 <= steps <= 12


def test_sign_and_scale():
    compare, _ = comparator(5e-3)
    found, _ = find_threshold(compare, -0.06, 0.06, 0.5e-3)
    assert 4.7e-3 < found < 5.3e-3  # not -5 mV, not 2.5 or 10 mV


def test_resolution_respected():
    compare, _ = comparator(1.234e-3)
    found, _ = find_threshold(compare, -0.06, 0.06, 1e-5)
    assert abs(found - 1.234e-3) < 1e-5


def test_no_flip_raises():
    assert raises(find_threshold, lambda x: True, -0.06, 0.06, 0.5e-3)
    assert raises(find_threshold, lambda x: False, -0.06, 0.06, 0.5e-3)


def test_inverted_flip_raises():
    assert raises(find_threshold, lambda x: x < 2e-3, -0.06, 0.06, 0.5e-3)


def test_threshold_outside_range_raises():
    compare, _ = comparator(0.08)
    assert raises(find_threshold, compare, -0.06, 0.06, 0.5e-3)


def test_garbled_comparison_raises():
    answers = iter([False, True, None])
    assert raises(find_threshold, lambda x: next(answers), -0.06, 0.06, 0.5e-3)


def test_bad_range_raises():
    compare, _ = comparator(0.0)
    assert raises(find_threshold, compare, 0.06, -0.06, 0.5e-3)
    assert raises(find_threshold, compare, -0.06, 0.06, 0.0)


def test_recorded_answers():
    checked = 0
    for line in (CASES / "offset_answers.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        expected = line.split()[-1]
        body = line.rsplit(" ", 1)[0] if expected in ("0", "1", "error") else line
        try:
            values = parse_answer(body, "@@")
            result = decision(*values)
        except (SearchError, TypeError):
            result = "error"
        if expected == "error" or expected not in ("0", "1"):
            assert result == "error", line
        else:
            assert result == (expected == "1"), line
        checked += 1
    assert checked == 7


def test_decision_both_polarities():
    assert decision(0.01, 1.19, 1.18, 1.2) is True
    assert decision(1.19, 0.01, 0.02, 1.2) is False


def test_missing_answer_raises():
    assert raises(parse_answer, "", "@@")
    assert raises(parse_answer, "ngspice 4 -> echo", "@@")
    assert raises(decision, 0.01, 1.19, 1.18, 0.0)
    assert raises(decision, 0.01, 1.19, math.nan, 1.2)


def test_split_known_answer():
    # stimulus settings against the split read at SAE: a gain of 0.8 and an offset of 2 mV
    measured = {s: 0.8 * s + 2e-3 for s in (-0.06, 0.06, 0.0, 0.03, 0.015, 0.0075)}
    assert abs(split_at(measured, 0.01) - (0.8 * 0.01 + 2e-3)) < 1e-9
    assert abs(split_at(measured, -0.03) - (0.8 * -0.03 + 2e-3)) < 1e-9  # not the sign-swapped 2 mV - 24 mV


def test_split_picks_nearest_both_orders():
    # the same points given in either order give the same answer, from the bracket nearest the setting
    points = [(-0.06, -0.05), (0.06, 0.07), (0.004, 0.010), (0.008, 0.020)]
    for order in (points, points[::-1]):
        measured = dict(order)
        assert abs(split_at(measured, 0.006) - 0.015) < 1e-12


def test_split_missing_or_garbled_raises():
    assert raises(split_at, {0.01: 0.01, 0.02: 0.02}, 0.0)
    assert raises(split_at, {}, 0.0)
    assert raises(split_at, {-0.01: math.nan, 0.01: 0.01}, 0.0)


def test_balanced_ends_the_search():
    # the latch is left unresolved within 0.1 mV of a threshold at 3.3 mV
    def compare(x):
        if abs(x - 3.3e-3) < 0.1e-3:
            return BALANCED
        return x > 3.3e-3
    found, _ = find_threshold(compare, -0.06, 0.06, 1e-6)
    assert abs(found - 3.3e-3) < 0.1e-3


def test_balanced_at_an_end_raises():
    assert raises(find_threshold, lambda x: BALANCED, -0.06, 0.06, 0.5e-3)
    assert raises(find_threshold, lambda x: BALANCED if x > 0.05 else False, -0.06, 0.06, 0.5e-3)


def test_unresolved_latch_is_told_apart():
    try:
        decision(0.61, 0.28, 0.5, 1.08)
    except Unresolved:
        pass
    else:
        raise AssertionError("an unresolved latch must raise Unresolved")
    try:
        decision(0.01, 1.19, 0.01, 1.2)  # resolved, but the data line disagrees
    except Unresolved:
        raise AssertionError("a disagreeing data line is not an unresolved latch")
    except SearchError:
        pass
