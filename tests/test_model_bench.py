import numpy as np
import pytest

from model import model_bench
from model.model_bench import ModelBenchError

LAW = {"tnom": 27.0, "ispec": 2e-6, "vt0": 0.42, "slope": 1.35, "dibl": 0.06}
VDD = 1.2


def sense_rows(parameters=LAW, temperature=27.0):
    grid = [(vgs, vds) for vds in (0.25, 0.3, 0.35) for vgs in (0.5, 0.6, 0.7)]
    vgs, vds = np.array(grid).T
    return np.column_stack([vgs, vds, model_bench.sense_law(vgs, vds, temperature, parameters)])


# Sense fit

def test_sense_fit_recovers_the_law():
    fitted, error = model_bench.fit_sense(sense_rows(), 27.0)
    assert error < 1e-6
    for name in ("ispec", "vt0", "slope", "dibl"):
        assert fitted[name] == pytest.approx(LAW[name], rel=1e-3)


def test_sense_fit_over_temperature():
    law = LAW | {"vt_tc": -0.8e-3, "mobility_exponent": 1.6}
    rows = np.vstack([sense_rows(law, temperature) for temperature in (-40.0, 27.0, 125.0)])
    temperatures = np.repeat([-40.0, 27.0, 125.0], 9)
    fitted, error = model_bench.fit_sense(rows, temperatures, tnom=27.0)
    assert error < 1e-5
    assert fitted["vt_tc"] == pytest.approx(-0.8e-3, rel=1e-2)
    assert fitted["mobility_exponent"] == pytest.approx(1.6, rel=1e-2)


def test_sense_fit_rejects_swapped_current_sign():
    rows = sense_rows()
    rows[:, 2] *= -1
    with pytest.raises(ModelBenchError, match="sign is swapped"):
        model_bench.fit_sense(rows, 27.0)


def test_sense_fit_rejects_too_few_points():
    with pytest.raises(ModelBenchError, match="at least 6 points"):
        model_bench.fit_sense(sense_rows()[:4], 27.0)


# Load

def test_load_known_answer():
    current = np.array([-10e-6, 0.0, 10e-6])
    middle = 0.6 + 2e3 * current
    compare = middle + 11e3 * current
    values = model_bench.load_parameters(np.column_stack([current, compare, middle]), VDD)
    assert values["r_load"] == pytest.approx(11e3, rel=1e-9)
    assert values["r_mid"] == pytest.approx(2e3, rel=1e-9)
    assert values["vmid_ratio"] == pytest.approx(0.5, rel=1e-9)


def test_load_rejects_swapped_sign():
    current = np.array([-10e-6, 0.0, 10e-6])
    middle = 0.6 + 2e3 * current
    compare = middle - 11e3 * current
    with pytest.raises(ModelBenchError, match="sign is swapped"):
        model_bench.load_parameters(np.column_stack([current, compare, middle]), VDD)


# Copy ratio

def test_copy_ratio_known_answer():
    sense = float(model_bench.sense_law(model_bench.VREF_G, 0.3, 27.0, LAW))
    assert model_bench.copy_ratio(sense / 16, 0.3, LAW, 27.0) == pytest.approx(1 / 16, rel=1e-12)
    with pytest.raises(ModelBenchError, match="sign is swapped"):
        model_bench.copy_ratio(-sense / 16, 0.3, LAW, 27.0)


# DAC

def dac_rows(unit=1.6e-6, extra=None):
    extra = extra or {}
    return [(word, 0.1e-6 + unit * word + extra.get(word, 0.0)) for word in model_bench.DAC_WORDS]


def test_dac_known_answer():
    # bit 4 one unit long, so full scale holds 32 units and the unit reads 32/31 of the drawn one
    values = model_bench.dac_parameters(dac_rows(extra={16: 1.6e-6, 31: 1.6e-6}), 100e-6)
    unit = 1.6e-6 * 32 / 31
    assert values["unit_error"] == pytest.approx(unit / (100e-6 / 64) - 1, rel=1e-9)
    assert values["bit_error4"] == pytest.approx(17 * 1.6e-6 / (16 * unit) - 1, rel=1e-9)
    assert values["bit_error0"] == pytest.approx(1.6e-6 / unit - 1, rel=1e-9)
    assert values["bit_error4"] > 0 > values["bit_error0"]


def test_dac_rejects_falling_current():
    rows = [(word, 60e-6 - 1.6e-6 * word) for word in model_bench.DAC_WORDS]
    with pytest.raises(ModelBenchError, match="sign is swapped"):
        model_bench.dac_parameters(rows, 100e-6)


def test_dac_rejects_missing_and_repeated_words():
    rows = dac_rows()
    with pytest.raises(ModelBenchError, match=r"words \[8\]"):
        model_bench.dac_parameters([row for row in rows if row[0] != 8], 100e-6)
    with pytest.raises(ModelBenchError, match="appears twice"):
        model_bench.dac_parameters(rows + [rows[2]], 100e-6)


# Logs

def test_points_reads_tagged_rows():
    text = "noise\nload 1e-6 0.61 0.6\nload -1e-6 0.59 0.6\nother 1 2\n"
    assert model_bench.points(text, "load", 3).tolist() == [[1e-6, 0.61, 0.6], [-1e-6, 0.59, 0.6]]


@pytest.mark.parametrize("text, message", [
    ("load 1e-6 0.61\n", "expected 3 finite numbers"),
    ("load 1e-6 0.61 nan\n", "expected 3 finite numbers"),
    ("load 1e-6 0.6l 0.6\n", "cannot read"),
    ("dac 1 2 3\n", "no 'load' line"),
])
def test_points_rejects_garbled_logs(text, message):
    with pytest.raises(ModelBenchError, match=message):
        model_bench.points(text, "load", 3)


# Comparator

def ramp_waves(offset, high_first=False):
    time = np.linspace(0, 5e-6, 50001)
    period = 100e-9
    clock = np.where((time % period) < period / 2, 0.0, VDD)
    difference = np.interp(time, [0, 5e-6], [-2e-3, 2e-3])
    edges = np.arange(period / 2, 5e-6, period)
    decided = np.zeros_like(time)
    for edge in edges:
        level = np.interp(edge - model_bench.LEVEL_READ_S, time, difference)
        high = (level > offset) != high_first
        decided[time >= edge] = VDD if high else 0.0
    return {"time": time, "clkc": clock, "cmp_p": 0.6 + difference, "vmid": np.full_like(time, 0.6), "q": decided,
            "preamp_p": 0.8 + 5 * difference, "preamp_n": 0.8 - 5 * difference, "tail": np.full_like(time, 0.2)}


@pytest.mark.parametrize("offset", [0.5e-3, -0.7e-3])
def test_comparator_offset_known_answer(offset):
    values = model_bench.comparator_offset(ramp_waves(offset), VDD)
    assert values["offset"] == pytest.approx(offset, abs=values["resolution"])
    assert values["gain"] == pytest.approx(10, rel=1e-2)


def test_comparator_rejects_falling_decisions():
    with pytest.raises(ModelBenchError, match="do not rise once"):
        model_bench.comparator_offset(ramp_waves(0.5e-3, high_first=True), VDD)


# Model search

def trial_rows(threshold, slope=-5e-3):
    """The search rows of one sample whose difference falls through zero at the word threshold."""
    rows, code = [], 0
    for bit in range(model_bench.BITS - 1, -1, -1):
        word = code | (1 << bit)
        levels = [VDD if word >> (model_bench.BITS - 1 - n) & 1 else 0.0 for n in range(model_bench.BITS)]
        difference = slope * (word - threshold)
        kept = difference > 0
        rows.append([0, bit, *levels, difference, VDD if kept else 0.0])
        code = word if kept else code
    return rows


def test_search_and_unquantised_known_answer():
    found = model_bench.search(trial_rows(13.4), VDD)
    code, trials = found[0]
    assert code == 13
    assert [word for word, _ in trials] == [16, 8, 12, 14, 13]
    assert model_bench.unquantised(trials, code) == pytest.approx(13.4, abs=1e-9)


def test_search_rejects_a_trial_that_breaks_the_rule():
    rows = trial_rows(13.4)
    rows[2][-1] = 0.0  # bit 2 dropped, so the bit 1 trial at word 14 no longer follows
    with pytest.raises(ModelBenchError, match="does not follow"):
        model_bench.search(rows, VDD)


def test_search_rejects_a_short_sample():
    with pytest.raises(ModelBenchError, match="fewer than 5 trials"):
        model_bench.search(trial_rows(13.4)[:4], VDD)


def test_unquantised_rejects_rising_compare_node():
    with pytest.raises(ModelBenchError, match="rises with the DAC word"):
        model_bench.unquantised([(12, -1e-3), (13, 0.0), (14, 1e-3)], 13)


# P detector

P_LAW = {"tnom": 27.0, "ispec_p": 7.9e-6, "vt0_p": 0.42, "slope_p": 1.05, "dibl_p": 0.084}
PDET = """\
.subckt pb_pdet VDD VSS VREF_G VREF_D NBIAS PBIAS PBIASB EN ENB OUT
XPASS S_P PG VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1p ad=1p ps=5u pd=5u
XMSP D_P VSS S_P S_P sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p ad=2.28p ps=19.2u pd=16.6u
XREST PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=1p ad=1p ps=5u pd=5u
.ends pb_pdet
"""


def test_p_law_renames_and_round_trips():
    law = model_bench.p_law(P_LAW)
    assert law == {"tnom": 27.0, "ispec": 7.9e-6, "vt0": 0.42, "slope": 1.05, "dibl": 0.084}
    assert model_bench.p_names({"ispec": 1.0, "vt_tc": -1e-3}) == {"ispec_p": 1.0, "vt_tc_p": -1e-3}


def test_p_bias_takes_both_offsets_with_their_signs():
    vsg, vsd = model_bench.p_bias({"source_offset": 2e-3, "drain_offset": -1e-3})
    assert vsg == pytest.approx(0.602, abs=1e-12)
    assert vsd == pytest.approx(0.303, abs=1e-12)


def test_p_sense_fit_recovers_the_law():
    rows = sense_rows(model_bench.p_law(P_LAW))
    fitted, error = model_bench.fit_sense(rows, 27.0)
    assert error < 1e-6
    assert model_bench.p_names(fitted)["vt0_p"] == pytest.approx(0.42, rel=1e-3)


def test_p_sense_device_from_pb_pdet_or_the_bench():
    device = model_bench.p_sense_device(PDET, "title\nxmsp d g s s sg13_lv_pmos w=1u l=0.13u\n")
    assert "xdevice d g s b sg13_lv_pmos w=12u l=0.13u ng=12" in device
    bench = model_bench.p_sense_device("* no P detector\n", (model_bench.BENCHES / "psense.sp").read_text())
    assert "sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58p" in bench
    assert model_bench.has_pdet(PDET) and not model_bench.has_pdet("* no P detector\n")


def test_p_sense_device_fails_without_msp():
    with pytest.raises(ModelBenchError, match="P sense devices"):
        model_bench.p_sense_device(PDET.replace("XMSP D_P VSS", "XMSP D_P PG"), "")
    with pytest.raises(ModelBenchError, match="n-well"):
        model_bench.p_sense_device(PDET.replace("XMSP D_P VSS S_P S_P", "XMSP D_P VSS S_P VDD"), "")
    with pytest.raises(ModelBenchError, match="single PMOS"):
        model_bench.p_sense_device("", "title\nxmsp d g s s sg13_lv_nmos w=1u l=0.13u\n")


def test_search_deck_selects_the_detector():
    law = LAW | P_LAW | model_bench.P_DEFAULTS
    assert "vpdet pdet_source 0 1.2" in model_bench.search_deck(law, VDD, 27.0, p_search=True)
    assert "vpdet pdet_source 0 0\n" in model_bench.search_deck(law, VDD, 27.0)
