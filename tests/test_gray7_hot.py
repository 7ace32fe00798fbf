import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "gray7"
# .spef.txt, since the repository ignores *.spef
SPEF = CASES / "pair.spef.txt"
sys.path.insert(0, str(ROOT / "demo" / "gray7"))
sys.path.insert(0, str(ROOT / "benches"))
import hot_run  # noqa: E402
from waves import WaveError, write_waves  # noqa: E402

MHZ = 600.0
PERIOD = 1e-6 / MHZ
VDD = 1.32
POINTS = 20
# each new code appears this share of a period after its input edge
SETTLE = 0.3


def good_codes():
    return [hot_run.gray(count % hot_run.CODES) for count in range(hot_run.STEPS + 1)]


def counter_waves(path, codes, mid=None, drop=None, stop=None):
    """G columns holding codes[k] from SETTLE after input edge START + k - 1; mid puts one column at half vdd
    across one sample, as (step, bit)."""
    periods = stop or hot_run.START + hot_run.STEPS
    times = [index * PERIOD / POINTS for index in range(POINTS * periods + 1)]
    columns = {}
    for bit in range(hot_run.BITS):
        wave = []
        for moment in times:
            step = min(max(math.floor(moment / PERIOD - hot_run.START - SETTLE) + 1, 0), len(codes) - 1)
            wave.append(VDD if codes[step] >> bit & 1 else 0.0)
        columns[f"v(g{bit})"] = wave
    if mid is not None:
        step, bit = mid
        sample = hot_run.sample_times(PERIOD)[step]
        columns[f"v(g{bit})"] = [VDD / 2 if abs(moment - sample) < PERIOD / 4 else value
                                 for moment, value in zip(times, columns[f"v(g{bit})"])]
    columns["v(vdd)"] = [VDD] * len(times)
    if drop:
        del columns[drop]
    return write_waves(path, times, columns)


# judge

def test_good_sequence_passes(tmp_path):
    figures, failures = hot_run.judge(counter_waves(tmp_path / "w.txt", good_codes()), MHZ)
    assert failures == []
    assert figures == {"gray7_steps": 130, "gray7_codes": 128, "gray7_bad_steps": 0, "gray7_bad_levels": 0,
                       "gray7_wrong_codes": 0}


def test_missed_step_fails(tmp_path):
    codes = good_codes()
    codes = codes[:50] + [codes[49]] + codes[50:-1]
    path = counter_waves(tmp_path / "w.txt", codes)
    figures, failures = hot_run.judge(path, MHZ)
    assert figures["gray7_bad_steps"] == 1
    assert figures["gray7_wrong_codes"] == 81
    assert any("step 50" in line and "changed nothing" in line for line in failures)
    assert any(line.startswith("v(g") and "first wrong at step 50" in line
               for line in hot_run.lost_state(path, MHZ))


def test_double_change_fails(tmp_path):
    codes = good_codes()
    codes[70] ^= 1 << 5
    figures, failures = hot_run.judge(counter_waves(tmp_path / "w.txt", codes), MHZ)
    assert figures["gray7_bad_steps"] == 2
    assert any("step 70" in line and "G[5]" in line for line in failures)


def test_code_after_preset_must_be_zero(tmp_path):
    codes = [hot_run.gray((count + 1) % hot_run.CODES) for count in range(hot_run.STEPS + 1)]
    figures, failures = hot_run.judge(counter_waves(tmp_path / "w.txt", codes), MHZ)
    assert figures["gray7_bad_steps"] == 0
    assert any("after preset" in line for line in failures)


def test_short_cycle_misses_codes(tmp_path):
    codes = [hot_run.gray(count % 64) for count in range(hot_run.STEPS + 1)]
    figures, failures = hot_run.judge(counter_waves(tmp_path / "w.txt", codes), MHZ)
    assert figures["gray7_codes"] == 64
    assert failures


def test_mid_rail_level_fails(tmp_path):
    figures, failures = hot_run.judge(counter_waves(tmp_path / "w.txt", good_codes(), mid=(40, 2)), MHZ)
    assert figures["gray7_bad_levels"] == 1
    assert any(line.startswith("v(g2) at 0.660 V") for line in failures)


def test_missing_column_fails(tmp_path):
    with pytest.raises(WaveError, match="no column v\\(g4\\)"):
        hot_run.judge(counter_waves(tmp_path / "w.txt", good_codes(), drop="v(g4)"), MHZ)


def test_garbled_wave_fails(tmp_path):
    path = counter_waves(tmp_path / "w.txt", good_codes())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="not a number"):
        hot_run.judge(path, MHZ)


def test_short_wave_fails(tmp_path):
    with pytest.raises(WaveError, match="ends at"):
        hot_run.judge(counter_waves(tmp_path / "w.txt", good_codes(), stop=100), MHZ)


def test_empty_wave_fails(tmp_path):
    (tmp_path / "w.txt").write_text("")
    with pytest.raises(WaveError):
        hot_run.judge(tmp_path / "w.txt", MHZ)


# structural Verilog

def test_counter_netlist():
    ports, nets, instances = hot_run.read_verilog(hot_run.VERILOG)
    assert {"INP", "INN", "VBN", "PRE_B"} | {f"G[{bit}]" for bit in range(7)} <= set(ports)
    assert ports["G[6]"] == "output"
    assert {f"ripple[{bit}]" for bit in range(7)} | {f"tog[{bit}]" for bit in range(6)} <= set(nets)
    assert {cell for cell, _, _ in instances} <= {"lo_cml2cmos_1", "lo_tspc_div2_1", "lo_tspc_dfsbp_1",
                                                  "lo_mtspc_dfsbp_1", "sg13g2_buf_2"}


def test_unknown_statement_fails(tmp_path):
    text = (CASES / "pair.v").read_text().replace("endmodule", "assign Q[0] = ripple[0];\nendmodule")
    (tmp_path / "pair.v").write_text(text)
    with pytest.raises(hot_run.Gray7Error, match="cannot read 'assign"):
        hot_run.read_verilog(tmp_path / "pair.v")


def test_undeclared_port_fails(tmp_path):
    text = (CASES / "pair.v").read_text().replace("input CLK, PRE_B;", "input CLK;\n\twire PRE_B;")
    (tmp_path / "pair.v").write_text(text)
    with pytest.raises(hot_run.Gray7Error, match="port list and declarations differ on PRE_B"):
        hot_run.read_verilog(tmp_path / "pair.v")


def test_node_clash_fails(tmp_path):
    text = (CASES / "pair.v").read_text().replace("wire [1:0] ripple, ripple_n;", "wire [1:0] ripple, ripple_n;\n\twire ripple0;")
    (tmp_path / "pair.v").write_text(text)
    with pytest.raises(hot_run.Gray7Error, match="deck nodes ripple0 stand for two nets"):
        hot_run.read_verilog(tmp_path / "pair.v")


def test_whole_vector_pin_fails(tmp_path):
    text = (CASES / "pair.v").read_text().replace(".A(ripple[1])", ".A(ripple)")
    (tmp_path / "pair.v").write_text(text)
    with pytest.raises(hot_run.Gray7Error, match="undeclared or whole-vector nets ripple"):
        hot_run.read_verilog(tmp_path / "pair.v")


# SPEF

def without_net(text, name):
    """The SPEF text with the *D_NET block of one net taken out."""
    blocks = re.split(r"\n(?=\*D_NET )", text)
    kept = [block for block in blocks if not block.startswith(f"*D_NET {name} ")]
    assert len(kept) == len(blocks) - 1
    return "\n".join(kept)


def pair_wiring(spef):
    ports, nets, instances = hot_run.read_verilog(CASES / "pair.v")
    return hot_run.wiring(ports, nets, instances, hot_run.read_spef(spef))


def test_spef_totals_by_name():
    totals = hot_run.read_spef(SPEF)
    assert totals == pytest.approx({"CLK": 1.25e-15, "PRE_B": 3.5e-15, "Q[0]": 2e-15, "Q[1]": 2.25e-15,
                                    "ripple[0]": 0.75e-15, "ripple[1]": 0.5e-15, "ripple_n[0]": 0.625e-15})


def test_spef_capacitance_unit(tmp_path):
    (tmp_path / "pair.spef").write_text((SPEF).read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    assert hot_run.read_spef(tmp_path / "pair.spef")["PRE_B"] == pytest.approx(3.5e-12)


def test_every_net_wired_but_the_open_one():
    capacitance, unrouted = pair_wiring(SPEF)
    assert unrouted == ["ripple_n[1]"]
    assert len(capacitance) == 7


def test_missing_net_fails(tmp_path):
    (tmp_path / "pair.spef").write_text(without_net((SPEF).read_text(), "*5"))
    with pytest.raises(hot_run.Gray7Error, match=r"no \*D_NET for ripple\[0\]"):
        pair_wiring(tmp_path / "pair.spef")


def test_missing_port_net_fails(tmp_path):
    (tmp_path / "pair.spef").write_text(without_net((SPEF).read_text(), "*4"))
    with pytest.raises(hot_run.Gray7Error, match=r"no \*D_NET for Q\[1\]"):
        pair_wiring(tmp_path / "pair.spef")


def test_extra_net_fails(tmp_path):
    text = (SPEF).read_text().replace("*12 out1", "*12 out1\n*13 net7") + \
        "\n*D_NET *13 0.5\n*CONN\n*END\n"
    (tmp_path / "pair.spef").write_text(text)
    with pytest.raises(hot_run.Gray7Error, match="nets net7 are not in the Verilog"):
        pair_wiring(tmp_path / "pair.spef")


@pytest.mark.parametrize("old, new, message", [
    ("*D_NET *3 2", "*D_NET *3 two", "cannot read"),
    ("*D_NET *3 2", "*D_NET *3", "cannot read"),
    ("*D_NET *3 2", "*D_NET *3 nan", "cannot read"),
    ("*D_NET *3 2", "*D_NET *30 2", r"\*30 is not in the name map"),
    ("*D_NET *4 2.25", "*D_NET *3 2.25", r"Q\[0\] twice"),
    ("*C_UNIT 1 FF\n", "", r"no \*C_UNIT"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", "unit"),
    ("*12 out1", "*12 out1 extra", "name map entry"),
    ('*SPEF "ieee 1481-1999"', "* not one", "not a SPEF file"),
])
def test_garbled_spef_fails(tmp_path, old, new, message):
    text = (SPEF).read_text()
    assert old in text
    (tmp_path / "pair.spef").write_text(text.replace(old, new, 1))
    with pytest.raises(hot_run.Gray7Error, match=message):
        hot_run.read_spef(tmp_path / "pair.spef")


def test_spef_without_nets_fails(tmp_path):
    text = (SPEF).read_text()
    (tmp_path / "pair.spef").write_text(text[:text.index("*D_NET")])
    with pytest.raises(hot_run.Gray7Error, match=r"no \*D_NET"):
        hot_run.read_spef(tmp_path / "pair.spef")


def test_missing_spef_fails(tmp_path, capsys):
    assert hot_run.main(["--spef", str(tmp_path / "none.spef"), "--out", str(tmp_path)]) == 1
    assert "none.spef" in capsys.readouterr().err


# deck

def fake_cells(folder):
    (folder / "lo_tspc_div2_1.spice").write_text(".subckt lo_tspc_div2_1 CLK PRE_B Q Q_N VDD VSS\n.ends\n")
    (folder / "sg13g2_buf_2.spice").write_text(".subckt sg13g2_buf_2 X A VDD VSS\n.ends\n")
    return folder


def test_deck_wires_every_net(tmp_path):
    ports, nets, instances = hot_run.read_verilog(CASES / "pair.v")
    capacitance, _ = hot_run.wiring(ports, nets, instances, hot_run.read_spef(SPEF))
    ports |= {"INP": "input", "INN": "input", "VBN": "input"}
    text = hot_run.deck("hot", MHZ, "header.spice", ports, instances, capacitance, fake_cells(tmp_path),
                        hot_run.converter_fixture())
    lines = text.splitlines()
    assert lines[0].startswith("* gray7 at hot, 600 MHz")
    assert "Xout0 q0 ripple0 vdd vss sg13g2_buf_2" in lines
    assert "Xb1 ripple_n0 pre_b ripple1 ripple_n1 vdd vss lo_tspc_div2_1" in lines
    assert "Cw_ripple_n0 ripple_n0 0 6.25e-16" in lines
    assert len([line for line in lines if line.startswith("Cw_")]) == 7
    assert "set num_threads=1" in lines[lines.index(".control"):]
    assert any(line.startswith("Vinn inn 0 sin(") and "{-(" in line for line in lines)
    assert "Vpre pre_b 0 pwl(0 0 2.91667e-09 0 2.94667e-09 {vdd})" in lines


def test_deck_needs_cml_ports(tmp_path):
    ports, nets, instances = hot_run.read_verilog(CASES / "pair.v")
    with pytest.raises(hot_run.Gray7Error, match="no input INP, INN, VBN"):
        hot_run.deck("hot", MHZ, "header.spice", ports, instances, {}, fake_cells(tmp_path),
                     hot_run.converter_fixture())


def test_deck_pin_mismatch_fails(tmp_path):
    ports, nets, instances = hot_run.read_verilog(CASES / "pair.v")
    ports |= {"INP": "input", "INN": "input", "VBN": "input"}
    fake_cells(tmp_path)
    (tmp_path / "sg13g2_buf_2.spice").write_text(".subckt sg13g2_buf_2 X A B VDD VSS\n.ends\n")
    with pytest.raises(hot_run.Gray7Error, match="out0 \\(sg13g2_buf_2\\): pins B"):
        hot_run.deck("hot", MHZ, "header.spice", ports, instances, {}, tmp_path, hot_run.converter_fixture())


def test_deck_needs_extracted_cell(tmp_path):
    ports, nets, instances = hot_run.read_verilog(CASES / "pair.v")
    ports |= {"INP": "input", "INN": "input", "VBN": "input"}
    with pytest.raises(hot_run.Gray7Error, match="run signoff extract"):
        hot_run.deck("hot", MHZ, "header.spice", ports, instances, {}, tmp_path, hot_run.converter_fixture())
