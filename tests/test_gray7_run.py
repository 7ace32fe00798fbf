import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "demo" / "gray7"))
import hot_run  # noqa: E402


@pytest.mark.xfail(strict=True, reason="at 600 MHz, just above 64 times the largest hot fmin (583 MHz), the ripple's "
                   "last divider b6 lets its own output sag to 73% of vdd, outside the 10% band, because fmin.sp "
                   "stretches one clock phase at a time and b6 sees a long high phase and a long low phase in turn")
def test_hot_at_64_times_fmin(tmp_path):
    assert hot_run.main(["--corner", "hot", "--mhz", "600", "--out", str(tmp_path)]) == 0
