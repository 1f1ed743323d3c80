import math

import pandas as pd
import pytest

from cavmin import CavminError, kit
from cavmin.liberty import leakage

GMINS = [10.0 ** -exponent for exponent in range(12, 21)]


def table(values):
    """Rows from {state: {gmin: leakage}}."""
    return pd.DataFrame([(state, gmin, value) for state, found in values.items() for gmin, value in found.items()],
                        columns=["state", "gmin", "leakage_w"])


def line(gmin, offset=1e-14, slope=10.0):
    return offset + slope * gmin


# converged gmin

def test_one_state_converges_at_1e17_and_another_never():
    settles = {gmin: line(gmin) for gmin in GMINS}
    assert leakage.converged_gmin(table({"A": settles}), 0.02).iloc[0]["gmin"] == pytest.approx(1e-17)

    swings = {gmin: 1e-14 * (1.5 if at % 2 else 1.0) for at, gmin in enumerate(GMINS)}
    with pytest.raises(CavminError, match="state !A"):
        leakage.converged_gmin(table({"A": settles, "!A": swings}), 0.02)


@pytest.mark.parametrize("ratio", [1.0199, 0.9801])
def test_change_just_inside_the_share(ratio):
    picked = leakage.converged_gmin(table({"A": {1e-15: 1e-14 * ratio, 1e-16: 1e-14}}), 0.02)
    assert picked.iloc[0]["gmin"] == pytest.approx(1e-15)
    assert picked.iloc[0]["leakage_w"] == pytest.approx(1e-14 * ratio)


@pytest.mark.parametrize("ratio", [1.0201, 0.9799])
def test_change_just_past_the_share(ratio):
    with pytest.raises(CavminError, match="no gmin"):
        leakage.converged_gmin(table({"A": {1e-15: 1e-14 * ratio, 1e-16: 1e-14}}), 0.02)


@pytest.mark.parametrize("ascending", [True, False])
def test_largest_converged_gmin_whatever_the_row_order(ascending):
    rows = table({"A": {1e-13: 2e-14, 1e-14: 1e-14, 1e-15: 1e-14, 1e-16: 1.001e-14}})
    rows = rows.sort_values("gmin", ascending=ascending)
    assert leakage.converged_gmin(rows, 0.02).iloc[0]["gmin"] == pytest.approx(1e-14)


def test_pairs_need_a_tenfold_cut():
    with pytest.raises(CavminError, match="no gmin"):
        leakage.converged_gmin(table({"A": {1e-15: 1e-14, 1e-17: 1e-14}}), 0.02)


def test_leakage_at_the_floor_is_no_reading():
    inside = leakage.FLOOR * 1.001
    assert leakage.converged_gmin(table({"A": {1e-15: inside, 1e-16: inside}}), 0.02).iloc[0]["gmin"] == pytest.approx(1e-15)
    with pytest.raises(CavminError, match="above"):
        leakage.converged_gmin(table({"A": {1e-15: inside, 1e-16: leakage.FLOOR}}), 0.02)
    with pytest.raises(CavminError, match="above"):
        leakage.converged_gmin(table({"A": {1e-15: -1e-18, 1e-16: -1e-18}}), 0.02)


@pytest.mark.parametrize("change", [
    lambda rows: rows.drop(columns="leakage_w"),
    lambda rows: rows.iloc[0:0],
    lambda rows: rows.assign(leakage_w=[1e-14, math.nan]),
    lambda rows: rows.assign(leakage_w=["1e-14", "garbled"]),
    lambda rows: rows.assign(gmin=[1e-15, 0.0]),
    lambda rows: rows.assign(gmin=[1e-15, -1e-16]),
    lambda rows: rows.assign(state=["A", None]),
    lambda rows: pd.concat([rows, rows.iloc[:1]]),
])
def test_garbled_rows_fail(change):
    rows = table({"A": {1e-15: 1e-14, 1e-16: 1e-14}})
    with pytest.raises(CavminError):
        leakage.converged_gmin(change(rows), 0.02)


@pytest.mark.parametrize("share", [0, -0.02, math.nan, "2%"])
def test_share_must_be_a_positive_fraction(share):
    with pytest.raises(CavminError, match="share"):
        leakage.converged_gmin(table({"A": {1e-15: 1e-14, 1e-16: 1e-14}}), share)


# states, gmins and logs

def test_input_states_cover_every_combination():
    assert [when for when, _ in leakage.input_states(("A",))] == ["!A", "A"]
    states = leakage.input_states(("A", "B", "C"))
    assert len(states) == 8 and states[5] == ("A&!B&C", (1, 0, 1))
    with pytest.raises(CavminError):
        leakage.input_states(())


@pytest.mark.parametrize("gmins", [[], [1e-15, 0.0], [1e-15, -1e-18], [1e-15, math.inf], [1e-15, 1e-15]])
def test_bad_gmin_lists_fail(gmins):
    with pytest.raises(CavminError, match="gmin"):
        leakage.checked_gmins(gmins)


STATES = [("!A", (0,)), ("A", (1,))]
LOG = "vpwr_0_0 = 6.1e-14\ntotal_0_0 = 6.2e-14\nvpwr_1_0 = 2.0e-15\ntotal_1_0 = 1.6e-14\n"


def test_log_gives_one_row_per_state_and_gmin():
    rows = leakage.read_log(LOG, STATES, [1e-15])
    assert list(rows["state"]) == ["!A", "A"]
    assert rows.iloc[1]["leakage_w"] == pytest.approx(2.0e-15) and rows.iloc[1]["total_w"] == pytest.approx(1.6e-14)


@pytest.mark.parametrize("log", [
    LOG.replace("vpwr_1_0 = 2.0e-15\n", ""),
    LOG + "vpwr_1_0 = 2.0e-15\n",
    LOG.replace("total_0_0 = 6.2e-14", "total_0_0 = nan"),
    LOG.replace("2.0e-15", "2.0e-15 fA"),
    LOG + "Note: Transient op started\nNote: Transient op finished successfully\n",
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(CavminError):
        leakage.read_log(log, STATES, [1e-15])


def test_unknown_kit_and_corner_fail(tmp_path):
    with pytest.raises(CavminError, match="nokit"):
        leakage.measure("nokit__inv_2", "ntv", [1e-15], tmp_path)
    with pytest.raises(CavminError, match="corner"):
        leakage.measure("inv_2", "nocorner", [1e-15], tmp_path)
    assert not (tmp_path / "runs").exists()


def test_deck_names_every_operating_point(tmp_path):
    subcircuit = kit.read_cell("inv_2")
    text = leakage.deck(subcircuit, kit.CORNERS["ntv"], tmp_path / "tt.spice", tmp_path / "inv_2.spice",
                        leakage.input_states(subcircuit.inputs), [1e-15, 1e-18])
    assert text.startswith("* sky130_fd_sc_hd__inv_2 at ntv")
    assert ".option gmin=1e-15" in text and ".temp 25" in text
    assert text.count("\nop\n") == 4 and "print vpwr_1_1" in text and "alter vin_a dc=0.7" in text


# ngspice

def test_inv_2_leaks_from_vpwr_at_small_gmin(tmp_path):
    rows = leakage.measure("inv_2", "ntv", [1e-15, 1e-18], tmp_path)
    assert len(rows) == 4
    found = rows[(rows["state"] == "A") & (rows["gmin"] == 1e-18)]["leakage_w"]
    assert len(found) == 1 and math.isfinite(found.iloc[0]) and found.iloc[0] > 0
    assert (tmp_path / "runs" / "leakage" / "ntv" / "inv_2" / "run.log").is_file()
