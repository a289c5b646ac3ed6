import pytest

from measurements import results_table


@pytest.mark.parametrize("config, bench, expected", [
    ("outifa", "dc_fast", "schematic, extracted array"),
    ("outifa", "sndr_compare", "schematic, extracted array"),
    ("outifa", "slice_offset", "schematic"),
    ("outifa", "encoder_flow", "routed encoder, stock flow"),
    ("outifa_preamp_array", "array_dc", "schematic, extracted array (RC)"),
    ("outifa", "ramp_fast", "schematic, extracted array (C)"),
])
def test_netlist_of_each_bench(config, bench, expected):
    found = results_table.netlist(results_table.load(config), bench)
    assert found.startswith(expected)
    assert ("extracted" in found) == ("extracted" in expected)


def test_table_row_that_is_not_its_row_fails(tmp_path):
    folder = tmp_path / "build" / "signoff" / "outifa" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nslice_hysteresis,tt mode=1,-0.07,mV,schematic\n")
    (folder / "table.md").write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                     "|---|---|---|---|---|---|---|---|\n"
                                     "| Another row | at most 1 | 0.5 | mV | tt | 0.5 | 0.5 | met on the schematic |\n")
    with pytest.raises(ValueError, match="is not row slice_hysteresis"):
        results_table.rows(tmp_path)
