"""Feed table generator of pb_sar."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import feed_table  # noqa: E402


def test_header_matches_generator():
    expected = feed_table.render(feed_table.check_table(feed_table.FEED_WORDS))
    assert (ROOT / "rtl" / "pb_feed_table.svh").read_text() == expected


def test_full_case_with_currents():
    text = feed_table.render(feed_table.check_table(list(range(31, -1, -1))))
    rows = [line for line in text.splitlines() if ": feed_word = " in line]
    assert len(rows) == 32
    assert rows[0].strip() == "5'd0: feed_word = 5'd31;  // 142.2 uA"
    assert rows[31].strip() == "5'd31: feed_word = 5'd0;  // 52.3 uA"


@pytest.mark.parametrize("words", [
    list(range(31, 0, -1)),             # 31 entries
    [31] * 16 + [32] * 16,              # rises and leaves the 5-bit range
    list(range(32)),                    # rises with the code
    [-1] * 32,                          # below range
    [float(word) for word in range(31, -1, -1)],
])
def test_bad_tables_rejected(words):
    with pytest.raises(ValueError):
        feed_table.check_table(words)
