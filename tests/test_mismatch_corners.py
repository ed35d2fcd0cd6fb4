import pytest

from records import mismatch_corners

CASES = mismatch_corners.ROOT / "tests" / "cases" / "mismatch_corners"
LIMITS = {"code": 0.667, "code_p": 0.667, "ring_mhz": 0.02, "ring_skew_mhz": 0.02}


def test_known_sigmas_of_four_samples():
    found = mismatch_corners.samples(CASES / "known", "ss_cold", 4)
    assert [sample["ring_mhz"] for sample in found] == [360, 370, 380, 390]
    result = mismatch_corners.spread(found)
    # codes 7, 7, 8, 6: squares 2 over 3 degrees of freedom
    assert result["code"] == pytest.approx((2 / 3) ** 0.5)
    assert result["code_unquantised"] == pytest.approx((0.2 / 3) ** 0.5)
    # every P code 8, so only the unquantised one is measured
    assert result["code_p"] is None and result["code_p_values"] == [8]
    assert result["code_p_unquantised"] == pytest.approx((0.04 / 3) ** 0.5)
    assert result["feed_word"] == (23, 25) and result["feed_word_skew"] == (27, 27)
    assert result["ring_mhz"] == pytest.approx((500 / 3) ** 0.5 / 375)
    assert result["ring_skew_mhz"] == pytest.approx((20 / 3) ** 0.5 / 388)


def test_goals_met_and_missed():
    result = mismatch_corners.spread(mismatch_corners.samples(CASES / "known", "ss_cold", 4))
    assert mismatch_corners.verdicts(result, LIMITS) == {"code": False, "code_p": True, "ring_mhz": False,
                                                         "ring_skew_mhz": True}
    text = mismatch_corners.statement("ss_cold", result, LIMITS)
    assert "N code sigma of 0.816 LSB misses" in text and "N-mode ring spread of 10.33% (3 sigma) misses" in text
    assert "P code 8, so its quantised sigma is not measured" in text and "skew-mode" not in text


def test_goals_from_the_configuration():
    assert mismatch_corners.goals() == LIMITS


@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_garbled_or_missing_figure_fails(case):
    with pytest.raises(ValueError, match="ss_cold_sample_2"):
        mismatch_corners.samples(CASES / case, "ss_cold", 2)


def test_corner_without_samples_fails(tmp_path):
    (tmp_path / "spec" / "mismatch").mkdir(parents=True)
    with pytest.raises(ValueError, match="none"):
        mismatch_corners.samples(tmp_path, "ss_cold", 2)
    # samples of another corner, or fewer than asked, fail too
    with pytest.raises(ValueError):
        mismatch_corners.samples(CASES / "known", "ff_hot", 4)
    with pytest.raises(ValueError):
        mismatch_corners.samples(CASES / "known", "ss_cold", 5)
