import pytest

import model_bench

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
