import pytest

from model import model_temperature

CASES = model_temperature.ROOT / "tests" / "cases"


def row(process, temperature, n_mode, skew):
    return {"process": process, "temp_c": temperature, "freq_error_pct": n_mode, "skew_error_pct": skew}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_of_each_mode_in_both_orders(order):
    rows = [row("tt", -10, 0.0, 0.0), row("fs", -10, -7.58, -2.08), row("sf", -5, 6.9, -4.30),
            row("fs", 100, None, 4.1)][::order]
    points = model_temperature.worst_points(rows)
    # the largest magnitude wins whatever its sign, and each mode picks its own row
    assert (points["freq_error_pct"]["process"], points["freq_error_pct"]["temp_c"]) == ("fs", -10)
    assert (points["skew_error_pct"]["process"], points["skew_error_pct"]["temp_c"]) == ("sf", -5)


def test_worst_points_of_a_recorded_sweep():
    points = model_temperature.worst_points(model_temperature.read_csv(CASES / "model_temperature_rows.csv"))
    assert points["freq_error_pct"]["code"] == 8 and points["freq_error_pct"]["code_p_unquantised"] == pytest.approx(5.011)
    assert points["skew_error_pct"]["temp_c"] == -5 and points["skew_error_pct"]["code_p"] == 11
    with pytest.raises(ValueError, match="row 3"):
        model_temperature.read_csv(CASES / "model_temperature_garbled.csv")


def test_bench_figures_of_each_mode():
    log = CASES / "skew_n_mode_command.log"
    n_mode = model_temperature.bench_figures(log, "freq_error_pct", "fs")
    assert n_mode == {"error": pytest.approx(-6.91), "code": 8, "code_p": 5, "code_p_unquantised": pytest.approx(5.087)}
    skew = model_temperature.bench_figures(log, "skew_error_pct", "sf")
    assert skew == {"error": pytest.approx(-3.80), "code": 4, "code_p": 11, "code_p_unquantised": pytest.approx(11.204)}


def test_garbled_bench_figures_fail():
    log = CASES / "skew_n_mode_garbled.log"
    with pytest.raises(ValueError, match="n_mode_error_fs_pct"):
        model_temperature.bench_figures(log, "freq_error_pct", "fs")
    with pytest.raises(ValueError, match="no integers"):
        model_temperature.bench_figures(log, "skew_error_pct", "sf")
    with pytest.raises(ValueError, match="cannot be read"):
        model_temperature.bench_figures(CASES / "skew_n_mode_missing.log", "skew_error_pct", "sf")


def test_points_that_the_bench_does_not_ring_fail():
    assert model_temperature.bench_figure("freq_error_pct", "fs", 1.2, -10) == "n_mode_error_fs_pct"
    assert model_temperature.bench_figure("skew_error_pct", "sf", 1.2, -5) == "error_sf_pct"
    # ss and ff ring in the skew mode only at their locked corners
    assert model_temperature.bench_figure("skew_error_pct", "ss", 1.08, -40) == "error_ss_pct"
    for key, process, vdd, temperature in [("skew_error_pct", "ss", 1.2, -40), ("freq_error_pct", "ss", 1.08, -40),
                                           ("skew_error_pct", "ff", 1.2, 125), ("freq_error_pct", "tt", 1.2, 27)]:
        with pytest.raises(ValueError, match="no transistor figure"):
            model_temperature.bench_figure(key, process, vdd, temperature)


def test_check_fails_before_any_run(tmp_path):
    points = {"freq_error_pct": row("fs", -10, -7.58, -2.08), "skew_error_pct": row("ss", -40, 2.1, -2.9)}
    with pytest.raises(ValueError, match="ss at -40 C and 1.2 V"):
        model_temperature.transistor_check(points, 1.2, tmp_path, 1)
    assert not (tmp_path / "check").exists()
