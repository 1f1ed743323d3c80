import io
import math
import os
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, benchmark, kit, mismatch
from cavmin.arcs import ArcState
from cavmin.checks import transient as transient_check
from cavmin.solver import dc

# a tiny study: 32 samples, two settings at one temperature, one of the 11 halvings passing, two cores
TINY = {"count": 32, "settings": 2, "temperatures": 1, "passing": 1, "ngspice_per_sample": 3}


def test_halvings_follow_the_bisection():
    assert benchmark.halvings() == 11
    assert benchmark.searched() == 12
    assert benchmark.halvings(0.0, 1.0, 0.25) == 2
    assert benchmark.halvings(0.0, 1.0, 0.24) == 3


def test_search_range_must_rise():
    with pytest.raises(CavminError, match="range"):
        benchmark.halvings(1.0, 0.5, 0.001)


def test_cpu_of_a_missing_process_raises():
    assert benchmark.process_seconds(os.getpid()) >= 0
    with pytest.raises(CavminError, match="no CPU time"):
        benchmark.process_seconds(0)


def test_set_bisection_by_hand():
    assert benchmark.set_evaluations(100, passing=2, chunk=16, steps=3) == 100 * 3 + 16 * 1
    # a chunk larger than the set evaluates the whole set
    assert benchmark.set_evaluations(8, passing=0, chunk=16, steps=2) == 8 + 8 * 2
    assert benchmark.set_evaluations(100, passing=3, chunk=16, steps=3) == 400


@pytest.mark.parametrize("passing", [-0.5, 3.5])
def test_passing_halvings_past_the_search_raise(passing):
    with pytest.raises(CavminError, match="passing"):
        benchmark.set_evaluations(100, passing=passing, chunk=16, steps=3)


def test_empty_set_raises():
    with pytest.raises(CavminError, match="no set bisection"):
        benchmark.set_evaluations(0)


def test_study_items_by_hand():
    items = {item: (engine, evaluations, loads) for item, engine, evaluations, loads in benchmark.study_items(2, cores=2, **TINY)}
    assert list(items) == list(benchmark.ITEMS)
    assert items["unscreened set bisection"] == ("solver", 2 * (32 * 2 + 16 * 10), 0)
    assert items["screened set bisection"] == ("solver", 448, 0)
    assert items["screen training"] == ("solver", 64, 0)
    assert items["per-sample prefix"] == ("solver", 2 * 12 * 32, 0)
    assert items["final lo and hi"] == ("solver", 2 * 2 * 32, 0)
    assert items["worst sample bisection"] == ("solver", 24, 0)
    assert items["ngspice reference"] == ("ngspice", 2 * (64 * 2 + 10 + 64 * 3), 6)
    assert items["ngspice reference guide"] == ("solver", 2 * 2 * 12 * 64, 0)
    assert items["sampling schemes"] == ("solver", 2 * 256 * 12, 0)
    assert sum(evaluations for _, evaluations, _ in items.values()) == 11756


def test_cell_without_arc_state_raises():
    with pytest.raises(CavminError, match="arc states"):
        benchmark.study_items(0, **TINY)
    with pytest.raises(CavminError, match="arc states"):
        benchmark.scaled_costs({"a": 0.001}, {"a": (4, 1), "b": (10, 0)})


@pytest.mark.parametrize("share", [0.0, 1.01])
def test_screened_share_past_its_range_raises(share):
    with pytest.raises(CavminError, match="screened share"):
        benchmark.study_items(2, screened_share=share, **TINY)


@pytest.mark.parametrize("count", [0, -2.5, float("nan"), True, "12"])
def test_bad_ngspice_count_raises(count):
    with pytest.raises(CavminError, match="ngspice evaluations"):
        benchmark.study_items(2, **(TINY | {"ngspice_per_sample": count}))


def test_bad_ngspice_count_raises_before_any_run(tmp_path):
    with pytest.raises(CavminError, match="ngspice evaluations"):
        benchmark.stage(tmp_path / "build", tmp_path / "out", "# stamp\n", ngspice_per_sample=0)
    assert not (tmp_path / "out").exists()


def test_scaled_cost_takes_the_largest_unit_in_either_order():
    shapes = {"a": (4, 1), "b": (3, 2), "c": (5, 2)}
    found = benchmark.scaled_costs({"a": 0.004, "b": 0.009}, shapes)
    assert found["a"] == (0.004, "measured") and found["b"] == (0.009, "measured")
    assert found["c"][0] == pytest.approx(0.0015 * 10) and "5 transistors x 2 arc states" in found["c"][1]
    found = benchmark.scaled_costs({"a": 0.008, "b": 0.009}, shapes)
    assert found["c"][0] == pytest.approx(0.002 * 10)


@pytest.mark.parametrize("measured", [{}, {"a": math.nan}, {"a": -0.001}, {"a": 0.0}, {"a": "4 ms"}, {"a": True}, {"x": 0.001}])
def test_missing_or_garbled_cost_raises(measured):
    with pytest.raises(CavminError):
        benchmark.scaled_costs(measured, {"a": (4, 1), "b": (3, 2)})


def test_projection_by_hand():
    shapes = {"a": (2, 2), "b": (3, 4)}
    frame = benchmark.projection({"a": 0.001}, {"a": 0.01}, {"a": 2.0}, shapes, cores=2, **TINY)
    cells = frame[frame["cell"].isin(["a", "b"])]
    seconds = cells.groupby("cell")["cpu_hours"].sum() * 3600
    assert seconds["a"] == pytest.approx(11096 * 0.001 + 660 * 0.01 + 6 * 2.0)
    assert seconds["b"] == pytest.approx(11096 * 0.003 + 660 * 0.03 + 6 * 2.0)
    sums = frame[(frame["cell"] == "all") & (frame["item"] != "total")].set_index("item")
    assert sums.loc["ngspice reference", "loads"] == 12 and sums.loc["ngspice reference", "engine"] == "ngspice"
    assert sums.loc["per-sample prefix", "evaluations"] == 2 * 768 and sums.loc["per-sample prefix", "engine"] == "solver"
    total = frame.iloc[-1]
    assert total["item"] == "total" and total["cpu_hours"] == pytest.approx(94.784 / 3600)
    assert total["wall_hours"] == pytest.approx(94.784 / 3600 / 2)
    assert total["status"] == "met"


def test_projection_limit_just_past_and_at_the_wall_time():
    shapes = {"a": (2, 2)}
    wall = (11096 * 0.001 + 660 * 0.01 + 6 * 2.0) / 3600 / 2
    assert benchmark.projection({"a": 0.001}, {"a": 0.01}, {"a": 2.0}, shapes, cores=2, limit=wall * 0.999, **TINY).iloc[-1]["status"] == "missed"
    assert benchmark.projection({"a": 0.001}, {"a": 0.01}, {"a": 2.0}, shapes, cores=2, limit=wall * 1.001, **TINY).iloc[-1]["status"] == "met"


@pytest.mark.parametrize("loads", [{}, {"a": math.nan}, {"a": 0.0}])
def test_missing_or_garbled_load_raises(loads):
    with pytest.raises(CavminError):
        benchmark.projection({"a": 0.001}, {"a": 0.01}, loads, {"a": (2, 2)}, **TINY)


def test_verdict_at_and_past_the_target():
    assert benchmark.verdict(10.0, 10.0) == "met"
    assert benchmark.verdict(9.99, 10.0) == "missed"
    assert benchmark.verdict(0.5, None) == "no target"
    with pytest.raises(CavminError):
        benchmark.verdict(math.nan, 3.0)


def test_speed_by_hand():
    found = benchmark.speed(1000, 0.01, 0.1, 10.0)
    assert found["solver_us"] == pytest.approx(10.0) and found["ngspice_us"] == pytest.approx(100.0)
    assert found["ngspice_over_solver"] == pytest.approx(10.0) and found["status"] == "met"
    assert math.isnan(benchmark.speed(1, 1.0, 0.3, None)["target"])


@pytest.mark.parametrize("units, solver, spice", [(0, 1.0, 1.0), (10, 0.0, 1.0), (10, 1.0, math.nan), (10, 1.0, -1.0), (2.5, 1.0, 1.0)])
def test_speed_without_a_measurement_raises(units, solver, spice):
    with pytest.raises(CavminError):
        benchmark.speed(units, solver, spice, 10.0)


def test_largest_difference_keeps_its_sign_in_either_order():
    assert benchmark.largest([-3.0, 2.0]) == -3.0
    assert benchmark.largest([2.0, -3.0]) == -3.0
    assert benchmark.largest([3.0, -2.0]) == 3.0
    with pytest.raises(CavminError):
        benchmark.largest([])
    with pytest.raises(CavminError):
        benchmark.largest([1.0, math.nan])


def row(kind, **figures):
    values = {"cell": "inv_2", "kind": kind, "vdd_v": 0.2, "arc_states": 1, "cases": 512, "points": 101, "unit": "point",
              "solver_us": 1.0, "ngspice_us": 10.0, "ngspice_over_solver": 10.0, "target": 10.0, "status": "met",
              "solver_warmup_s": 0.1, "worst_vm_mv": math.nan, "worst_snm_mv": math.nan, "worst_delay_pct": math.nan,
              "worst_slew_pct": math.nan}
    return values | figures


def test_agreement_at_and_past_each_bound():
    assert benchmark.agrees(row("dc", worst_vm_mv=10.0, worst_snm_mv=-10.0))
    assert not benchmark.agrees(row("dc", worst_vm_mv=10.01, worst_snm_mv=0.0))
    assert not benchmark.agrees(row("dc", worst_vm_mv=0.0, worst_snm_mv=-10.01))
    assert benchmark.agrees(row("transient", worst_delay_pct=5.0, worst_slew_pct=-5.0))
    assert not benchmark.agrees(row("transient", worst_delay_pct=-5.01, worst_slew_pct=0.0))


def test_agreement_without_figures_raises():
    with pytest.raises(CavminError, match="not all numbers"):
        benchmark.agrees(row("dc", worst_vm_mv=0.1))
    with pytest.raises(CavminError, match="kind"):
        benchmark.agrees(row("ac", worst_vm_mv=0.1, worst_snm_mv=0.1))


def test_speed_table_columns_and_refusals():
    frame = benchmark.speed_table([row("dc", worst_vm_mv=0.1, worst_snm_mv=0.2), row("transient", worst_delay_pct=6.0, worst_slew_pct=0.1)])
    assert list(frame.columns) == benchmark.SPEED_COLUMNS
    assert frame["agrees"].tolist() == [True, False]
    with pytest.raises(CavminError, match="no benchmark rows"):
        benchmark.speed_table([])
    broken = row("dc", worst_vm_mv=0.1, worst_snm_mv=0.2)
    del broken["solver_us"]
    with pytest.raises(CavminError, match="solver_us"):
        benchmark.speed_table([broken])


def inverter(middle, gain=4.0):
    x = np.linspace(0.0, 1.0, 101)
    return x, np.clip(0.5 - gain * (x - middle), 0.0, 1.0)


def test_dc_differences_by_hand():
    state = ArcState("A", "Y", "negative_unate", ())
    x, y = inverter(0.5)
    shifted = inverter(0.52)[1]
    mine = (np.array([x, x]), np.array([y, y]))
    theirs = (np.array([x, x]), np.array([shifted, y]))
    vm, snm = benchmark.dc_differences(state, mine, theirs)
    # VM = (0.5 + 4 m)/5 on these curves, and the margin code gives 370.0 and 356.7 mV for the two loops
    assert vm == pytest.approx(-0.016, abs=1e-12)
    assert snm == pytest.approx(0.37 - 0.35667, abs=1e-5)
    assert benchmark.dc_differences(state, mine, mine) == (0.0, 0.0)


def test_one_load_a_state(tmp_path, monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "2")
    seen = []

    def one():
        seen.append(os.environ["CAVMIN_JOBS"])
        (tmp_path / "runs" / "0_A" / "part0").mkdir(parents=True)
        return "found"

    assert benchmark.in_one_load(one, tmp_path / "runs")[0] == "found"
    assert seen == ["1"] and os.environ["CAVMIN_JOBS"] == "2"

    def split():
        for part in ("part0", "part1"):
            (tmp_path / "runs" / "0_A" / part).mkdir(parents=True)

    with pytest.raises(CavminError, match="2 loads"):
        benchmark.in_one_load(split, tmp_path / "runs")
    with pytest.raises(CavminError, match="0 loads"):
        benchmark.in_one_load(lambda: None, tmp_path / "runs")


def test_study_projection_frame_holds_every_item_and_cell():
    shapes = {"a": (2, 2), "b": (3, 4)}
    frame = benchmark.projection({"a": 0.001}, {"a": 0.01}, {"a": 2.0}, shapes, cores=2, **TINY)
    assert list(frame.columns) == benchmark.PROJECTION_COLUMNS
    assert len(frame) == len(benchmark.ITEMS) * 3 + 1
    assert isinstance(frame, pd.DataFrame) and not frame["cpu_hours"].isna().any()


# the stage's own measurements on a small case, which make benchmark otherwise runs only by hand

BUILD = Path(__file__).resolve().parent.parent / "build"


def test_dc_speed_of_two_pairs_gives_a_full_row_that_agrees(tmp_path):
    try:
        device_tables = dc.load_tables("tt", 25.0, BUILD)
    except CavminError as error:
        pytest.fail(f"the benchmark's own test needs the tt device tables at 25 C in build/tables ({error})", pytrace=False)
    pairs = mismatch.sobol(kit.read_cell("inv_2").devices, mismatch.avt(BUILD), 2, 3.0)
    row = benchmark.dc_speed("inv_2", 0.20, pairs, device_tables, tmp_path, "tt", 25.0)
    frame = benchmark.speed_table([row])
    assert list(frame.columns) == benchmark.SPEED_COLUMNS
    assert row["cases"] == 4 and row["points"] == benchmark.SOLVER_POINTS
    assert row["solver_us"] > 0 and row["ngspice_us"] > 0 and row["solver_warmup_s"] > 0
    assert bool(frame["agrees"].iloc[0]) and abs(row["worst_vm_mv"]) < 0.1 and abs(row["worst_snm_mv"]) < 0.1


def written(path, stamp):
    text = path.read_text()
    assert text.startswith(stamp)
    return pd.read_csv(io.StringIO("".join(line for line in text.splitlines(keepends=True) if not line.startswith("#"))))


def test_stage_on_one_cell_writes_both_tables(tmp_path):
    # the runs go to a build folder of the test's own, which reads the inputs of BUILD through links
    build = tmp_path / "build"
    build.mkdir()
    for name in ("tables", "pelgrom", "char", "index"):
        if (BUILD / name).is_dir():
            (build / name).symlink_to(BUILD / name)
    try:
        dc.load_tables("tt", 25.0, build)
        mismatch.avt(build)
        transient_check.index("inv_2", build)
    except CavminError as error:
        pytest.fail(f"the benchmark stage needs the tt device tables at 25 C, the Pelgrom fit and the ntv index of inv_2 "
                    f"in {BUILD} ({error})", pytrace=False)

    stamp = "# benchmark of one cell\n"
    out = tmp_path / "out"
    first, second = benchmark.stage(build, out, stamp, cells=("inv_2",), pair_count=2, sample_counts=(1,), ngspice_samples=2)
    assert (first, second) == (out / "benchmark.csv", out / "study_projection.csv")
    assert (build / "runs" / "benchmark" / "inv_2" / "failure").is_dir()

    speeds = written(first, stamp)
    assert list(speeds.columns) == benchmark.SPEED_COLUMNS
    assert speeds["cell"].tolist() == ["inv_2", "inv_2"] and speeds["kind"].tolist() == ["dc", "transient"]
    # the verdict against the target is a measured figure, so only its form is tested
    assert speeds["cases"].tolist() == [4, 1] and speeds["status"].iloc[0] in ("met", "missed")
    assert speeds["status"].iloc[1] == "no target"
    assert (speeds["solver_us"] > 0).all() and (speeds["ngspice_us"] > 0).all() and speeds["agrees"].all()

    projected = written(second, stamp)
    assert list(projected.columns) == benchmark.PROJECTION_COLUMNS
    assert len(projected) == len(benchmark.ITEMS) * (len(kit.STUDY_CELLS) + 1) + 1
    cells = projected[projected["cell"] != "all"]
    assert set(cells["cell"]) == set(kit.STUDY_CELLS)
    assert (cells[cells["cell"] == "inv_2"]["cost"] == "measured").all()
    assert cells[cells["cell"] != "inv_2"]["cost"].str.startswith("scaled").all()
    assert (projected["cpu_hours"] > 0).all()
    total = projected.iloc[-1]
    assert total["item"] == "total" and total["cpu_hours"] == pytest.approx(cells["cpu_hours"].sum(), rel=1e-3)


def test_stage_refuses_a_cell_that_is_not_studied_before_it_runs(tmp_path):
    with pytest.raises(CavminError, match="nand2_1 is no study cell"):
        benchmark.stage(tmp_path / "build", tmp_path / "out", "# stamp\n", cells=("inv_2", "nand2_1"))
    assert not (tmp_path / "build").exists() and not (tmp_path / "out").exists()
