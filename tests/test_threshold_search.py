import math
import pathlib

from threshold_search import SearchError, decision, find_threshold, parse_answer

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
