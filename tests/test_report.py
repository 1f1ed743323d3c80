import json

import pandas as pd
import pytest

from cavmin import CavminError, cli
from cavmin.checks import offgrid
from cavmin.liberty import library


def build_with(tmp_path, small_char):
    build = tmp_path / "build"
    (build / "char" / "ntv").mkdir(parents=True)
    (build / "check").mkdir()
    found = small_char("inv_2", "ntv") | {"commit": "abc1234", "points": 42,
                                          "midpoint_worst": {"A->Y negative_unate rise delay": [2.5, 30.0, 0.5],
                                                             "A->Y negative_unate fall slew": [-1.0, -9.0, 0.2]}}
    (build / "char" / "ntv" / "inv_2.json").write_text(json.dumps(found))
    rows = [["sky130_fd_sc_hd__inv_2", "ntv", "A->Y negative_unate", "rise", "delay", "both", 2e-9, 3e-15, 1.01e-9, 1e-9,
             1.0, 10.0, 0.2, True],
            ["sky130_fd_sc_hd__inv_2", "ntv", "A", "rise", "capacitance", "both", 2e-9, 3e-15, 2.02e-15, 2e-15,
             1.0, float("nan"), 0.2, True]]
    pd.DataFrame(rows, columns=offgrid.COLUMNS).to_csv(build / "check" / "offgrid_ntv.csv", index=False)
    pd.DataFrame([], columns=library.LEFT_OUT).to_csv(build / "check" / "left_out_ntv.csv", index=False)
    return build


def test_report_tables_name_their_run_and_units(tmp_path, small_char):
    build = build_with(tmp_path, small_char)
    written = cli.report("ntv", build, tmp_path / "out", "python -m cavmin report --corner ntv")
    assert sorted(path.name for path in written) == ["capacitance_ntv.csv", "grid_ntv.csv", "left_out_ntv.csv", "offgrid_ntv.csv"]
    for path in written:
        assert path.read_text().startswith("# characterised at commit abc1234; made by 'python -m cavmin report --corner ntv'")
    timing = pd.read_csv(tmp_path / "out" / "offgrid_ntv.csv", comment="#")
    assert timing["table_ns"].tolist() == [1.01] and timing["kind"].tolist() == ["delay"]
    pins = pd.read_csv(tmp_path / "out" / "capacitance_ntv.csv", comment="#")
    assert pins["table_ff"].tolist() == [2.02] and pins["pin"].tolist() == ["A"]
    grid = pd.read_csv(tmp_path / "out" / "grid_ntv.csv", comment="#")
    assert grid["midpoint_worst_share"].tolist() == [0.5] and grid["points"].tolist() == [42]


def test_report_without_the_checks_fails(tmp_path, small_char):
    build = build_with(tmp_path, small_char)
    (build / "check" / "left_out_ntv.csv").unlink()
    with pytest.raises(CavminError, match="left_out_ntv"):
        cli.report("ntv", build, tmp_path / "out", "report")
    assert not (tmp_path / "out").exists()


def table_checks(build, temps, shares):
    """Check files of both devices at each temperature; shares gives each device's current shares of its points."""
    (build / "check").mkdir(parents=True, exist_ok=True)
    for temp in temps:
        for device, current in shares.items():
            frame = pd.DataFrame({"vds": [0.01, 0.30, 1.20], "current_share": current, "junction_share": [0.1, 0.3, 0.2],
                                  "charge_share": [0.05, 0.01, 0.02], "pass": [True, True, True]})
            frame.to_csv(build / "check" / f"tables_tt_{temp:g}_{device}.csv", index=False)
            pd.DataFrame({"least_gds": [3e-19, 1e-20]}).to_csv(build / "check" / f"gds_tt_{temp:g}_{device}.csv", index=False)


@pytest.mark.parametrize("current, whole, below", [([0.9, 0.2, 0.4], 0.9, 0.9), ([0.2, 0.9, 0.4], 0.9, 0.2)])
def test_table_report_takes_the_largest_share_of_each_device_and_temperature(tmp_path, current, whole, below):
    build = tmp_path / "build"
    table_checks(build, (15.0, 100.0), {"sky130_fd_pr__nfet_01v8": current, "sky130_fd_pr__pfet_01v8_hvt": [0.1, 0.1, 0.1]})
    written = cli.table_report("tt", [15.0, 100.0], build, tmp_path / "out", "python -m cavmin tablereport --temp 15 100")
    assert [path.name for path in written] == ["table_accuracy_tt_15.csv", "table_accuracy_tt_100.csv"]
    found = pd.read_csv(written[1], comment="#")
    assert found["temp_c"].tolist() == [100.0, 100.0]
    assert found["current_share"].tolist() == [whole, 0.1]
    assert found["current_share_below_50mv"].tolist() == [below, 0.1]
    assert found["points_below_50mv"].tolist() == [1, 1] and found["least_gds_s"].tolist() == [1e-20, 1e-20]


def test_table_report_without_a_temperature_checked_raises(tmp_path):
    build = tmp_path / "build"
    table_checks(build, (15.0,), {"sky130_fd_pr__nfet_01v8": [0.1] * 3, "sky130_fd_pr__pfet_01v8_hvt": [0.1] * 3})
    with pytest.raises(CavminError, match="tables_tt_50_sky130_fd_pr__nfet_01v8.csv"):
        cli.table_report("tt", [15.0, 50.0], build, tmp_path / "out", "python -m cavmin tablereport")
    assert not (tmp_path / "out").exists()
