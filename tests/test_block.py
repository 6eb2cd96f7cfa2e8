import tomllib

import pytest

from adlgen import block

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "flow" / "c2mos_sr" / "config.mk"
STRUCTURAL = ROOT / "flow" / "c2mos_sr" / "c2mos_sr.v"
BIT = CASES / "block_bit.v"


def problems_of(final, structural=BIT, config=CONFIG):
    return block.check(config, structural, final)[1]


def test_the_final_netlist_with_fill_cells_passes():
    final, problems = block.check(CONFIG, BIT, CASES / "block_bit_final.v")
    assert problems == []
    assert final.cell_counts() == {"c2mos_latp": 1, "c2mos_latn": 1, "gdrv_x4": 1, "gdrv_x16": 2,
                                   "sg13g2_fill_8": 1, "sg13g2_fill_4": 1, "sg13g2_fill_2": 1, "sg13g2_fill_1": 1}


def test_a_kit_buffer_on_a_net_fails():
    assert problems_of(CASES / "block_bit_buffered.v") == [
        "latp_0.D is on net1, not D", "input1 (sg13g2_buf_1) was added"]


def test_a_missing_instance_fails():
    assert problems_of(CASES / "block_bit_missing.v") == ["latn_0 (c2mos_latn) is missing"]


def test_a_renamed_instance_fails():
    assert problems_of(CASES / "block_bit_renamed.v") == [
        "latn_0 (c2mos_latn) is missing", "latn_0_1 (c2mos_latn) was added"]


def test_a_changed_connection_fails():
    assert problems_of(CASES / "block_bit_rewired.v") == [
        "latn_0.CLK is on latch_clk_n, not latch_clk", "latn_0.CLK_N is on latch_clk, not latch_clk_n"]


def test_a_kit_cell_that_config_does_not_list_fails():
    assert problems_of(CASES / "block_bit_decap.v") == ["FILLER_1_2 (sg13g2_decap_4) was added"]


def test_a_fill_cell_on_a_net_and_a_changed_cell_or_port_fail(tmp_path):
    text = (CASES / "block_bit_final.v").read_text()
    cases = {
        "joined": (text.replace("sg13g2_fill_1 FILLER_1_2 ();", "sg13g2_fill_1 FILLER_1_2 (.A(half_0));"),
                   ["FILLER_1_2 (sg13g2_fill_1) was added on half_0"]),
        "swapped": (text.replace("gdrv_x4 clk_in (", "gdrv_x16 clk_in ("), ["clk_in is a gdrv_x16, not a gdrv_x4"]),
        "port": (text.replace(" output Q;", " inout Q;"),
                 ["ports [('CLK', 'input'), ('D', 'input'), ('Q', 'inout')], "
                  "not [('CLK', 'input'), ('D', 'input'), ('Q', 'output')]"]),
    }
    for name, (changed, expected) in cases.items():
        path = tmp_path / f"{name}.v"
        path.write_text(changed)
        assert problems_of(path) == expected, name


@pytest.mark.parametrize("final", ["block_bit_garbled.v", "no_such_netlist.v"])
def test_a_garbled_or_missing_netlist_fails(final, capsys):
    with pytest.raises(block.BlockError):
        problems_of(CASES / final)
    assert block.main(["check", str(CONFIG), str(BIT), str(CASES / final)]) == 1
    assert "FAIL" in capsys.readouterr().err


@pytest.mark.parametrize("text", [
    "module c2mos_sr (D, Q, CLK);\n input D;\n output Q;\n input CLK;\n assign Q = D;\nendmodule\n",
    "module c2mos_sr (D, Q, CLK);\n input D;\n output Q;\n input CLK;\n gdrv_x4 clk_in (CLK, D);\nendmodule\n",
    "module c2mos_sr (D, Q, CLK);\n input [1:0] D;\n output Q;\n input CLK;\nendmodule\n",
    "module c2mos_sr (D, Q, CLK);\n input D;\n output Q;\n gdrv_x4 clk_in (.A(CLK), .Y(Q));\nendmodule\n",
    "module c2mos_sr (D, Q, CLK);\n input D;\n output Q;\n input CLK;\n gdrv_x4 clk_in (.A(clk), .Y(Q));\nendmodule\n",
    "module c2mos_sr (D, Q, CLK);\n input D;\n output Q;\n input CLK;\n",
])
def test_a_netlist_that_cannot_be_read_whole_fails(text, tmp_path):
    path = tmp_path / "final.v"
    path.write_text(text)
    with pytest.raises(block.BlockError):
        block.read_verilog(path)


def test_the_config_must_name_its_fill_cells(tmp_path):
    assert block.config_cells(CONFIG) == {"sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8"}
    config = tmp_path / "config.mk"
    for text in ["export DESIGN_NAME = c2mos_sr\n", "export FILL_CELLS = sg13g2_fill_1 \\\n  sg13g2_fill_2\n"]:
        config.write_text(text)
        with pytest.raises(block.BlockError):
            block.config_cells(config)
    with pytest.raises(block.BlockError):
        block.config_cells(tmp_path / "no_such.mk")


def test_the_structural_register_chains_sixteen_bits():
    netlist = block.read_verilog(STRUCTURAL)
    assert list(netlist.ports) == ["D", "Q", "CLK"]
    assert netlist.cell_counts() == {"c2mos_latp": 16, "c2mos_latn": 16, "gdrv_x4": 1, "gdrv_x16": 2}
    pins = {name: instance.pins for name, instance in netlist.instances.items()}
    assert pins["clk_in"] == {"A": "CLK", "Y": "clk_pre"}
    assert pins["clk_drv"] == {"A": "clk_pre", "Y": "latch_clk"}
    assert pins["clkn_drv"] == {"A": "latch_clk", "Y": "latch_clk_n"}
    data = "D"
    for bit in range(16):
        for latch in (f"latp_{bit}", f"latn_{bit}"):
            assert pins[latch]["D"] == data
            assert (pins[latch]["CLK"], pins[latch]["CLK_N"]) == ("latch_clk", "latch_clk_n")
            data = pins[latch]["Q_N"]
    assert data == "Q"


def test_the_committed_schematic_is_the_generators(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "c2mos_sr.spice"
    assert block.main(["schematic", "flow/c2mos_sr/c2mos_sr.v", "--out", str(out)]) == 0
    committed = (ROOT / "cells" / "c2mos_sr.spice").read_text()
    assert out.read_text().replace(str(out), "cells/c2mos_sr.spice") == committed
    assert ".subckt c2mos_sr D Q CLK VDD VSS" in committed


def test_the_schematic_refuses_a_pin_its_cell_lacks(tmp_path):
    path = tmp_path / "bad.v"
    path.write_text((CASES / "block_bit.v").read_text().replace(".Y(clk_pre)", ".Z(clk_pre)"))
    with pytest.raises(block.BlockError, match="gdrv_x4 has no pin Z"):
        block.schematic(block.read_verilog(path), ROOT / "cells", "bad.v", "test")


def register_outputs(vectors, bits=16):
    """Q after each vector, from a zero-delay model of the latch chain; None while unknown."""
    latches = [None] * (2 * bits)
    clock = data = None
    outputs = []
    for vector in vectors:
        for setting in vector.removeprefix("? ").split():
            name, value = setting.split("=")
            clock, data = (int(value), data) if name == "CLK" else (clock, int(value))
        for index in range(2 * bits):
            if clock == (1 if index % 2 == 0 else 0):
                source = data if index == 0 else latches[index - 1]
                latches[index] = None if source is None else 1 - source
        outputs.append(latches[-1])
    return outputs


def test_the_vectors_judge_q_only_once_it_is_known_and_see_both_levels():
    vectors = block.shift_vectors()
    outputs = register_outputs(vectors)
    judged = [output for vector, output in zip(vectors, outputs) if not vector.startswith("?")]
    assert len(vectors) == 56 and len(judged) == 24
    assert outputs[30] is None and outputs[31] is not None
    assert set(judged) == {0, 1}
    # D changes only as CLK rises, never as it falls
    assert all(vector.removeprefix("? ") == "CLK=0" for vector in vectors[1::2])


def test_the_configured_vectors_are_the_generators():
    config = tomllib.loads((ROOT / "signoff" / "c2mos.toml").read_text())
    cell = next(cell for cell in config["cell"] if cell["name"] == "c2mos_sr")
    assert cell["vectors"] == block.shift_vectors()
    assert (config["routed"]["gds"], cell["schematic"]) == ("build/c2mos_sr/c2mos_sr.gds", "cells/c2mos_sr.spice")
