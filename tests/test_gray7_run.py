import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "demo" / "gray7"))
import hot_run  # noqa: E402


def test_hot_below_64_times_fmin(tmp_path):
    """600 MHz at hot, under the 680 MHz that 64 times the largest hot fmin gives: b6 and g5 see phases of 53 ns."""
    assert hot_run.main(["--corner", "hot", "--mhz", "600", "--out", str(tmp_path)]) == 0
