import pytest

from measure import topmeas

DECK = f"""* top
.include {topmeas.CELLS}
.include /somewhere/pb_top.spice
xsar vdd 0 clk pg skew_pin cmp en_cal en_det pb_sar_cells
xtop vdd 0 ifeed pb_top
"""


def test_rtl_takes_the_place_of_the_cells(tmp_path):
    text = topmeas.with_rtl(DECK, tmp_path)
    assert "pb_sar_cells" not in text
    assert " pb_sar_cosim\n" in text
    assert f".include {tmp_path / 'pb_sar_cosim.spice'}\n" in text
    # the compiled logic is linked beside the copy, which names it relative to the run folder
    assert (tmp_path / "pb_sar_cosim.vvp").is_symlink()
    assert "./pb_sar_cosim.vvp" in (tmp_path / "pb_sar_cosim.spice").read_text()
    assert ".include /somewhere/pb_top.spice\n" in text


@pytest.mark.parametrize("deck", [
    DECK.replace(f".include {topmeas.CELLS}\n", ""),
    DECK.replace(" pb_sar_cells\n", " pb_sar_cells\nxsar2 vdd 0 pb_sar_cells\n"),
    "",
])
def test_a_deck_without_one_cell_netlist_and_instance_fails(tmp_path, deck):
    with pytest.raises(ValueError, match="pb_sar_cells once"):
        topmeas.with_rtl(deck, tmp_path)
