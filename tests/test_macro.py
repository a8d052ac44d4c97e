import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import macro_netlist  # noqa: E402
import macro_run  # noqa: E402

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""

VERILOG = """
module ln_trim_ctrl (CLK, TRIM);
 sky130_fd_sc_hd__inv_1 \\MAG[0]$_DFF_  (.A(TRIM[3]),
    .Y(\\high_count[1] ));
 sky130_fd_sc_hd__conb_1 tie (.HI(net));
endmodule
"""


# NETLIST

def test_spice_names_of_escaped_and_bus_nets():
    assert macro_netlist.spice_name("TRIM[3]") == "TRIM3"
    assert macro_netlist.spice_name("\\high_count[1] ") == "high_count1"
    assert macro_netlist.spice_name("clknet_1_0__leaf_CLK") == "clknet_1_0__leaf_CLK"


def test_cells_follow_the_library_pin_order_with_supplies():
    lines = macro_netlist.logic_subckt(VERILOG, macro_netlist.library_pins(LIBRARY))
    assert lines[1] == "X0 TRIM3 VSS VSS VDD VDD high_count1 sky130_fd_sc_hd__inv_1 ; MAG[0]$_DFF_"
    assert lines[2] == "X1 VSS VSS VDD VDD net open1 sky130_fd_sc_hd__conb_1 ; tie"
    assert lines[-1] == ".ends ln_trim_ctrl"


def test_cell_missing_from_the_library_fails():
    with pytest.raises(macro_netlist.NetlistError, match="not in the kit"):
        macro_netlist.logic_subckt(VERILOG.replace("inv_1", "inv_2"), macro_netlist.library_pins(LIBRARY))


def test_unknown_pin_fails():
    with pytest.raises(macro_netlist.NetlistError, match="does not have"):
        macro_netlist.logic_subckt(VERILOG.replace(".A(", ".B("), macro_netlist.library_pins(LIBRARY))


def test_assign_statement_fails():
    with pytest.raises(macro_netlist.NetlistError, match="assign"):
        macro_netlist.instances(VERILOG.replace("endmodule", " assign SIGN = net;\nendmodule"))


def test_empty_netlist_fails():
    with pytest.raises(macro_netlist.NetlistError, match="no standard cells"):
        macro_netlist.instances("module ln_trim_ctrl (CLK);\nendmodule\n")


def test_macro_wires_logic_outputs_to_the_amplifier():
    text = macro_netlist.macro(VERILOG, LIBRARY, "6_final.v")
    assert "XAMP VDD VSS INP INN OUT IREF CLK SIGN MAG6 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 ln_amp" in text
    assert ".subckt ledger_null VDD VSS INP INN OUT IREF CLK RST_N TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_LOAD" in text


# RUN

def code_levels(code, vdd=1.8):
    magnitude = abs(code)
    levels = [vdd if code < 0 else 0.0] + [vdd * ((magnitude >> bit) & 1) for bit in range(6, -1, -1)]
    return {name: np.array([level]) for name, level in zip(macro_run.CODE_NODES, levels)}


def test_code_from_sign_and_magnitude_outputs():
    assert macro_run.code_at(code_levels(40), 0, 1.8) == 40
    assert macro_run.code_at(code_levels(-127), 0, 1.8) == -127
    assert macro_run.code_at(code_levels(1), 0, 1.8) == 1


def test_code_output_between_the_rails_fails():
    levels = code_levels(40)
    levels["xmacro.mag3"] = np.array([0.9])
    with pytest.raises(macro_run.MacroError, match="between the rails"):
        macro_run.code_at(levels, 0, 1.8)


def synthetic_run(before, after, code_before=0, code_after=40, vdd=1.8):
    time = np.linspace(0, macro_run.STOP, 20001)
    out = np.where(time < 10 * macro_run.PERIOD, before, after)
    out = out + 1e-3 * np.sin(2 * np.pi * time / macro_run.PERIOD)  # ripple at the clock
    clock = np.zeros_like(time)
    columns = [time, out, clock]
    for name in macro_run.CODE_NODES:
        early = code_levels(code_before, vdd)[name][0]
        late = code_levels(code_after, vdd)[name][0]
        columns.append(np.where(time < 10 * macro_run.PERIOD, early, late))
    return np.column_stack(columns)


def test_move_is_input_referred_and_signed():
    code_before, code_after, out_before, out_after, move = macro_run.figures(synthetic_run(0.15, 0.15092), 1.8)
    assert (code_before, code_after) == (0, 40)
    assert out_before == pytest.approx(0.15, abs=1e-9)
    assert move == pytest.approx(92e-6, rel=1e-4)
    *_, down = macro_run.figures(synthetic_run(0.15092, 0.15), 1.8)
    assert down == pytest.approx(-92e-6, rel=1e-4)


def test_missing_column_fails():
    with pytest.raises(macro_run.MacroError, match="saved vectors"):
        macro_run.figures(synthetic_run(0.15, 0.151)[:, :5], 1.8)
