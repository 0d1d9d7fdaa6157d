import os
import pathlib
import re
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
# The klayout module lives in the EDA Python, not necessarily in the one that runs the tests.
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
_folder = None


def layouts():
    global _folder
    if _folder is None:
        _folder = pathlib.Path(tempfile.mkdtemp())
        subprocess.run([PYTHON, str(ROOT / "tests/cases/rule_layouts.py"), str(_folder)], check=True)
    return _folder


def measure(name, top="top"):
    path = name if os.path.isabs(name) else str(layouts() / f"{name}.gds")
    done = subprocess.run([PYTHON, str(ROOT / "scripts/kit_rules.py"), path, top],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def tie_distance(output):
    return float(re.search(r"lu_b_max_tie_distance_um = (\S+)", output).group(1))


def spacing(output, layer, width):
    match = re.search(rf"{layer} wider than {width} um.*smallest space (\S+) um.*violations = (\d+)", output)
    if match is None:
        raise AssertionError(f"no line for {layer} wider than {width} um")
    smallest = None if match.group(1) == "none" else float(match.group(1))
    return smallest, int(match.group(2))


def test_tie_known_distance():
    code, output = measure("tie_11um")
    assert code == 0, output
    assert abs(tie_distance(output) - 11.0) < 0.06, output  # not 5.5, 22 or the near edge's 10


def test_tie_worst_in_both_orders():
    for name in ("tie_worst_right_last", "tie_worst_right_first"):
        code, output = measure(name)
        assert code == 0, output
        assert abs(tie_distance(output) - 16.0) < 0.06, (name, output)


def test_tie_too_far_fails():
    code, output = measure("tie_25um")
    assert code == 1, output
    assert abs(tie_distance(output) - 25.0) < 0.06, output


def test_tie_missing_is_an_error():
    for name in ("tie_none", "tie_in_well_only"):
        code, output = measure(name)
        assert code == 2, (name, output)


def test_nplus_in_well_needs_no_tie():
    code, output = measure("tie_nplus_in_well")
    assert code == 0, output
    assert tie_distance(output) == 0.0


def test_wide_metal1_space():
    for name in ("m1_wide_0p20", "m1_narrow_first_0p20"):
        code, output = measure(name)
        assert code == 1, (name, output)
        assert spacing(output, "Metal1", "0.3") == (0.2, 1), (name, output)
    code, output = measure("m1_wide_0p25")
    assert code == 0, output
    assert spacing(output, "Metal1", "0.3") == (0.25, 0), output


def test_rule_needs_run_and_width():
    for name in ("m1_short_run_0p20", "m1_narrow_pair_0p19"):
        code, output = measure(name)
        assert code == 0, (name, output)
        assert spacing(output, "Metal1", "0.3") == (None, 0), (name, output)


def test_wide_metal2_and_very_wide():
    code, output = measure("m2_wide_0p23")
    assert code == 1 and spacing(output, "Metal2", "0.39") == (0.23, 1), output
    code, output = measure("m2_very_wide_0p5")
    assert code == 1, output
    assert spacing(output, "Metal2", "0.39") == (0.5, 0), output
    assert spacing(output, "Metal2", "10.0") == (0.5, 1), output


def test_topmetal2_space():
    code, output = measure("tm2_wide_4")
    assert code == 1 and spacing(output, "TopMetal2", "5.0") == (4.0, 1), output


def test_bad_input_is_an_error():
    assert measure("garbled")[0] == 2
    assert measure(str(layouts() / "absent.gds"))[0] == 2
    assert measure("tie_11um", top="no_such_cell")[0] == 2
