#!/usr/bin/env python3
"""Runs every test_* function in tests/test_*.py and prints the tally."""
import importlib.util
import pathlib
import sys
import traceback

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent


def listed_misses():
    path = HERE / "known_misses.txt"
    if not path.exists():
        return {}
    misses = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            misses[name] = reason.strip()
    return misses


def main():
    sys.path.insert(0, str(ROOT / "scripts"))
    misses = listed_misses()
    passed = failed = missed = 0
    for path in sorted(HERE.glob("test_*.py")):
        spec = importlib.util.spec_from_file_location(path.stem, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        for name in sorted(dir(module)):
            if not name.startswith("test_") or not callable(getattr(module, name)):
                continue
            key = f"{path.stem}.{name}"
            try:
                getattr(module, name)()
            except Exception:
                if key in misses:
                    missed += 1
                    print(f"MISS {key} (listed: {misses[key]})")
                else:
                    failed += 1
                    print(f"FAIL {key}")
                    traceback.print_exc()
            else:
                passed += 1
                print(f"ok   {key}")
    if missed:
        print(f"{missed} listed misses, which do not fail the run")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
