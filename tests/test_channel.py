import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("channel", Path(__file__).parent.parent / "benches" / "channel.py")
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)


def test_tank_tunes_to_the_carrier():
    assert channel.tuning_capacitance() == pytest.approx(79.16e-12, rel=1e-3)


def test_coupling_sets_the_drive():
    # 1 V of drive: about 39 mA in the primary, 1.0 ohm of mutual reactance, and a
    # loaded-Q-4 tank raise the secondary to about 0.16 V
    assert channel.tank_per_drive() == pytest.approx(0.158, rel=0.03)
