"""Synthesised pb_sar netlist and its JSON to SPICE converter."""

import subprocess
import sys
from pathlib import Path

import pytest

from rtl import feed_table, netlist_spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONVERTER = ["-m", "rtl.netlist_spice"]
NETLIST = ROOT / "build" / "rtl" / "pb_sar_cells.spice"

PORTS = ("VDD VSS clk pg skew cmp en_cal en_det en_pbias en_pdet dac4 dac3 dac2 dac1 dac0 "
         "feed4 feed3 feed2 feed1 feed0 code4 code3 code2 code1 code0 codep4 codep3 codep2 codep1 codep0 "
         "done ring_en")


def held_feed_bits():
    """Feed bits that both modes' tables hold at one value for every code."""
    words = set(feed_table.FEED_WORDS)
    words |= {feed_table.skew_word(feed_table.SKEW_N_WORDS, feed_table.SKEW_P_STEPS, code, codep)
              for code in range(32) for codep in range(32)}
    return sum(1 for bit in range(5) if len({(word >> bit) & 1 for word in words}) == 1)


# Two synchronisers of two flops, count, four enables, dac, code, codep, feed, done and ring_en. Yosys merges
# the feed flop of any bit that every table entry holds at 1 with done, and drops one held at 0.
FLOPS = 2 * 2 + 5 + 4 + 5 + 5 + 5 + 5 + 1 + 1 - held_feed_bits()


def convert(source, output, *options):
    return subprocess.run([sys.executable, *CONVERTER, str(source), str(output), *options],
                          capture_output=True, text=True)


def instances(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            rows.append((fields[0], fields[1:-1], fields[-1]))
    return rows


@pytest.fixture(scope="module")
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing, build it with make -f rtl/rtl.mk"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def kit_pins():
    return netlist_spice.read_cell_pins(netlist_spice.default_cell_spice())


def test_subcircuit_pins(netlist):
    assert f".subckt pb_sar_cells {PORTS}" in netlist.splitlines()


def test_only_kit_cells(netlist, kit_pins):
    cells = instances(netlist)
    assert len(cells) > FLOPS
    for name, nodes, cell in cells:
        assert cell.startswith("sg13g2_") and cell in kit_pins, name
        assert len(nodes) == len(kit_pins[cell]), name


def test_clock_gate_drives_every_flop(netlist):
    cells = instances(netlist)
    gates = [nodes for _, nodes, cell in cells if cell == "sg13g2_lgcp_1"]
    assert len(gates) == 1
    gated_clock, clock, _enable = gates[0][:3]
    assert clock == "clk"

    # dfrbpq pins are Q CLK D RESET_B
    flops = [nodes for _, nodes, cell in cells if cell.startswith("sg13g2_dfrbpq")]
    assert len(flops) == FLOPS
    inverted = {nodes[0] for _, nodes, cell in cells if cell.startswith("sg13g2_inv") and nodes[1] == gated_clock}
    for nodes in flops:
        assert nodes[1] == gated_clock or nodes[1] in inverted
        assert nodes[3] == "pg"


def test_converter_pin_order(tmp_path):
    output = tmp_path / "pair.spice"
    result = convert(CASES / "netlist_pair.json", output, "--top", "pair", "--subckt", "pair_cells")
    assert result.returncode == 0, result.stderr
    text = output.read_text()

    # d[0] is bit 3, driven by the NAND; d[1] by the second inverter
    assert ".subckt pair_cells VDD VSS a d1 d0" in text.splitlines()
    assert ("Xc0", ["middle", "a", "VDD", "VSS"], "sg13g2_inv_1") in instances(text)
    assert ("Xgate", ["d0", "middle", "VDD", "VDD", "VSS"], "sg13g2_nand2_1") in instances(text)
    assert ("Xlast", ["d1", "middle", "VDD", "VSS"], "sg13g2_inv_1") in instances(text)
    assert "* pins tied straight to a rail: gate.B" in text


@pytest.mark.parametrize("case", ["netlist_missing.json", "netlist_garbled.json", "netlist_generic_cell.json"])
def test_converter_rejects_bad_input(tmp_path, case):
    output = tmp_path / "bad.spice"
    result = convert(CASES / case, output, "--top", "pair")
    assert result.returncode != 0
    assert "netlist_spice:" in result.stderr
    assert not output.exists()
