import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "demo" / "gray7" / "tb" / "run.sh"
NETLIST = ROOT / "demo" / "gray7" / "gray7.v"
FAULTS = ["gray7_toggle_from_q_n", "gray7_ripple_from_q", "gray7_toggle_dropped", "gray7_toggle_stuck",
          "gray7_clock_pair_swapped"]


def simulate(tmp_path, *netlists, **env):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    env = dict(os.environ, GRAY7_TB_DIR=str(tmp_path / "out"), **env)
    return subprocess.run(["sh", str(RUN), *map(str, netlists)], capture_output=True, text=True, env=env)


def test_structural_netlist_passes(tmp_path):
    done = simulate(tmp_path, NETLIST)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "gray7_tb PASS" in done.stdout


@pytest.mark.parametrize("fault", FAULTS)
def test_fault_fails(tmp_path, fault):
    copy = tmp_path / "demo" / "gray7" / "gray7.v"
    copy.parent.mkdir(parents=True)
    shutil.copy(NETLIST, copy)
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    done = simulate(tmp_path, copy)
    assert done.returncode != 0
    assert "gray7_tb FAIL" in done.stdout + done.stderr
    assert "gray7_tb PASS" not in done.stdout


def test_missing_netlist_fails(tmp_path):
    done = simulate(tmp_path, tmp_path / "gray7.v")
    assert done.returncode != 0
    assert "no netlist" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "gray7.v"
    netlist.write_text("module gray7 (INP, INN, VBN, PRE_B, G);\n\tinput INP INN;\n\tlo_tspc_div2_1 b0 (\n")
    done = simulate(tmp_path, netlist)
    assert done.returncode != 0
    assert "does not compile" in done.stderr


def test_silent_finish_fails(tmp_path):
    netlist = tmp_path / "gray7.v"
    netlist.write_text("module gray7 (INP, INN, VBN, PRE_B, G);\n\tinput INP, INN, VBN, PRE_B;\n"
                       "\toutput [6:0] G;\n\tinitial $finish;\nendmodule\n")
    done = simulate(tmp_path, netlist)
    assert done.returncode != 0
    assert "no PASS line" in done.stderr


def test_missing_kit_fails(tmp_path):
    done = simulate(tmp_path, NETLIST, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert "no kit models" in done.stderr
