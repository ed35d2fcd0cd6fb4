import numpy as np
import pytest

from measure import ploop


def one_pole(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole)


def closed_runs(b_source, b_drain, plant, a_source=None, a_drain=None):
    """Node voltages of the two closed-loop runs for g = a*ref + b*in and the plant [[P11, P12], [P21, P22]]."""
    a_source = -b_source if a_source is None else a_source
    a_drain = -b_drain if a_drain is None else a_drain
    (p11, p12), (p21, p22) = plant
    runs = []
    for ref_g, ref_d in ((1, 0), (0, 1)):
        # sp = p11*pg + p12*sg, dp = p21*pg + p22*sg, pg = a_s*ref_g + b_s*sp, sg = a_d*ref_d + b_d*dp
        n = len(b_source)
        sp, pg, dp, sg = (np.zeros(n, complex) for _ in range(4))
        for k in range(n):
            matrix = np.array([[1, -p11[k], 0, -p12[k]],
                               [-b_source[k], 1, 0, 0],
                               [0, -p21[k], 1, -p22[k]],
                               [0, 0, -b_drain[k], 1]])
            right = np.array([0, a_source[k] * ref_g, 0, a_drain[k] * ref_d])
            sp[k], pg[k], dp[k], sg[k] = np.linalg.solve(matrix, right)
        runs.append({"sp": sp, "pg": pg, "dp": dp, "sg": sg})
    return runs


def flat(frequency, value):
    return value * np.ones_like(frequency, dtype=complex)


def write(path, frequency, run):
    columns = []
    for name in ploop.VECTORS:
        columns += [frequency, run[name].real, run[name].imag]
    np.savetxt(path, np.column_stack(columns))


FREQUENCY = np.logspace(0, 9, 181)


# coupling weak enough to leave each loop as it is, strong enough to split the amplifiers
WEAK = 1e-4


def test_known_one_pole_loops():
    # amplifier gains 3000 with a pole at 1 kHz, plants -1 and -0.5: each loop crosses at A*p*|P|
    # and keeps 90 degrees of margin, less the 1 GHz pole's share in the drain loop
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    b_drain = one_pole(FREQUENCY, 3000.0, 1e3) / (1 + 1j * FREQUENCY / 1e9)
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, WEAK)), (flat(FREQUENCY, WEAK), flat(FREQUENCY, -0.5)))
    gate, drain = closed_runs(b_source, b_drain, plant)
    found = ploop.solve(gate, drain)
    source_loop, source_gain = found["source"]
    drain_loop, drain_gain = found["drain"]
    assert abs(source_gain) == pytest.approx(3000, rel=1e-3)
    assert abs(drain_gain) == pytest.approx(3000, rel=1e-3)
    crossing, margin = ploop.margins(FREQUENCY, source_loop)
    assert crossing == pytest.approx(3e6, rel=0.02)
    assert margin == pytest.approx(90, abs=1)
    crossing, margin = ploop.margins(FREQUENCY, drain_loop)
    assert crossing == pytest.approx(1.5e6, rel=0.02)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(1.5e6 / 1e9)), abs=1)


def test_coupled_loops_match_the_closed_other_loop():
    b_source = one_pole(FREQUENCY, 2000.0, 2e3)
    b_drain = one_pole(FREQUENCY, 800.0, 1e4)
    p11, p12 = one_pole(FREQUENCY, -1.2, 3e7), flat(FREQUENCY, 0.3)
    p21, p22 = flat(FREQUENCY, 0.4), one_pole(FREQUENCY, -20.0, 5e6)
    gate, drain = closed_runs(b_source, b_drain, ((p11, p12), (p21, p22)))
    found = ploop.solve(gate, drain)
    expected_source = -b_source * (p11 + p12 * b_drain * p21 / (1 - b_drain * p22))
    expected_drain = -b_drain * (p22 + p21 * b_source * p12 / (1 - b_source * p11))
    assert np.allclose(found["source"][0], expected_source, rtol=1e-6)
    assert np.allclose(found["drain"][0], expected_drain, rtol=1e-6)


def test_unequal_input_gains_are_taken_into_account():
    # the reference side 10% weaker than the fed-back side: the loop gain still follows b, not a
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    b_drain = one_pole(FREQUENCY, 1000.0, 1e3)
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, WEAK)), (flat(FREQUENCY, WEAK), flat(FREQUENCY, -1.0)))
    gate, drain = closed_runs(b_source, b_drain, plant, a_source=-0.9 * b_source, a_drain=-0.9 * b_drain)
    found = ploop.solve(gate, drain)
    assert np.allclose(found["source"][0], b_source, rtol=1e-3)
    assert abs(found["source"][1]) == pytest.approx(3000 * 0.95, rel=1e-3)


def test_twice_the_amplifier_gain_reads_6_db_more():
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, 0.1)), (flat(FREQUENCY, 0.1), flat(FREQUENCY, -1.0)))
    low = ploop.solve(*closed_runs(one_pole(FREQUENCY, 1000.0, 1e3), one_pole(FREQUENCY, 500.0, 1e3), plant))
    high = ploop.solve(*closed_runs(one_pole(FREQUENCY, 2000.0, 1e3), one_pole(FREQUENCY, 500.0, 1e3), plant))
    step = 20 * np.log10(abs(high["source"][1]) / abs(low["source"][1]))
    assert step == pytest.approx(6.02, abs=0.01)
    assert abs(high["drain"][1]) == pytest.approx(abs(low["drain"][1]), rel=1e-6)


def test_uncoupled_loops_cannot_be_split():
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, 0)), (flat(FREQUENCY, 0), flat(FREQUENCY, -1.0)))
    with pytest.raises(ValueError):
        ploop.solve(*closed_runs(b_source, b_source, plant))


def test_swapped_runs_fail():
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    b_drain = one_pole(FREQUENCY, 1000.0, 1e3)
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, 0.2)), (flat(FREQUENCY, 0.3), flat(FREQUENCY, -1.0)))
    gate, drain = closed_runs(b_source, b_drain, plant)
    with pytest.raises(ValueError):
        ploop.solve(drain, gate)


def test_positive_feedback_has_no_margin():
    # the plant's sign turned: the loop gain is negative at DC and the margin reads near zero or below
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    b_drain = one_pole(FREQUENCY, 1000.0, 1e3)
    plant = ((flat(FREQUENCY, 1.0), flat(FREQUENCY, WEAK)), (flat(FREQUENCY, WEAK), flat(FREQUENCY, -1.0)))
    gate, drain = closed_runs(b_source, b_drain, plant)
    loop = ploop.solve(gate, drain)["source"][0]
    assert loop[0].real < 0
    assert ploop.margins(FREQUENCY, loop)[1] < 5


def test_main_prints_both_loops(tmp_path, monkeypatch, capsys):
    b_source = one_pole(FREQUENCY, 3000.0, 1e3)
    b_drain = one_pole(FREQUENCY, 1000.0, 1e3)
    plant = ((flat(FREQUENCY, -1.0), flat(FREQUENCY, WEAK)), (flat(FREQUENCY, WEAK), flat(FREQUENCY, -1.0)))
    gate, drain = closed_runs(b_source, b_drain, plant)
    write(tmp_path / "gate.dat", FREQUENCY, gate)
    write(tmp_path / "drain.dat", FREQUENCY, drain)
    monkeypatch.setattr("sys.argv", ["ploop.py", str(tmp_path / "gate.dat"), str(tmp_path / "drain.dat")])
    assert ploop.main() == 0
    printed = capsys.readouterr().out
    assert "source_gain_db = 69.54" in printed
    assert "drain_gain_db = 60.00" in printed
    assert "source_unity_mhz = 3.000" in printed
    assert "drain_unity_mhz = 1.000" in printed
    assert "source_pm_deg = 90" in printed


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        ploop.read(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("1 2 3\n4 5\n")
    with pytest.raises(ValueError):
        ploop.read(garbled)
    short = tmp_path / "short.dat"
    short.write_text("\n".join(" ".join(["1 0 0"] * 4) for _ in range(20)))
    with pytest.raises(ValueError):
        ploop.read(short)
    loopgain_layout = tmp_path / "six_columns.dat"
    loopgain_layout.write_text("\n".join(f"{10 ** (k / 4)} 1 0 {10 ** (k / 4)} 1 0" for k in range(20)))
    with pytest.raises(ValueError):
        ploop.read(loopgain_layout)
