"""Skew-mode feed fit on a synthetic ring table."""

from pathlib import Path

import numpy as np
import pytest

from records import feed_fit

CASES = Path(__file__).parent / "cases"
RING = CASES / "feed_fit_ring.csv"
SENSE = CASES / "feed_fit_sense.csv"
SENSE_P = CASES / "feed_fit_sense_p.csv"


def synthetic():
    ring = feed_fit.ring_table(RING)
    die_list = feed_fit.dies(ring, feed_fit.sense_table(SENSE), feed_fit.sense_table(SENSE_P, "isp_ua"), 0.1)
    return ring, die_list


def test_codes_of_the_synthetic_dies():
    _, die_list = synthetic()
    assert die_list == [("ss", 27, 7, 8), ("tt", 27, 7, 8), ("ff", 27, 7, 8), ("sf", 27, 7, 14), ("fs", 27, 7, 2)]


def test_p_code_scales_with_k_p():
    sense_p = {("tt", 27): 125.45}
    assert feed_fit.code_p(sense_p, ("tt", 27), 0.1) == 8
    assert feed_fit.code_p(sense_p, ("tt", 27), 0.05) == 4
    assert feed_fit.code_p(sense_p, ("tt", 27), 1.0) == 31


def test_errors_against_the_typical_die():
    ring, die_list = synthetic()

    # Three words more for a P code six lower: fs gets its three missing words, sf one word too few
    found = feed_fit.die_errors(lambda code_n, code_p: 10 + (8 - code_p) // 2, ring, die_list)
    assert found[("tt", 27)] == 0
    assert found[("fs", 27)] == pytest.approx(0.0)
    assert found[("sf", 27)] == pytest.approx(100 * (109 / 110 - 1))
    assert feed_fit.worst(found) == pytest.approx(-0.909, abs=1e-3)


def test_one_lsb_off():
    ring, die_list = synthetic()
    word_of = lambda code_n, code_p: 10 + (8 - code_p)  # noqa: E731
    shifted = feed_fit.one_lsb_errors(word_of, ring, die_list)
    assert abs(shifted[("tt", 27)]) == pytest.approx(100 / 110)
    assert feed_fit.one_lsb_errors(word_of, ring, die_list, skew=False)[("tt", 27)] == 0


@pytest.mark.parametrize("found", [
    {("ss", -40): -3.0, ("ss", 27): 2.0, ("ff", -40): 1.0, ("ff", 27): -0.5},
    {("ss", 27): 2.0, ("ss", -40): -3.0, ("ff", 27): -0.5, ("ff", -40): 1.0},
])
def test_worst_in_both_orders(found):
    assert feed_fit.worst_by_process(found) == {"ss": -3.0, "ff": 1.0}
    assert feed_fit.worst(found) == -3.0


def test_skew_law_shape():
    n_words, p_steps = feed_fit.skew_tables(131.0, 0.05, 0.07, 6.0)
    assert p_steps[0] == 9 and p_steps[5] == 0 and p_steps[31] == -5
    assert np.all(np.diff(p_steps) <= 0) and np.all(np.diff(n_words) <= 0)
    assert not np.any(feed_fit.skew_tables(131.0, 0.05, 0.0, 6.0)[1])


def test_fit_finds_the_needed_words():
    ring, die_list = synthetic()
    least, constants = feed_fit.fit_skew(ring, die_list, references=np.arange(100.0, 141.0, 4.0), exponents=np.arange(0.0, 0.31, 0.05),
                                        exponents_p=np.arange(0.0, 0.31, 0.02), centres_p=np.arange(4.0, 20.1, 1.0))
    n_words, p_steps = feed_fit.skew_tables(*constants)
    word = {die[0]: feed_fit.skew_word(n_words, p_steps, die[2], die[3]) for die in die_list}
    assert least == 0
    assert word["fs"] - word["tt"] == 3
    assert word["sf"] - word["tt"] == -2


def test_fit_cannot_feed_a_weak_p_die_less(tmp_path):
    # With the signs of the skewed dies swapped, the P steps (never rising) cannot follow
    swapped = tmp_path / "ring.csv"
    text = RING.read_text().replace("sf,27,52.3,102.0", "sf,27,52.3,98.0").replace("sf,27,142.2,133.0", "sf,27,142.2,129.0")
    swapped.write_text(text.replace("fs,27,52.3,97.0", "fs,27,52.3,103.0").replace("fs,27,142.2,128.0", "fs,27,142.2,134.0"))
    ring = feed_fit.ring_table(swapped)
    die_list = feed_fit.dies(ring, feed_fit.sense_table(SENSE), feed_fit.sense_table(SENSE_P, "isp_ua"), 0.1)
    least, _ = feed_fit.fit_skew(ring, die_list, references=np.arange(100.0, 141.0, 4.0), exponents=np.arange(0.0, 0.31, 0.05),
                                        exponents_p=np.arange(0.0, 0.31, 0.02), centres_p=np.arange(4.0, 20.1, 1.0))
    assert least > 1


def test_missing_die_fails(tmp_path):
    short = tmp_path / "sense_p.csv"
    short.write_text("\n".join(line for line in SENSE_P.read_text().splitlines() if not line.startswith("fs")))
    ring = feed_fit.ring_table(RING)
    with pytest.raises(ValueError, match="fs"):
        feed_fit.dies(ring, feed_fit.sense_table(SENSE), feed_fit.sense_table(short, "isp_ua"), 0.1)


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "ring.csv"
    garbled.write_text(RING.read_text().replace("131.0", "13x1"))
    with pytest.raises(ValueError):
        feed_fit.ring_table(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("# nothing\nprocess,temp_c,isp_ua\n")
    with pytest.raises(ValueError):
        feed_fit.sense_table(empty, "isp_ua")
    with pytest.raises(ValueError, match="isp_ua"):
        feed_fit.sense_table(SENSE, "isp_ua")


def three_temperatures(tmp_path):
    """The synthetic ring at -40, 27 and 125 C, its frequency 10 MHz higher at 125 C, and sense currents on
    parabolas in temperature."""
    ring_lines, sense_lines, sense_p_lines = [], [], []
    for line in RING.read_text().splitlines()[2:]:
        process, _, feed, frequency = line.split(",")
        for temperature, shift in ((-40, 0.0), (27, 0.0), (125, 10.0)):
            ring_lines.append(f"{process},{temperature},{feed},{float(frequency) + shift}")
    for process in feed_fit.PROCESSES:
        for temperature in (-40, 27, 125):
            sense_lines.append(f"{process},{temperature},{100 + temperature + 0.01 * temperature ** 2}")
            sense_p_lines.append(f"{process},{temperature},{80 + 0.5 * temperature}")
    paths = []
    for name, header, lines in (("ring", "process,temp_c,feed_ua,freq_mhz", ring_lines), ("sense", "process,temp_c,is_ua", sense_lines),
                                ("sense_p", "process,temp_c,isp_ua", sense_p_lines)):
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join([header, *lines]) + "\n")
        paths.append(path)
    return feed_fit.ring_table(paths[0]), feed_fit.sense_table(paths[1]), feed_fit.sense_table(paths[2], "isp_ua")


def test_widen_interpolates_in_temperature(tmp_path):
    ring, sense, sense_p = feed_fit.widen(*three_temperatures(tmp_path), 5)
    assert sorted({temperature for process, temperature in ring if process == "tt"}) == [*range(-40, 26, 5), 27, *range(30, 126, 5)]
    assert sense[("tt", 50)] == pytest.approx(100 + 50 + 25)
    assert sense_p[("fs", -20)] == pytest.approx(70)
    assert feed_fit.frequency(ring, ("tt", 75), 0) == pytest.approx(100 + 10 * 48 / 98)


def test_widen_fails_on_two_temperatures(tmp_path):
    ring, sense, sense_p = three_temperatures(tmp_path)
    short = {key: value for key, value in ring.items() if key != ("sf", 125)}
    with pytest.raises(ValueError, match="sf"):
        feed_fit.widen(short, sense, sense_p, 5)
    with pytest.raises(ValueError, match="fs"):
        feed_fit.widen(ring, sense, {key: value for key, value in sense_p.items() if key != ("fs", 27)}, 5)
