import numpy as np
import pytest

from model import model_bench
from model import model_montecarlo
from model import model_temperature

CASES = model_temperature.ROOT / "tests" / "cases"


# Temperature laws

def test_quadratic_recovers_a_parabola():
    temperatures = [-40, 27, 125]
    values = [2 + 0.01 * (t - 27) + 1e-4 * (t - 27) ** 2 for t in temperatures]
    assert model_temperature.quadratic(temperatures, values) == pytest.approx((2, 0.01, 1e-4), rel=1e-9)
    assert model_temperature.relative(temperatures, values) == pytest.approx((2, 0.005, 5e-5), rel=1e-9)


def test_feed_words_of_a_short_table_fail():
    with pytest.raises(ValueError, match="feed word for each code"):
        model_temperature.feed_words(CASES / "linearity_table_short.svh")


# Ring frequency and its error

RING = {("tt", -40): (np.array([50.0, 150.0]), np.array([200.0, 400.0])),
        ("tt", 125): (np.array([50.0, 150.0]), np.array([300.0, 500.0])),
        ("fs", -40): (np.array([50.0, 150.0]), np.array([220.0, 440.0])),
        ("fs", 125): (np.array([50.0, 150.0]), np.array([330.0, 550.0]))}


def test_ring_frequency_interpolates_in_current_and_temperature():
    assert model_temperature.ring_frequency(RING, "tt", -40, 100.0) == pytest.approx(300.0)
    assert model_temperature.ring_frequency(RING, "tt", 42.5, 100.0) == pytest.approx(350.0)
    assert model_temperature.ring_frequency(RING, "tt", 130, 100.0) is None
    assert model_temperature.ring_frequency(RING, "sf", 27, 100.0) is None


def test_frequency_error_sign():
    rows = [{"process": "tt", "temp_c": -40, "feed_ua": 100.0}, {"process": "fs", "temp_c": -40, "feed_ua": 50.0},
            {"process": "fs", "temp_c": 125, "feed_ua": 150.0}, {"process": "tt", "temp_c": 125, "feed_ua": 100.0}]
    errors = [row["freq_error_pct"] for row in model_temperature.frequency_errors(rows, RING)]
    # fs fed less runs slow against the typical die, fs fed more runs fast
    assert errors == pytest.approx([0.0, 100 * (220 / 300 - 1), 100 * (550 / 400 - 1), 0.0])


def test_order_faults_in_both_directions():
    rows = [{"process": process, "temp_c": temperature, "code": code}
            for temperature in model_temperature.TEMPERATURES for process, code in (("ss", 2), ("tt", 7), ("ff", 12))]
    assert model_temperature.order_faults(rows) == []
    for row in rows:
        if row["temp_c"] == 50 and row["process"] == "ss":
            row["code"] = 7
        if row["temp_c"] == -40 and row["process"] == "ff":
            row["code"] = 6
    assert model_temperature.order_faults(rows) == [-40, 50]


# Monte Carlo statistics

def test_sigma_interval_brackets_the_sigma():
    low, high = model_montecarlo.sigma_interval(0.5, 4200)
    # large-sample form sigma * (1 -+ 1.96 / sqrt(2 (n - 1)))
    assert low == pytest.approx(0.5 * (1 - 1.96 / np.sqrt(2 * 4199)), rel=2e-3)
    assert high == pytest.approx(0.5 * (1 + 1.96 / np.sqrt(2 * 4199)), rel=2e-3)
    low, high = model_montecarlo.sigma_interval(0.45, 30)
    assert low == pytest.approx(0.358, abs=1e-3) and high == pytest.approx(0.605, abs=1e-3)


def test_proportion_interval_at_the_ends():
    low, high = model_montecarlo.proportion_interval(0, 4200)
    assert low == 0 and high == pytest.approx(1 - 0.005 ** (1 / 4200), rel=1e-6)
    low, high = model_montecarlo.proportion_interval(4200, 4200)
    assert high == 1 and low == pytest.approx(0.005 ** (1 / 4200), rel=1e-6)


def test_statistics_known_answer():
    codes = [7] * 60 + [6] * 30 + [8] * 10
    values = np.linspace(6.0, 8.0, 100)
    result = model_montecarlo.statistics(codes, values, 7)
    assert result["mean"] == pytest.approx(6.8)
    assert result["sigma"] == pytest.approx(np.std(codes, ddof=1))
    assert (result["away"], result["far"]) == (40, 0)
    assert result["unquantised_sigma"] == pytest.approx(np.std(values, ddof=1))


def test_kit_sigmas_read_the_kit():
    sigmas = model_montecarlo.kit_sigmas()
    assert set(sigmas) == {"sg13_lv_nmos", "sg13_lv_pmos"}
    for values in sigmas.values():
        assert 1e-4 < values["delvto"] < 0.05 and values["factuo"] > 0


def test_kit_sigmas_fail_on_a_missing_parameter():
    with pytest.raises(ValueError, match="sg13g2_lv_pmos_dl_mm"):
        model_montecarlo.kit_sigmas(CASES / "kit_mismatch_missing")


def test_write_section_replaces_only_its_own_section(tmp_path):
    from model import model_records
    path = tmp_path / "records.rst"
    path.write_text("Title\n\n.. one begins; made by make one\n\nold\n\n.. one ends\n\n.. two begins; made by make two\n\nkept\n\n.. two ends\n")
    model_records.write_section("one", "new", path)
    assert path.read_text() == ("Title\n\n.. one begins; made by make one\n\nnew\n\n.. one ends\n\n"
                                ".. two begins; made by make two\n\nkept\n\n.. two ends\n")
    with pytest.raises(ValueError, match="no section three"):
        model_records.write_section("three", "new", path)


# Skew mode

def test_skew_errors_take_their_own_feed():
    rows = [{"process": "tt", "temp_c": -40, "feed_ua": 100.0, "skew_feed_ua": 100.0},
            {"process": "fs", "temp_c": -40, "feed_ua": 50.0, "skew_feed_ua": 100.0}]
    rows = model_temperature.frequency_errors(model_temperature.frequency_errors(rows, RING), RING, "skew_feed_ua", "skew_error_pct")
    assert rows[1]["freq_error_pct"] == pytest.approx(100 * (220 / 300 - 1))
    assert rows[1]["skew_error_pct"] == pytest.approx(100 * (330 / 300 - 1))


def test_p_order_faults_read_the_p_code():
    rows = [{"process": process, "temp_c": temperature, "code": 5, "code_p": code_p}
            for temperature in model_temperature.TEMPERATURES for process, code_p in (("ss", 3), ("tt", 8), ("ff", 14))]
    assert model_temperature.order_faults(rows, "code_p") == []
    assert len(model_temperature.order_faults(rows)) == len(model_temperature.TEMPERATURES)


def test_unknown_source_of_skew_tables_fails():
    with pytest.raises(ValueError, match="unknown source"):
        model_temperature.skew_lists("nokit")


def p_records(tmp_path, copies):
    """Block records of one process at the three temperatures, with MSP's points from a known law."""
    law = {"tnom": 27.0, "ispec": 8e-6, "vt0": 0.42, "slope": 1.05, "dibl": 0.08, "vt_tc": -1e-3, "mobility_exponent": 1.4}
    records = []
    for temperature, copy in zip(model_temperature.BLOCK_TEMPERATURES, copies):
        folder = tmp_path / str(temperature)
        folder.mkdir()
        lines = []
        for vsg, vsd in [(0.55, 0.3), (0.6, 0.3), (0.65, 0.3), (0.6, 0.2), (0.6, 0.25), (0.6, 0.35), (0.6, 0.4)]:
            lines.append(f"psense_point {vsg} {vsd} {float(model_bench.sense_law(vsg, vsd, temperature, law)):.10g}")
        (folder / "model_psense.log").write_text("\n".join(lines) + "\n")
        nodes = {"vref_g": 0.6, "vref_d": 0.3, "s_p": 0.601, "d_p": 0.3, "vdd": 1.2, "icopy": 0.5}
        sense = float(model_bench.sense_law(0.601, 0.301, temperature, law))
        records.append({"temp_c": temperature, "folder": str(folder),
                        "operating": {"copy_p": None if copy is None else copy * sense, "p_nodes": nodes}})
    return records, {"source_offset": 1e-3, "drain_offset": 0.0}


def test_p_temperature_model_known_ratio(tmp_path):
    records, nominal = p_records(tmp_path, [0.11, 0.1, 0.09])
    parameters, error = model_temperature.p_temperature_model(records, nominal)
    assert error < 1e-4
    assert parameters["ratio_p"] == pytest.approx(0.1, rel=1e-3)
    assert parameters["ratio_p_tc1"] < 0
    assert parameters["vt_tc_p"] == pytest.approx(-1e-3, rel=1e-2)


def test_p_temperature_model_without_pdet_and_half_simulated(tmp_path):
    records, nominal = p_records(tmp_path, [None, None, None])
    parameters, _ = model_temperature.p_temperature_model(records, nominal)
    assert parameters["ratio_p"] == model_bench.P_DEFAULTS["ratio_p"] and parameters["ratio_p_tc1"] == 0
    records[1]["operating"]["copy_p"] = 1e-5
    with pytest.raises(ValueError, match="some temperatures"):
        model_temperature.p_temperature_model(records, nominal)
