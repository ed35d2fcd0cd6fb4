"""Feed table generator of pb_sar."""

import subprocess
import sys
from pathlib import Path

import pytest

from rtl import feed_table

ROOT = Path(__file__).resolve().parent.parent

# Skew tables that reach both clips and step by unequal amounts, unlike the placeholder lists
TEST_N_WORDS = [31, 31, 30, 28, 27, 26, 25, 24, 23, 23, 22, 22, 21, 21, 20, 20,
                20, 19, 19, 19, 19, 18, 18, 18, 18, 18, 17, 17, 17, 4, 1, 0]
TEST_P_STEPS = [31, 20, 9, 8, 7, 6, 5, 4, 3, 2, 1, 0, 0, 0, 0, -1,
                -2, -3, -4, -5, -6, -7, -8, -9, -10, -12, -15, -18, -21, -25, -29, -31]

# Every pair of codes through Icarus, one line each
SKEW_BENCH = """\
module skew_table;
  `include "table.svh"
  initial begin
    for (int n = 0; n < 32; n++)
      for (int p = 0; p < 32; p++)
        $display("%0d %0d %0d", n, p, feed_word_skew(5'(n), 5'(p)));
    $finish;
  end
endmodule
"""


def render_default():
    n_words, p_steps = feed_table.check_skew_tables(feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS)
    return feed_table.render(feed_table.check_table(feed_table.FEED_WORDS), n_words, p_steps)


def skew_words_from_icarus(tmp_path, n_words, p_steps):
    (tmp_path / "table.svh").write_text(feed_table.render(feed_table.check_table(feed_table.FEED_WORDS),
                                                          n_words, p_steps))
    (tmp_path / "skew_table.sv").write_text(SKEW_BENCH)
    image = tmp_path / "skew_table.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(image),
                               str(tmp_path / "skew_table.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    words = {}
    for line in ran.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and all(field.isdigit() for field in fields):
            words[int(fields[0]), int(fields[1])] = int(fields[2])
    assert len(words) == 32 * 32
    return words


def test_header_matches_generator():
    assert (ROOT / "rtl" / "pb_feed_table.svh").read_text() == render_default()


def test_n_table_unchanged():
    rows = [line.strip() for line in render_default().splitlines() if ": feed_word = " in line]
    assert rows[0] == "5'd0: feed_word = 5'd31;  // 142.2 uA"
    assert rows[7] == "5'd7: feed_word = 5'd24;  // 121.9 uA"
    assert rows[31] == "5'd31: feed_word = 5'd17;  // 101.6 uA"


def test_full_case_with_currents():
    table = feed_table.check_table(list(range(31, -1, -1)))
    text = feed_table.render(table, table, [0] * 32)
    rows = [line for line in text.splitlines() if ": feed_word = " in line]
    assert len(rows) == 32
    assert rows[0].strip() == "5'd0: feed_word = 5'd31;  // 142.2 uA"
    assert rows[31].strip() == "5'd31: feed_word = 5'd0;  // 52.3 uA"


def test_signed_steps_rendered():
    n_words, p_steps = feed_table.check_skew_tables(TEST_N_WORDS, TEST_P_STEPS)
    text = feed_table.render(feed_table.check_table(feed_table.FEED_WORDS), n_words, p_steps)
    rows = [line.strip() for line in text.splitlines() if ": skew_p_step = " in line]
    assert len(rows) == 32
    assert rows[0] == "5'd0: skew_p_step = 6'sd31;"
    assert rows[31] == "5'd31: skew_p_step = -6'sd31;"


def test_skew_word_saturates():
    assert feed_table.skew_word(TEST_N_WORDS, TEST_P_STEPS, 0, 0) == 31
    assert feed_table.skew_word(TEST_N_WORDS, TEST_P_STEPS, 31, 31) == 0
    assert feed_table.skew_word(TEST_N_WORDS, TEST_P_STEPS, 29, 1) == 24
    assert feed_table.skew_word(TEST_N_WORDS, TEST_P_STEPS, 1, 29) == 6


def test_skew_function_matches_sum(tmp_path):
    n_words, p_steps = feed_table.check_skew_tables(TEST_N_WORDS, TEST_P_STEPS)
    words = skew_words_from_icarus(tmp_path, n_words, p_steps)
    for (code, codep), word in words.items():
        assert word == feed_table.skew_word(n_words, p_steps, code, codep), (code, codep)

    # Clipped at both ends, and the P step taken with its sign
    assert words[0, 0] == 31 and words[31, 31] == 0
    assert words[14, 31] == 0 and words[14, 0] == 31
    assert words[14, 20] == 14 and words[20, 14] == 19


def test_placeholder_skew_table_follows_n_table(tmp_path):
    words = skew_words_from_icarus(tmp_path, feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS)
    expected = {(code, codep): feed_table.skew_word(feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS, code, codep)
                for code in range(32) for codep in range(32)}
    assert words == expected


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


@pytest.mark.parametrize("n_words, p_steps", [
    (TEST_N_WORDS, TEST_P_STEPS[:31]),                      # 31 P steps
    (TEST_N_WORDS, [32] + TEST_P_STEPS[1:]),                 # above range
    (TEST_N_WORDS, TEST_P_STEPS[:31] + [-32]),               # below range
    (TEST_N_WORDS, TEST_P_STEPS[::-1]),                     # rises with the P code
    (TEST_N_WORDS[::-1], TEST_P_STEPS),                     # N words rise
    ([-1] + TEST_N_WORDS[1:], TEST_P_STEPS),                 # N word below range
    (TEST_N_WORDS, [float(step) for step in TEST_P_STEPS]),
])
def test_bad_skew_tables_rejected(n_words, p_steps):
    with pytest.raises(ValueError):
        feed_table.check_skew_tables(n_words, p_steps)
