"""Unit tests of benches/kitcells.py, the kit cells for the benches' decks."""
from pathlib import Path

import pytest

from benches import codestep, kitcells
from model import bench

CASES = Path(__file__).parent / "cases"
KIT = CASES / "kit_cells.sp"


def test_cell_converts_transistors_and_parasitics():
    ports, text = kitcells.cell("BUFx1_T", KIT)
    assert ports == ["VSS", "VDD", "A", "Y"]
    lines = text.splitlines()
    assert "NM0 VSS A N_M0_s VSS nmos_rvt l=2e-08 nfin=2" in lines
    assert "NM1 N_M1_d N_M0_s VDD VDD pmos_rvt l=2e-08 nfin=3" in lines
    assert "c1 1 vss {5.000000e-16*cmul}" in lines
    assert "r1 3 1 {1.250000e+01*rmul}" in lines
    assert "cc_1 A Y {2.500000e-15*cmul}" in lines
    assert "x_PM_BUFx1_T__Y vss Y N_M1_d PM_BUFx1_T__Y" in lines
    assert "$" not in text and "%" not in text and "W=" not in text


def test_cell_reads_the_schematic_form():
    ports, text = kitcells.cell("BUFx1_T", CASES / "kit_cells.cdl")
    assert ports == ["A", "VDD", "VSS", "Y"]
    assert text.splitlines() == [".subckt BUFx1_T A VDD VSS Y",
                                 "NMM3 Y AN VSS VSS nmos_rvt l=2e-08 nfin=6",
                                 "NMM1 AN A VDD VDD pmos_rvt l=2e-08 nfin=2", ".ends"]


def test_cell_puts_its_network_first_and_leaves_other_cells_out():
    _, text = kitcells.cell("BUFx1_T", KIT)
    heads = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert heads == [".subckt PM_BUFx1_T__Y vss 3 1", ".subckt BUFx1_T VSS VDD A Y"]
    assert "INVx1_T" not in text


def test_instance_orders_pins_by_the_cells_ports():
    ports, _ = kitcells.cell("INVx1_T", KIT)
    line = kitcells.instance("XI", "INVx1_T", ports, {"vss": "0", "VDD": "vdd", "Y": "out", "A": "in"})
    assert line == "XI in out vdd 0 INVx1_T"


def test_bus_drivers_give_one_buffer_and_wire_a_net():
    text = kitcells.bus_drivers([("bc0", "c0", "{5*cwire}"), ("boe", "oe", "{2*cwire}")], "BUFx1_T", KIT)
    lines = text.splitlines()
    assert "XBUF_c0 vss vdd bc0 c0 BUFx1_T" in lines
    assert "CW_oe oe 0 {2*cwire}" in lines
    assert sum(line.startswith("XBUF_") for line in lines) == 2


@pytest.mark.parametrize("call", [
    lambda: kitcells.cell("BUFx9_T", KIT),
    lambda: kitcells.cell("BUFx1_T", CASES / "no_such_kit.sp"),
    lambda: kitcells.cell("BUFx1_T", CASES / "kit_cells_unclosed.sp"),
    lambda: kitcells.instance("XI", "INVx1_T", ["A", "Y"], {"A": "in"}),
    lambda: kitcells.bus_drivers([], "BUFx1_T", KIT),
    lambda: kitcells.convert(["L1", "a", "b", "1n"]),
    lambda: kitcells.convert(["M1", "d", "g", "s", "b", "nmos_rvt", "W=5e-08"]),
    lambda: kitcells.value("12x"),
])
def test_missing_or_garbled_input_fails(call):
    with pytest.raises(kitcells.KitError):
        call()


def test_loop_and_codestep_decks_drive_every_logic_output_through_a_buffer():
    masters = [f"c{i}" for i in range(8)] + [f"f{i}" for i in range(6)]
    slave = [f"cs{i}" for i in range(8)] + [f"fs{i}" for i in range(6)]
    for text, outs in ((bench.logic_block(0x8000), masters + slave + ["tdc_en", "oe"]),
                       (codestep.main_deck(1e-9), slave + ["tdc_en", "oe"])):
        lines = text.splitlines()
        for net in outs:
            assert sum(line.startswith(f"XBUF_{net} ") and line.split()[1] == f"b{net}"
                       and line.split()[4] == net for line in lines) == 1
        assert sum(line.startswith("XBUF_") for line in lines) == len(outs)
        assert "t_rise=5p t_fall=5p" in text
