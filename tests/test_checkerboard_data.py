"""The checkerboard deck carries the PWLs that scripts/checkerboard_data.py types out now."""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import checkerboard_data  # noqa: E402


def test_deck_holds_generated_pwls():
    out = subprocess.run([sys.executable, str(ROOT / "scripts/checkerboard_data.py")],
                         capture_output=True, text=True, check=True).stdout
    assert out.strip() in (ROOT / "benches/checkerboard.sp").read_text()


def test_even_words_read_after_their_half_select():
    # in the inverse pass each even word follows the read of the odd word of its row
    for cycle in range(96, 128):
        word = checkerboard_data.address(cycle)
        if word % 2 == 0:
            assert checkerboard_data.address(cycle - 1) == word + 1


def test_every_word_read_once_a_pass():
    for first in (32, 96):
        words = sorted(checkerboard_data.address(k) for k in range(first, first + 32))
        assert words == list(range(32))
