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


def devices(text, keep):
    """Device lines whose names pass keep, lower case, with avss as ground and comments dropped."""
    found = set()
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "xX" and keep(fields[0].lower()):
            found.add(" ".join("0" if field == "avss" else field for field in [fields[0].lower(), *fields[1:]]))
    return found


def test_slice_clock_copies_the_clock_generator():
    generator = (ROOT / "spice" / "outifa_clkgen.spice").read_text()
    timing = generator[generator.index("* latch strobe"):generator.index("* encoder clock")]
    nand = {f"xq5{name} {nodes}" for name, nodes in [
        ("pa", "eqn q2d avdd avdd sg13_lv_pmos w=2u l=0.13u"), ("pb", "eqn d4 avdd avdd sg13_lv_pmos w=2u l=0.13u"),
        ("na", "eqn q2d eqm 0 sg13_lv_nmos w=2u l=0.13u"), ("nb", "eqm d4 0 0 sg13_lv_nmos w=2u l=0.13u")]}
    assert "XQ5 avdd avss q2d d4 eqn outifa_clkgen_nand" in timing
    assert "XPA y a avdd avdd sg13_lv_pmos w=2u l=0.13u" in generator

    # the phase split only drives the track-and-hold and stands in as a load
    phase_split = ("xe1", "xeg", "xph", "xpb", "xka", "xkb")
    expected = devices(timing, lambda name: not name.startswith(phase_split) and name not in ("xws", "xq5")) | nand
    copied = "\n".join(line for line in (ROOT / "bench" / "slice_clock.inc").read_text().splitlines()
                       if "as in the clock generator" in line)
    assert devices(copied, lambda name: True) == expected
