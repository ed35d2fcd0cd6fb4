import pytest

from model import model_bench

# Parameters of the typical block runs, rounded
NOMINAL = {"tnom": 27.0, "ispec": 5.85e-5, "vt0": 0.494, "slope": 1.646, "dibl": 0.085, "ratio": 0.0629,
           "iref": 99.6e-6, "r_load": 11.0e3, "vmid_ratio": 0.432, "r_mid": 7.66e3}


def test_every_changed_parameter_of_a_sample_reaches_the_model(tmp_path):
    # the parameter that moves the code is second on each sample, behind one left at its nominal value
    samples = [{}, {"vt_shift": 0.0, "ratio": NOMINAL["ratio"] * 1.05},
               {"sense_error": 0.0, "ratio": NOMINAL["ratio"], "unit_error": 0.05}]
    found = model_bench.run_search(tmp_path, "search", NOMINAL, 1.2, 27.0, samples)
    nominal, higher, lower = (model_bench.unquantised(found[n][1], found[n][0]) for n in range(3))
    assert 5 < nominal < 10
    assert higher == pytest.approx(nominal * 1.05, rel=2e-3)
    assert lower == pytest.approx(nominal / 1.05, rel=2e-3)


P_LAW = {"ispec_p": 7.9e-6, "vt0_p": 0.42, "slope_p": 1.0, "dibl_p": 0.0843, "source_offset": 0.0, "drain_offset": 0.0}


def test_p_search_follows_k_p_and_leaves_the_n_search(tmp_path):
    parameters = NOMINAL | P_LAW
    expected = float(model_bench.sense_law(*model_bench.p_bias(parameters), 27.0, model_bench.p_law(parameters | {"tnom": 27.0})))
    unit = NOMINAL["iref"] / 64
    found = {}
    for ratio_p, p_search in ((0.1, True), (0.05, True), (0.05, False)):
        code, trials = model_bench.run_search(tmp_path, "search", parameters | {"ratio_p": ratio_p}, 1.2, 27.0, p_search=p_search)[0]
        found[(ratio_p, p_search)] = model_bench.unquantised(trials, code)
    assert found[(0.1, True)] == pytest.approx(0.1 * expected / unit, rel=2e-2)
    assert found[(0.05, True)] == pytest.approx(found[(0.1, True)] / 2, rel=2e-2)
    nominal = model_bench.run_search(tmp_path, "search", NOMINAL, 1.2, 27.0)[0]
    assert found[(0.05, False)] == pytest.approx(model_bench.unquantised(nominal[1], nominal[0]), abs=1e-6)
