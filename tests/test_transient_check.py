import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, cli, kit, measure, mismatch, tables
from cavmin.arcs import cell_states
from cavmin.checks import solver as solver_check
from cavmin.checks import transient as transient_check
from cavmin.solver import dc, transient

NFET, PFET = kit.DEVICES
# A_VT of 10 and 5 mV*um, in the V*um that fixed_samples takes
AVTS = {NFET: 10.0 / 1e3, PFET: 5.0 / 1e3}
SLEWS = [1.5e-10, 1.2e-9, 9.6e-9]
LOADS = [5e-16, 4e-15, 3.2e-14]
NEAR = 1e-9
BUILD = Path(__file__).resolve().parent.parent / "build"
# a reach of inv_2 inside every edge of the tables, the same on both engines
REACH = {"least_vgs": -0.05, "greatest_vgs": 0.72, "greatest_vds": 0.71, "least_vbs": -0.02, "greatest_vbs": 0.03,
         "greatest_vdb": 0.71}


def rows(*changes):
    """A frame as the agreement check builds it, one row a change to a passing inv_2 edge."""
    found = []
    for change in changes:
        reach = {f"{engine}_{quantity}": value for engine in transient_check.ENGINES for quantity, value in REACH.items()}
        reach |= {f"{column}_device": "X0" for column in reach}
        row = {"cell": "inv_2", "arc": "A->Y none", "edge": "rise", "output_edge": "fall", "vdd": 0.70, "slew": SLEWS[1],
               "load": LOADS[1], "sample": 0, "delay_error_pct": 1.0, "slew_error_pct": 1.0, "sample_set": "full"} | reach | change
        row["delay_ngspice"], row["slew_ngspice"] = 2e-10, 3e-10
        row["delay_solver"] = row["delay_ngspice"] * (1 + row["delay_error_pct"] / 100)
        row["slew_solver"] = row["slew_ngspice"] * (1 + row["slew_error_pct"] / 100)
        row["pass"] = abs(row["delay_error_pct"]) <= 5.0 and abs(row["slew_error_pct"]) <= 5.0
        found.append(row)
    return pd.DataFrame(found, columns=transient_check.COLUMNS + transient_check.REACH_COLUMNS + ["sample_set"])


def written_char(build, found):
    path = build / "char" / "ntv" / "inv_2.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(found if isinstance(found, str) else json.dumps(found))
    return path


def test_bound_is_five_percent():
    assert transient_check.BOUND == 5.0


# picked and index

@pytest.mark.parametrize("values, expected", [([1, 2, 3], [1, 2, 3]), ([1, 2, 3, 4], [1, 3, 4]),
                                              ([10, 20, 30, 40, 50, 60, 70], [10, 40, 70])])
def test_picked_takes_first_middle_and_last(values, expected):
    assert transient_check.picked(values) == expected


def test_index_reads_slews_and_loads_of_the_char_json(tmp_path, small_char):
    written_char(tmp_path, small_char("inv_2"))
    slews, loads = transient_check.index("inv_2", tmp_path)
    assert slews == small_char("inv_2")["index_1"] and loads == small_char("inv_2")["index_2"]
    assert all(1e-12 < slew < 1e-6 for slew in slews) and all(1e-17 < load < 1e-11 for load in loads)
    assert transient_check.index("sky130_fd_sc_hd__inv_2", tmp_path) == (slews, loads)


def test_index_without_char_json_raises(tmp_path):
    with pytest.raises(CavminError, match="char or the index stage"):
        transient_check.index("inv_2", tmp_path)


def written_index(build, slews, loads):
    path = build / "index" / "ntv" / "inv_2.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"index_1": slews, "index_2": loads}))
    return path


def test_index_of_a_cell_not_characterised_is_that_of_the_first_pass(tmp_path):
    written_index(tmp_path, SLEWS, LOADS)
    assert transient_check.index("inv_2", tmp_path) == (SLEWS, LOADS)


def test_index_of_a_characterised_cell_is_that_of_its_tables(tmp_path, small_char):
    written_index(tmp_path, [value * 3 for value in SLEWS], [value * 3 for value in LOADS])
    written_char(tmp_path, small_char("inv_2"))
    assert transient_check.index("inv_2", tmp_path) == (small_char("inv_2")["index_1"], small_char("inv_2")["index_2"])


def test_index_of_a_garbled_first_pass_raises(tmp_path):
    written_index(tmp_path, SLEWS[:2], LOADS)
    with pytest.raises(CavminError, match="three positive values"):
        transient_check.index("inv_2", tmp_path)


def test_index_of_garbled_json_raises(tmp_path, small_char):
    written_char(tmp_path, json.dumps(small_char("inv_2"))[:80])
    with pytest.raises(CavminError):
        transient_check.index("inv_2", tmp_path)


def without_loads(found):
    del found["index_2"]


def with_text(found):
    found["index_1"][1] = "fast"


def with_none(found):
    found["index_1"] = None


def with_two_loads(found):
    found["index_2"] = found["index_2"][:2]


def with_zero_slew(found):
    found["index_1"][0] = 0.0


@pytest.mark.parametrize("change", [without_loads, with_text, with_none, with_two_loads, with_zero_slew])
def test_index_of_a_bad_char_json_raises(tmp_path, small_char, change):
    found = small_char("inv_2")
    change(found)
    written_char(tmp_path, found)
    with pytest.raises(CavminError):
        transient_check.index("inv_2", tmp_path)


# points and samples

def test_the_reduced_sample_takes_the_middle_point_at_the_grid_supply():
    slews = [1e-10, 2e-10, 4e-10, 8e-10, 1.6e-9]
    loads = [1e-15, 2e-15, 4e-15, 8e-15]
    assert transient_check.points(slews, loads, reduced=True) == [(0.70, 4e-10, 4e-15)]


def test_points_are_nine_at_each_grid_supply_and_one_at_each_other():
    slews = [1e-10, 2e-10, 4e-10, 8e-10, 1.6e-9]
    loads = [1e-15, 2e-15, 4e-15, 8e-15]
    found = transient_check.points(slews, loads)
    grid = [(0.70, slew, load) for slew in (1e-10, 4e-10, 1.6e-9) for load in (1e-15, 4e-15, 8e-15)]
    assert found == grid + [(0.40, 4e-10, 4e-15), (1.10, 4e-10, 4e-15), (1.80, 4e-10, 4e-15)]
    top = [(1.80, slew, load) for slew in (1e-10, 4e-10, 1.6e-9) for load in (1e-15, 4e-15, 8e-15)]
    assert transient_check.points(slews, loads, grid_supplies=(0.70, 1.80)) == grid + [(0.40, 4e-10, 4e-15), (1.10, 4e-10, 4e-15)] + top


@pytest.mark.parametrize("cell", ["inv_2", "nor3_1"])
def test_samples_are_nominal_then_the_first_eight_distinct_instances_of_the_fixed_pairs(cell):
    devices = kit.read_cell(cell).devices
    found = transient_check.samples(cell, AVTS)
    assert found.shape == (9, len(devices))
    assert not found[0].any()
    assert len({tuple(row) for row in found[1:]}) == 8
    instances = solver_check.fixed_samples(cell, AVTS).reshape(-1, len(devices))
    # each sample is an instance of the fixed pairs, and they come in the pairs' order
    places = [next(at for at, row in enumerate(instances) if np.array_equal(row, sample)) for sample in found[1:]]
    assert places == sorted(places) and places[0] == 0
    sigma = np.array([AVTS[device.model] / math.sqrt(device.width * device.length) for device in devices])
    assert np.allclose(np.abs(found[1:]), 2 * sigma, rtol=1e-12, atol=0)


def test_samples_skip_an_instance_that_repeats_an_earlier_one(monkeypatch):
    pairs = np.array([[[1.0, -1.0], [1.0, -1.0]], [[-1.0, 1.0], [1.0, -1.0]], [[-1.0, -1.0], [1.0, 1.0]]])
    monkeypatch.setattr(solver_check, "fixed_samples", lambda cell, avts: pairs)
    found = transient_check.samples("inv_2", AVTS, count=4)
    assert found[1:].tolist() == [[1.0, -1.0], [-1.0, 1.0], [-1.0, -1.0], [1.0, 1.0]]
    with pytest.raises(CavminError, match="only 4 distinct instances"):
        transient_check.samples("inv_2", AVTS, count=5)


@pytest.mark.parametrize("cell, expected", [
    ("a2bb2oi_1", [("A1_N", "positive_unate", "A2_N=0 B1=0 B2=0"), ("A2_N", "positive_unate", "A1_N=0 B1=0 B2=0"),
                   ("B1", "negative_unate", "A1_N=0 A2_N=1 B2=1"), ("B2", "negative_unate", "A1_N=0 A2_N=1 B1=1")]),
    ("xnor2_1", [("A", "negative_unate", "B=0"), ("A", "positive_unate", "B=1"), ("B", "negative_unate", "A=0"),
                 ("B", "positive_unate", "A=1")]),
    ("buf_8", [("A", "positive_unate", "none")]),
])
def test_the_reduced_sample_takes_the_first_arc_state_of_each_pin_and_sense(cell, expected):
    found = transient_check.reduced_states(solver_check.states(cell))
    assert [(state.pin, state.sense, state.side_text) for state in found] == expected


def test_the_reduced_sample_takes_the_nominal_cell_and_two_instances():
    found = transient_check.samples("buf_8", AVTS, transient_check.REDUCED_SAMPLES)
    assert found.shape == (3, 22)
    assert not found[0].any()
    assert np.array_equal(found[1:], transient_check.samples("buf_8", AVTS)[1:3])


def test_samples_without_an_avt_raise():
    with pytest.raises(CavminError):
        transient_check.samples("inv_2", {NFET: AVTS[NFET]})


# error and worst

def test_error_is_percent_of_ngspice():
    assert transient_check.error(1.05e-10, 1.0e-10) == pytest.approx(5.0, abs=NEAR)
    assert transient_check.error(0.95e-10, 1.0e-10) == pytest.approx(-5.0, abs=NEAR)


def test_error_of_a_negative_delay_keeps_the_sign_of_solver_minus_ngspice():
    assert transient_check.error(-1.2e-11, -1.0e-11) == pytest.approx(-20.0, abs=NEAR)
    assert transient_check.error(-0.8e-11, -1.0e-11) == pytest.approx(20.0, abs=NEAR)


@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("errors", [[-4.2, 3.1, 1.0], [1.0, 3.1, -4.2], [3.1, -4.2, 1.0]])
def test_worst_picks_the_largest_magnitude(kind, errors):
    other = "slew" if kind == "delay" else "delay"
    frame = rows(*({f"{kind}_error_pct": value, f"{other}_error_pct": 0.5 * (at + 1), "sample": at}
                   for at, value in enumerate(errors)))
    row = transient_check.worst(frame, kind)
    assert row[f"{kind}_error_pct"] == -4.2
    assert row["sample"] == errors.index(-4.2)


def test_worst_of_a_group_keeps_its_own_rows():
    frame = rows({"vdd": 0.70, "delay_error_pct": 4.0}, {"vdd": 0.40, "delay_error_pct": 2.0},
                 {"vdd": 0.40, "delay_error_pct": -3.0})
    assert transient_check.worst(frame[frame["vdd"] == 0.40], "delay")["delay_error_pct"] == -3.0


def test_worst_of_an_empty_frame_raises():
    with pytest.raises(CavminError):
        transient_check.worst(rows(), "delay")


@pytest.mark.parametrize("kind", ["delay", "slew"])
def test_worst_with_a_nan_raises(kind):
    frame = rows({}, {f"{kind}_error_pct": 2.0})
    frame.loc[0, f"{kind}_error_pct"] = np.nan
    with pytest.raises(CavminError):
        transient_check.worst(frame, kind)


# summary

def test_summary_lists_exactly_the_edges_past_the_bound():
    frame = rows({"slew": SLEWS[0], "load": LOADS[0], "delay_error_pct": 4.99},
                 {"cell": "nor3_1", "arc": "B->Y A=0 C=0", "edge": "fall", "slew": SLEWS[1], "load": LOADS[2], "sample": 3,
                  "delay_error_pct": 5.01, "slew_error_pct": 0.5},
                 {"cell": "nor3_1", "arc": "C->Y A=0 B=0", "edge": "rise", "vdd": 0.40, "slew": SLEWS[2], "load": LOADS[1],
                  "sample": 7, "delay_error_pct": 0.2, "slew_error_pct": -5.01})
    lines, misses = transient_check.summary(frame)
    assert len(agreement_lines(lines)) == 3
    assert misses == [
        "nor3_1 B->Y A=0 C=0 input fall at 0.7 V, slew 1.2e-09 s, load 3.2e-14 F, sample 3: delay +5.01 %, slew +0.50 %",
        "nor3_1 C->Y A=0 B=0 input rise at 0.4 V, slew 9.6e-09 s, load 4e-15 F, sample 7: delay +0.20 %, slew -5.01 %"]


def test_summary_within_the_bound_gives_one_line_per_cell_and_supply():
    changes = [{"cell": cell, "vdd": vdd, "sample": sample, "delay_error_pct": sign * (sample + 1), "slew_error_pct": -sign * sample}
               for cell in ("inv_2", "nor3_1") for vdd in (0.70, 0.40) for sample, sign in ((0, 1), (1, -1), (2, 1))]
    lines, misses = transient_check.summary(rows(*changes))
    assert misses == []
    lines = agreement_lines(lines)
    assert [line.split(":")[0] for line in lines] == ["inv_2 at 0.7 V", "inv_2 at 0.4 V", "nor3_1 at 0.7 V", "nor3_1 at 0.4 V"]
    assert all("3 edges, worst delay error +3.00 %" in line and "worst slew error -2.00 %" in line for line in lines)


def agreement_lines(lines):
    return [line for line in lines if " on " not in line.split(":")[0]]


# reach of the transistors' biases

@pytest.mark.parametrize("quantity, edge, sign", [("least_vgs", tables.VGS[0], -1), ("greatest_vgs", tables.VGS[-1], 1),
                                                  ("greatest_vds", tables.VDS[-1], 1), ("least_vbs", tables.VBS[0], -1),
                                                  ("greatest_vbs", tables.VBS[-1], 1), ("greatest_vdb", tables.RAMPS["drain"], 1)])
@pytest.mark.parametrize("engine", transient_check.ENGINES)
def test_a_reach_just_past_an_edge_of_the_tables_misses(engine, quantity, edge, sign):
    inside = rows({f"{engine}_{quantity}": edge + sign * 0.5 * tables.EDGE, f"{engine}_{quantity}_device": "X2"})
    assert transient_check.summary(inside)[1] == []
    past = rows({f"{engine}_{quantity}": edge + sign * 2 * tables.EDGE, f"{engine}_{quantity}_device": "X2"})
    misses = transient_check.summary(past)[1]
    assert len(misses) == 1 and misses[0].startswith(f"inv_2 on {engine}: X2 reaches {quantity} {edge + sign * 2 * tables.EDGE:+.4f} V")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["least first", "least last"])
def test_reach_takes_the_extreme_of_the_cases_in_either_order(order):
    changes = [{"sample": 0, "ngspice_least_vgs": -0.31, "ngspice_least_vgs_device": "X0", "solver_greatest_vds": 0.74,
                "solver_greatest_vds_device": "X0"},
               {"sample": 1, "vdd": 1.8, "ngspice_least_vgs": -0.90, "ngspice_least_vgs_device": "X2",
                "solver_greatest_vds": 1.96, "solver_greatest_vds_device": "X3"}]
    found = transient_check.reach(rows(*(changes[at] for at in order))).set_index(["engine", "bias"])
    assert found.loc[("ngspice", "least_vgs"), ["value_v", "transistor", "vdd_v", "sample"]].tolist() == [-0.90, "X2", 1.8, 1]
    assert found.loc[("solver", "greatest_vds"), ["value_v", "transistor"]].tolist() == [1.96, "X3"]
    assert found.loc[("solver", "greatest_vds"), "room_v"] == pytest.approx(tables.VDS[-1] - 1.96)
    assert found.loc[("ngspice", "least_vgs"), "room_v"] == pytest.approx(-0.90 - tables.VGS[0])


def test_reach_without_its_columns_or_with_a_garbled_value_raises():
    frame = rows({})
    with pytest.raises(CavminError, match="no solver_least_vgs column"):
        transient_check.reach(frame.drop(columns=["solver_least_vgs"]))
    frame["ngspice_greatest_vbs"] = "high"
    with pytest.raises(CavminError, match="ngspice_greatest_vbs is missing or not a number"):
        transient_check.reach(frame)


def test_reach_leaves_out_the_supplies_left_out():
    found = transient_check.reach(pd.concat([rows({}), left_out()], ignore_index=True))
    assert set(found["cell"]) == {"inv_2"} and len(found) == len(transient_check.ENGINES) * len(dc.REACH)


def test_an_off_table_error_is_named_by_its_case():
    state = solver_check.states("xnor2_1")[0]
    cases = [(state, "rise", 1e-15, 0), (state, "fall", 2e-15, 3)]
    reason = transient_check.off_table_reason(tables.OffTable("xnor2_1: X5 passes", 1), cases)
    assert reason == f"{solver_check.arc_name(state)}, input fall, load 2e-15 F, sample 3: xnor2_1: X5 passes"
    assert transient_check.off_table_reason(tables.OffTable("xnor2_1: X5 passes"), cases) == "xnor2_1: X5 passes"


# output edge

def test_output_falls_on_a_rising_input_of_a_negative_unate_state():
    [state] = cell_states(kit.FUNCTIONS["inv_2"], ["A"])
    assert state.sense == "negative_unate"
    assert not transient_check.output_rises(state, "rise")
    assert transient_check.output_rises(state, "fall")


def test_output_rises_on_a_rising_input_of_a_positive_unate_state():
    state = SimpleNamespace(sense="positive_unate")
    assert transient_check.output_rises(state, "rise")
    assert not transient_check.output_rises(state, "fall")


# report

def test_transient_report_writes_the_worst_of_each_group(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "source_commit", lambda: "abc1234")
    frame = rows({"delay_error_pct": 1.0, "slew_error_pct": 0.5, "slew": SLEWS[0], "load": LOADS[0], "sample": 0},
                 {"edge": "fall", "output_edge": "rise", "delay_error_pct": -1.0, "slew_error_pct": 2.0},
                 {"delay_error_pct": -4.0, "slew_error_pct": 0.2, "slew": SLEWS[2], "load": LOADS[1], "sample": 4},
                 {"vdd": 0.40, "delay_error_pct": 0.3, "slew_error_pct": -0.4},
                 {"edge": "fall", "output_edge": "rise", "delay_error_pct": 6.0, "slew_error_pct": -1.5, "sample": 2},
                 {"delay_error_pct": 2.5, "slew_error_pct": 3.0, "slew": SLEWS[1], "load": LOADS[2], "sample": 8},
                 {"cell": "nor3_1", "arc": "A->Y B=0 C=0", "delay_error_pct": -2.0, "slew_error_pct": 4.5})
    source = tmp_path / "build" / "check" / "transient_tt_25.csv"
    source.parent.mkdir(parents=True)
    frame.to_csv(source, index=False, float_format="%.9g")

    path, _ = cli.transient_report("tt", 25.0, tmp_path / "build", tmp_path / "results", "cavmin transientreport")
    assert path == tmp_path / "results" / "transient_agreement_tt_25.csv"
    first = path.read_text().splitlines()[0]
    assert first.startswith("# made by 'cavmin transientreport' at commit abc1234")
    table = pd.read_csv(path, skiprows=1)
    groups = [("inv_2", "A->Y none", "rise", 0.7), ("inv_2", "A->Y none", "fall", 0.7), ("inv_2", "A->Y none", "rise", 0.4),
              ("nor3_1", "A->Y B=0 C=0", "rise", 0.7)]
    assert list(table[["cell", "arc", "input_edge", "vdd_v"]].itertuples(index=False, name=None)) == groups
    assert table["edges"].tolist() == [3, 2, 1, 1]
    assert table["worst_delay_error_pct"].tolist() == [-4.0, 6.0, 0.3, -2.0]
    assert table["worst_slew_error_pct"].tolist() == [3.0, 2.0, -0.4, 4.5]
    assert table["pass"].tolist() == [True, False, True, True]
    rise = table.iloc[0]
    assert (rise["delay_at_slew_s"], rise["delay_at_load_f"], rise["delay_at_sample"]) == (SLEWS[2], LOADS[1], 4)
    assert (rise["slew_at_slew_s"], rise["slew_at_load_f"], rise["slew_at_sample"]) == (SLEWS[1], LOADS[2], 8)


@pytest.mark.parametrize("marks, message", [
    (["full", "reduced", "full"], "nor3_1 ran on the reduced sample"),
    (["reduced", "full", "reduced"], "inv_2 ran on the reduced sample"),
    (["full", None, "full"], "no sample_set"),
])
def test_transient_report_refuses_rows_of_the_reduced_sample(tmp_path, marks, message):
    frame = rows({"sample_set": marks[0]}, {"cell": "nor3_1", "arc": "A->Y B=0 C=0", "sample_set": marks[1]},
                 {"sample_set": marks[2]})
    source = tmp_path / "build" / "check" / "transient_tt_25.csv"
    source.parent.mkdir(parents=True)
    frame.to_csv(source, index=False)
    with pytest.raises(CavminError, match=message):
        cli.transient_report("tt", 25.0, tmp_path / "build", tmp_path / "results", "cavmin transientreport")
    assert not (tmp_path / "results").exists()


def test_transient_report_without_the_check_csv_raises(tmp_path):
    with pytest.raises(CavminError, match="transient stage"):
        cli.transient_report("tt", 25.0, tmp_path / "build", tmp_path / "results", "cavmin transientreport")
    assert not (tmp_path / "results").exists()


# batches over the workers

@pytest.fixture(scope="module")
def inv_2():
    try:
        device_tables = dc.load_tables("tt", 25.0, BUILD)
    except CavminError as error:
        pytest.fail(f"the batch tests need the tt device tables at 25 C in build/tables ({error}); "
                    "run `.venv/bin/python -m cavmin tables` first", pytrace=False)
    return transient.Cell("inv_2", device_tables)


def two_batches():
    """A batch of one case and a later batch of two, so that the larger one is handed out first."""
    [state] = solver_check.states("inv_2")
    return [(0.70, 1e-10, [(state, "rise", 2e-15, 0)]), (0.70, 2e-10, [(state, "rise", 2e-15, 0), (state, "fall", 4e-15, 1)])]


SHIFTS = np.array([[0.0] * 4, [0.02, -0.01, 0.015, -0.03]])


def test_batches_over_two_workers_come_back_in_order_as_solved_in_one(inv_2, monkeypatch):
    thresholds = measure.Thresholds.from_header(kit.read_header())
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    alone = transient_check.solve_batches(inv_2, two_batches(), SHIFTS, thresholds)
    monkeypatch.setenv("CAVMIN_JOBS", "2")
    spread = transient_check.solve_batches(inv_2, two_batches(), SHIFTS, thresholds)
    assert [len(found) for _, found, _ in spread] == [1, 2]
    for (corners, found, seconds), (corners_alone, found_alone, _) in zip(spread, alone):
        assert np.array_equal(corners, corners_alone)
        assert [case[:4] for case in found] == [case[:4] for case in found_alone]
        assert all(np.array_equal(case[4], other[4]) for case, other in zip(found, found_alone))
        assert seconds > 0
    assert spread[1][1][0][0] != spread[1][1][1][0]
    assert transient_check.shared == {}


def test_a_step_refused_in_a_worker_raises_naming_its_batch(inv_2, monkeypatch):
    thresholds = measure.Thresholds.from_header(kit.read_header())
    monkeypatch.setenv("CAVMIN_JOBS", "2")
    monkeypatch.setattr(transient, "ITERATIONS", 1)
    monkeypatch.setattr(transient, "CUTS", 0)
    with pytest.raises(transient.StepRefused, match=r"^inv_2 at 0\.7 V, slew 1e-10 s: the step from \S+ s was refused after 1 cuts"):
        transient_check.solve_batches(inv_2, two_batches(), SHIFTS, thresholds)
    assert transient_check.shared == {}


def test_a_garbled_worker_count_raises(inv_2, monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "two")
    with pytest.raises(CavminError, match="CAVMIN_JOBS"):
        transient_check.solve_batches(inv_2, two_batches(), SHIFTS, measure.Thresholds.from_header(kit.read_header()))


# the ngspice runs of a batch

def captured_ramps(monkeypatch, solved):
    """The ramps that spice_batch hands to ngspice for two cases of inv_2 whose solver figures are solved."""
    found = []

    def run(cell, state, runs, folder, process, temp, nets=()):
        found.extend(runs)
        return [(np.array([0.0, 1.0]), np.array([0.0, 0.7]), np.array([0.7, solve[3]])) for solve in solved]

    monkeypatch.setattr(transient_check.ramps, "run", run)
    monkeypatch.setattr(transient_check.measure, "edge", lambda *args: (1e-10, 1e-10))
    state = solver_check.states("inv_2")[0]
    model = SimpleNamespace(short="inv_2")
    cases = [(state, "rise", 1e-15, 0), (state, "fall", 1e-15, 0)]
    transient_check.spice_batch("inv_2", model, 0.7, (1e-9, 3e-9), cases, np.zeros((1, 4)), solved, "unused", "tt", 25.0, None)
    return found


@pytest.mark.parametrize("slews", [(1e-7, 4e-11), (4e-11, 1e-7)])
def test_the_ngspice_step_is_held_to_a_share_of_the_solver_slew(monkeypatch, slews):
    # settled 4e-7 s after a ramp from 1 to 3 ns: the run's own share is 0.9975 ns, which a 100 ns slew leaves and a
    # 40 ps slew cuts to 0.8 ps
    solved = [(1e-10, slew, 4e-7, 0.0) for slew in slews]
    found = captured_ramps(monkeypatch, solved)
    expected = [min((4e-7 - 1e-9) * transient_check.STEP_SHARE, slew * transient_check.SLEW_SHARE) for slew in slews]
    assert [ramp.step for ramp in found] == pytest.approx(expected, rel=1e-12)
    assert sorted(ramp.step for ramp in found) == pytest.approx([0.8e-12, (4e-7 - 1e-9) / 400], rel=1e-12)


@pytest.mark.parametrize("slew", [0.0, math.nan])
def test_a_case_without_a_solver_slew_raises(monkeypatch, slew):
    with pytest.raises(CavminError, match="no output slew"):
        captured_ramps(monkeypatch, [(1e-10, slew, 4e-7, 0.0), (1e-10, 1e-9, 4e-7, 0.0)])


def test_the_ngspice_step_without_a_slew_share_is_the_run_share(monkeypatch):
    found = []
    monkeypatch.setattr(transient_check.ramps, "run", lambda cell, state, runs, *rest, **options: found.extend(runs) or
                        [(np.array([0.0, 1.0]), np.array([0.0, 0.7]), np.array([0.7, 0.0]))] * len(runs))
    monkeypatch.setattr(transient_check.measure, "edge", lambda *args: (1e-10, 1e-10))
    state = solver_check.states("inv_2")[0]
    transient_check.spice_batch("inv_2", SimpleNamespace(short="inv_2"), 0.7, (1e-9, 3e-9), [(state, "rise", 1e-15, 0)],
                                np.zeros((1, 4)), [(1e-10, 4e-11, 4e-7, 0.0)], "unused", "tt", 25.0, None, 1.05, 1 / 200, None)
    assert [ramp.step for ramp in found] == pytest.approx([(4e-7 - 1e-9) / 200], rel=1e-12)


# supplies left out where the solver leaves its tables

OFF = ("B->Y A=0, input fall, load 5.9e-15 F, sample 0: xnor2_1: X5 (sky130_fd_pr__nfet_01v8) passes the lower edge of its "
       "table's V_GS axis, -0.9031 V against -0.40 V, at VDD 1.8 V (case 3)")


def left_out(vdd=1.80):
    frame = rows({"vdd": vdd, "cell": "xnor2_1", "arc": "B->Y A=0"}, {"vdd": vdd, "cell": "xnor2_1", "arc": "B->Y A=0", "edge": "fall"})
    frame[["delay_solver", "slew_solver", "delay_error_pct", "slew_error_pct"]] = np.nan
    frame["pass"], frame["left_out"] = False, OFF
    frame[[column for column in transient_check.REACH_COLUMNS if not column.endswith("_device")]] = np.nan
    frame[[column for column in transient_check.REACH_COLUMNS if column.endswith("_device")]] = ""
    return frame


def pending_with(tmp_path, *keys):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + "".join(f"{key}    the transient leaves the tables\n" for key in keys)
                    + "plan:study    not run yet\n")
    return path


def test_a_supply_left_out_and_named_in_pending_is_listed(tmp_path):
    frame = pd.concat([rows({}), left_out()], ignore_index=True)
    lines, misses = transient_check.summary(frame, pending_with(tmp_path, "plan:transient:xnor2_1:1.8"))
    assert misses == []
    assert any(line.startswith("xnor2_1 at 1.8 V: 2 edges left out") and OFF in line for line in lines)
    assert any(line.startswith("inv_2 at 0.7 V: 1 edges") for line in lines)


@pytest.mark.parametrize("keys", [(), ("plan:transient:xnor2_1:0.7",), ("plan:transient:inv_2:1.8",)])
def test_a_supply_left_out_without_its_row_misses(tmp_path, keys):
    lines, misses = transient_check.summary(left_out(), pending_with(tmp_path, *keys))
    assert misses == [f"xnor2_1 at 1.8 V is left out ({OFF}) but signoff/pending has no plan:transient:xnor2_1:1.8"]


def test_a_supply_that_ran_and_passed_must_leave_pending(tmp_path):
    lines, misses = transient_check.summary(rows({"cell": "xnor2_1", "vdd": 1.80}), pending_with(tmp_path, "plan:transient:xnor2_1:1.8"))
    assert misses == ["xnor2_1 at 1.8 V ran and passed, so its row plan:transient:xnor2_1:1.8 must leave signoff/pending"]


@pytest.mark.parametrize("key", ["plan:transient:xnor2_1", "plan:transient:xnor2_1:high", "plan:transient:xnor2_1:1.8:x"])
def test_a_garbled_row_of_pending_raises(tmp_path, key):
    with pytest.raises(CavminError, match="names no cell and supply"):
        transient_check.left_out_keys(pending_with(tmp_path, key))


def test_a_missing_pending_file_raises(tmp_path):
    with pytest.raises(CavminError, match="no "):
        transient_check.left_out_keys(tmp_path / "pending")


def test_a_batch_off_the_tables_is_left_out_and_other_errors_raise(monkeypatch):
    def off(*_args):
        raise tables.OffTable(OFF)

    monkeypatch.setattr(transient_check, "solve_batch", off)
    corners, reason, _ = transient_check.solved_batch(None, (1.8, 1e-9, []), None, None)
    assert corners is None and reason == OFF

    def broken(*_args):
        raise CavminError("no operating point")

    monkeypatch.setattr(transient_check, "solve_batch", broken)
    with pytest.raises(CavminError, match="no operating point"):
        transient_check.solved_batch(None, (1.8, 1e-9, []), None, None)


def test_transient_report_names_a_supply_left_out(tmp_path):
    source = tmp_path / "build" / "check" / "transient_tt_25.csv"
    source.parent.mkdir(parents=True)
    pd.concat([rows({}), left_out()], ignore_index=True).to_csv(source, index=False)
    path, _ = cli.transient_report("tt", 25.0, tmp_path / "build", tmp_path / "results", "cavmin transientreport")
    table = pd.read_csv(path, comment="#").fillna({"left_out": ""})
    assert table["left_out"].tolist() == ["", OFF, OFF]
    assert table["pass"].tolist() == [True, False, False]
    assert np.isnan(table["worst_delay_error_pct"].iloc[1])


# the thinnest edge of the tables

def test_xnor2_1_at_the_top_supply_with_its_fastest_input_stays_on_the_tables(tmp_path):
    # X5 comes nearest the drain edge when A falls with B = 0 and nearest the gate edge when B falls with A = 0
    try:
        device_tables = dc.load_tables("tt", 25.0, BUILD)
        slews, loads = transient_check.index("xnor2_1", BUILD)
    except CavminError as error:
        pytest.fail(f"this test needs the tt device tables at 25 C and the ntv index of xnor2_1 in build ({error})", pytrace=False)
    model = transient.Cell("xnor2_1", device_tables)
    thresholds = measure.Thresholds.from_header(kit.read_header())
    states = {solver_check.arc_name(state): state for state in solver_check.states("xnor2_1")}
    cases = [(states["A->Y B=0"], "fall", loads[0], 0), (states["B->Y A=0"], "fall", loads[0], 0)]
    shifts = np.zeros((1, len(model.names)))
    corners, solved, _, _ = transient_check.solve_batch(model, 1.8, slews[0], cases, shifts, thresholds, " at the top")
    measured, _ = transient_check.spice_batch("xnor2_1", model, 1.8, corners, cases, shifts, solved, tmp_path, "tt", 25.0,
                                              thresholds, reach=True)
    for mine, theirs in zip(solved, measured):
        assert abs(transient_check.error(mine[0], theirs[0])) <= transient_check.BOUND
        assert abs(transient_check.error(mine[1], theirs[1])) <= transient_check.BOUND

    x5 = model.names.index("X5")
    drain, gate = dc.REACH.index("greatest_vds"), dc.REACH.index("least_vgs")
    for reach in (solved[0][4], measured[0][2]):
        assert 1.95 < reach[x5, drain] < tables.VDS[-1]
    for reach in (solved[1][4], measured[1][2]):
        assert tables.VGS[0] < reach[x5, gate] < -0.85


@pytest.mark.xfail(strict=True, reason="listed miss: with the fastest input and the smallest load of its index at 1.80 V, "
                                       "instance 3 of inv_2's fixed samples has a delay near zero (-0.57 ps on the solver, "
                                       "-0.50 ps on ngspice), where 0.07 ps are 14 % (row 10.12 of the design review)")
def test_inv_2_at_the_top_supply_with_its_fastest_input_keeps_its_delay_within_the_bound(tmp_path):
    try:
        device_tables = dc.load_tables("tt", 25.0, BUILD)
        slews, loads = transient_check.index("inv_2", BUILD)
        avts = mismatch.avt(BUILD)
    except CavminError as error:
        pytest.fail(f"this test needs the tt device tables at 25 C, the Pelgrom fit and the ntv index of inv_2 in build ({error})",
                    pytrace=False)
    model = transient.Cell("inv_2", device_tables)
    thresholds = measure.Thresholds.from_header(kit.read_header())
    [state] = solver_check.states("inv_2")
    shifts = transient_check.samples("inv_2", avts)
    cases = [(state, "rise", loads[0], 3)]
    corners, solved, _, _ = transient_check.solve_batch(model, 1.8, slews[0], cases, shifts, thresholds, " at the top")
    measured, _ = transient_check.spice_batch("inv_2", model, 1.8, corners, cases, shifts, solved, tmp_path, "tt", 25.0, thresholds)
    assert abs(solved[0][0] - measured[0][0]) < 0.2e-12
    assert abs(transient_check.error(solved[0][0], measured[0][0])) <= transient_check.BOUND
