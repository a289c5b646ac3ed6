import subprocess
import sys
from pathlib import Path

import pytest

from measurements import supply_post

ROOT = Path(__file__).resolve().parents[1]
PREAMPS = 32


def write_run(folder, currents, avdd_pieces=(1.199, 1.1985), with_wiring=True):
    """A run folder: an array with one resistor from avss to each tail's source piece, and its operating point."""
    cells = [".subckt outifa_preamp_array avdd avss ibn"]
    voltages = {"avdd": 1.2, "ibn": 0.6}
    # each preamp's two tails, one finger each, with the given current split 40:60 between them
    for index, current in enumerate(currents):
        preamp = 2 * index + 1
        for side, share in (("a", 0.4), ("b", 0.6)):
            source = f"avss__t{preamp}{side}" if with_wiring else "avss"
            cells.append(f"X{preamp}{side} xp{preamp}_tail{side} ibn__g{preamp}{side} {source} avss "
                         f"sg13_lv_nmos w=8u l=1u")
            if with_wiring:
                cells.append(f"Rw{preamp}{side} avss {source} 10")
                voltages[f"xarray.{source}"] = 2 * share * current * 10
            voltages[f"xarray.xp{preamp}_tail{side}"] = 0.2
    # an end dummy, whose tail is not counted
    if with_wiring:
        cells.append("X0 avss__t0 ibn__g0 xp0_taila avss sg13_lv_nmos w=8u l=1u")
        cells.append("Rw0 avss avss__t0 10")
        voltages["xarray.avss__t0"] = 0.5e-3
    cells.append("XD ibn ibn avss__d avss sg13_lv_nmos w=8u l=1u")
    for number, volts in enumerate(avdd_pieces):
        cells.append(f"Rd{number} avdd avdd__p{number} 1")
        voltages[f"xarray.avdd__p{number}"] = volts
    cells.append(".ends outifa_preamp_array")
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    (folder / "run.sp").write_text("* run\nvavdd avdd 0 1.2\nxarray avdd 0 ibn outifa_preamp_array\n.end\n")
    names = list(voltages)
    raw = ["Title: * run", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
           "No. Points: 1", "Variables:"]
    raw += [f"\t{i}\tv({name})\tvoltage" for i, name in enumerate(names)]
    raw += ["Values:", f" 0\t{voltages[names[0]]:.15e}"] + [f"\t{voltages[name]:.15e}" for name in names[1:]]
    (folder / "op.raw").write_text("\n".join(raw) + "\n")


def run(folder):
    return subprocess.run([sys.executable, "-m", "measurements.supply_post", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_known_drop_and_spread(tmp_path):
    currents = [100e-6] * PREAMPS
    currents[5] = 101e-6
    write_run(tmp_path, currents)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["avdd_drop_mv"]) == pytest.approx(1.5)
    assert float(found["avss_rise_mv"]) == pytest.approx(1.212)
    assert float(found["rail_drop_mv"]) == pytest.approx(2.712)
    assert float(found["tail_spread_pct"]) == pytest.approx(100 / (100 + 1 / PREAMPS), rel=1e-6)


def test_current_sign_follows_the_wiring(tmp_path):
    currents = [100e-6] * PREAMPS
    currents[0] = 50e-6
    write_run(tmp_path, currents)
    folder = tmp_path
    ports, resistors, devices = supply_post.subcircuit(folder / "cells.spice", "outifa_preamp_array")
    nets = supply_post.instance_nets(folder / "run.sp", "xarray", ports)
    found = supply_post.figures(supply_post.read_raw(folder / "op.raw"), ports, resistors, devices, nets, "xarray")
    assert found["tail_spread_pct"] == pytest.approx(50 / (100 - 50 / PREAMPS) * 100)
    assert found["avss_rise_mv"] == pytest.approx(1.2)


def test_netlist_without_supply_wiring_fails(tmp_path):
    write_run(tmp_path, [100e-6] * PREAMPS, with_wiring=False)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no wiring resistance" in result.stderr


def test_missing_operating_point_fails(tmp_path):
    write_run(tmp_path, [100e-6] * PREAMPS)
    (tmp_path / "op.raw").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "op.raw" in result.stderr


def test_cut_raw_file_fails(tmp_path):
    write_run(tmp_path, [100e-6] * PREAMPS)
    text = (tmp_path / "op.raw").read_text().splitlines()
    (tmp_path / "op.raw").write_text("\n".join(text[:-3]) + "\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "values for" in result.stderr


def test_too_few_tails_fail(tmp_path):
    write_run(tmp_path, [100e-6] * 8)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "tails of 8 preamps found" in result.stderr
