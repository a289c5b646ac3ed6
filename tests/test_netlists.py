import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def generator():
    spec = importlib.util.spec_from_file_location("generate", ROOT / "spice" / "generate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("name", ["outifa_ladder", "outifa_preamp_array", "outifa_latch_array", "outifa_front", "outifa_adc"])
def test_committed_netlist_is_generated(name):
    assert (ROOT / "spice" / f"{name}.spice").read_text() == generator().netlists()[name]


def test_every_position_has_its_latch():
    text = generator().latch_array()
    for j in range(1, 64):
        plus, minus = (f"op{j}", f"on{j}") if j % 2 else (f"op{j - 1}", f"on{j + 1}")
        assert f"XL{j} avdd avss {plus} {minus} strobe t{j - 1} " in text


def test_preamp_taps_mirror():
    text = generator().preamp_array()
    assert "XP1 avdd avss vhp tap1 vhn tap63 " in text
    assert "XP63 avdd avss vhp tap63 vhn tap1 " in text
    assert "XP0 avdd avss vhp refb vhn reft " in text
