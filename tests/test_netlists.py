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


def test_switch_share_probes_are_sized_as_the_array():
    sizes = generator().SIZES
    sweep = (ROOT / "bench" / "dc_sweep.inc").read_text()
    assert f"xswitch switchin 0 cmlow avdd sg13_lv_pmos {sizes['average_switch']}\n" in sweep
    assert f"xresistor resistorin cmlow 0 rppd {sizes['average_fast']}\n" in sweep
    assert f"modeb op3 avdd sg13_lv_pmos {sizes['average_switch']}" in generator().preamp_array()


def test_saturation_probes_are_sized_as_the_input_devices():
    preamp = (ROOT / "spice" / "outifa_preamp.spice").read_text()
    assert "XA1 outn inp taila avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k}" in preamp
    assert "XB1 outp inn tailb avss sg13_lv_nmos w={16u*k} l=0.5u ng={4*k}" in preamp
    sweep = (ROOT / "bench" / "dc_sweep.inc").read_text()
    assert "xlow lowd lowg lows 0 sg13_lv_nmos w=16u l=0.5u ng=4\n" in sweep
    assert "xhigh highd highg highs 0 sg13_lv_nmos w=16u l=0.5u ng=4\n" in sweep


def test_loop_references_tap_31_everywhere():
    benches = [ROOT / "bench" / name for name in ("dc_sweep.inc", "array_dc.sp", "mode_change.sp", "cm_loop.sp")]
    for bench in benches:
        assert "outifa_cm_loop" in bench.read_text() and " tap31 ibn ibp vbleed mode outifa_cm_loop" in bench.read_text()
    assert "XCM avdd avss tap31 ibn ibp vbleed mode outifa_cm_loop" in generator().front()
    assert "vcmref cmref 0 {0.6+31*6.25m}" in (ROOT / "bench" / "slice_clock.inc").read_text()


def test_benches_wire_every_ladder_tap_once_in_order():
    """Each ladder and array instance of a bench lists tap1 to tap63 in order, so that no two taps are shorted."""
    taps = [f"tap{j}" for j in generator().POSITIONS]
    found = 0
    for bench in sorted((ROOT / "bench").glob("*.sp")) + sorted((ROOT / "bench").glob("*.inc")):
        for line in bench.read_text().splitlines():
            fields = line.split("$")[0].split()
            if fields and fields[-1] in ("outifa_ladder", "outifa_preamp_array"):
                found += 1
                assert [field for field in fields if field.startswith("tap")] == taps, f"{bench.name}: {fields[0]}"
    assert found >= 8
