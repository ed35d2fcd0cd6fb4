import numpy as np
import pytest

from measure import pbooster
from measure.loopgain import margins

CASES = pbooster.ROOT / "tests/cases"
FREQUENCY = np.logspace(0, 10, 201)


def devices(text):
    """{device name: its four nets} of every device line."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XM" and len(fields) > 5:
            found[fields[0]] = tuple(fields[1:5])
    return found


def test_schematic_cascode_gates_are_broken():
    text = pbooster.break_gates((CASES / "pbooster_schematic.spice").read_text())
    found = devices(text)
    assert found["XMDC1"] == ("DO", "CG1_BREAK", "F1", "VSS")
    assert found["XMDC2"] == ("SG", "CG2_BREAK", "F2", "VSS")
    # the booster's own devices on CG1 keep their nets
    assert found["XMB21"] == ("CG1", "F1", "BT1", "VDD")
    assert found["XMB41"] == ("CG1", "BD1", "VSS", "VSS")
    assert found["XMBL1"] == ("CG1", "ENB", "VSS", "VSS")
    assert found["XMREF"] == ("MID", "NBIAS", "VSS", "VSS")
    # the probes stand inside pb_pdet, before its .ends
    body = text.split(".subckt pb_pdet")[1].split(".ends")[0]
    assert "vbreak1 CG1 CG1_BREAK dc 0 ac 0" in body
    assert "ibreak1 0 CG1_BREAK dc 0 ac 0" in body
    assert "vbreak2 CG2 CG2_BREAK dc 0 ac 0" in body
    assert "XCB1 CG1 VSS cap_cmim" in text


def test_extracted_cascode_found_by_its_nets():
    text = pbooster.break_gates((CASES / "pbooster_extracted.spice").read_text())
    found = devices(text)
    assert found["X12"] == ("f1", "CG1_BREAK", "do", "VSS")
    assert found["X13"] == ("do", "CG1_BREAK", "f1", "VSS")
    assert found["X40"] == ("sg", "CG2_BREAK", "f2", "VSS")
    assert found["X41"] == ("cg1", "f1", "bt1", "VDD")
    assert "C0 cg1 VSS 2.1f" in text


def test_missing_cascode_or_cell_fails():
    text = (CASES / "pbooster_schematic.spice").read_text()
    with pytest.raises(ValueError):
        pbooster.break_gates(text.replace("XMDC2 SG CG2 F2", "XMDC2 SG CG2 F3"))
    with pytest.raises(ValueError):
        pbooster.break_gates(text.replace("pb_pdet", "pb_other"))
    with pytest.raises(ValueError):
        pbooster.break_gates(text.replace(".ends pb_pdet", ""))


def probe_runs(gain, output_ohms, load):
    """Voltage and current runs of a booster of gain -gain and output resistance output_ohms into a load
    admittance on the cascode's side, probe current from x to y as ngspice gives it."""
    ratio = output_ohms * load
    y = -1 / (1 + gain + ratio)
    voltage_run = {"x": y + 1, "y": y}
    junction = 1 / (load + (1 + gain) / output_ohms)
    current_run = {"probe": -junction * (1 + gain) / output_ohms}
    return voltage_run, current_run


def test_known_loop_gain_with_a_loaded_break():
    # 30 dB with a pole at 1 MHz, 100 kohm into 1 Mohm and 200 fF: the load takes 10% at DC and adds a pole
    s = 2j * np.pi * FREQUENCY
    gain = 31.6 / (1 + s / (2 * np.pi * 1e6))
    load = 1 / 1e6 + s * 200e-15
    expected = gain / (1 + 1e5 * load)
    found = pbooster.loop_gain(*probe_runs(gain, 1e5, load))
    assert np.allclose(found, expected, rtol=1e-9)
    assert 20 * np.log10(abs(found[0])) == pytest.approx(20 * np.log10(31.6 / 1.1), abs=0.01)
    crossing, degrees = margins(FREQUENCY, found)
    second = 1 / (2 * np.pi * 1e5 * 200e-15 / 1.1)
    assert degrees == pytest.approx(180 - np.degrees(np.arctan(crossing / 1e6) + np.arctan(crossing / second)), abs=0.5)


def test_voltage_run_alone_overstates_a_loaded_loop():
    # with a 100 kohm load on the cascode's side the current run must take the gain from 20 down to 10
    gain = 20 * np.ones(len(FREQUENCY), complex)
    found = pbooster.loop_gain(*probe_runs(gain, 1e5, np.full(len(FREQUENCY), 1e-5, complex)))
    assert found[0].real == pytest.approx(10, rel=1e-9)


def test_swapped_sides_and_turned_current_are_caught():
    gain = 20 * np.ones(len(FREQUENCY), complex)
    load = np.full(len(FREQUENCY), 1e-5, complex)
    voltage_run, current_run = probe_runs(gain, 1e5, load)
    swapped = {"x": voltage_run["y"], "y": voltage_run["x"]}
    assert pbooster.loop_gain(swapped, current_run)[0].real < 1
    turned = {"probe": -current_run["probe"]}
    assert abs(pbooster.loop_gain(voltage_run, turned)[0] - 10) > 5


def write(path, columns):
    """wrdata's layout, frequency, real and imaginary part for each vector."""
    data = []
    for values in columns:
        data += [FREQUENCY[: len(values)], values.real, values.imag]
    np.savetxt(path, np.column_stack(data))


def write_loops(folder, gains):
    for loop, gain in gains.items():
        voltage_run, current_run = probe_runs(gain, 1e5, np.full(len(FREQUENCY), 1e-7, complex))
        write(folder / f"booster{loop}_voltage.dat", [voltage_run["x"], voltage_run["y"]])
        write(folder / f"booster{loop}_current.dat", [current_run["probe"]])


def one_pole(dc, pole):
    return dc / (1 + 1j * FREQUENCY / pole)


def test_report_prints_both_loops_in_order(tmp_path):
    # one pole each: 90 degrees, crossings near dc * pole
    write_loops(tmp_path, {1: one_pole(100.0, 1e5), 2: one_pole(30.0, 1e6)})
    printed = pbooster.report(tmp_path)
    assert printed[0] == "booster1_loop_gain_db = 39.91"
    assert printed[1].startswith("booster1_unity_mhz = 9.")
    assert printed[2].startswith("booster1_pm_deg = 90.")
    assert printed[3] == "booster2_loop_gain_db = 29.46"
    assert printed[4].startswith("booster2_unity_mhz = 29.")


def test_loop_without_gain_has_no_margin(tmp_path):
    write_loops(tmp_path, {1: one_pole(0.5, 1e5), 2: one_pole(30.0, 1e6)})
    printed = "\n".join(pbooster.report(tmp_path))
    assert "booster1_pm_deg" not in printed
    assert "note: booster 1" in printed
    assert "booster2_pm_deg = " in printed


def test_missing_garbled_and_mismatched_files_fail(tmp_path):
    with pytest.raises(OSError):
        pbooster.report(tmp_path)
    write_loops(tmp_path, {1: one_pole(100.0, 1e5), 2: one_pole(30.0, 1e6)})
    (tmp_path / "booster2_current.dat").write_text("1 2 3\n4 5\n")
    with pytest.raises(ValueError):
        pbooster.report(tmp_path)
    write_loops(tmp_path, {1: one_pole(100.0, 1e5), 2: one_pole(30.0, 1e6)})
    short = one_pole(30.0, 1e6)[:150]
    write(tmp_path / "booster2_current.dat", [short])
    with pytest.raises(ValueError):
        pbooster.report(tmp_path)
