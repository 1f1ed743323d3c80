import pytest

from cavmin.checks import transient as transient_check
from cavmin.liberty.characterise import Characteriser, first_pass_index, geometric, midpoints


@pytest.fixture
def mux(tmp_path):
    return Characteriser("mux2i_1", "ntv", tmp_path)


def states_of(cell, pin, sense):
    return cell.groups[pin, "Y", sense]


def fill(cell, states, delays, slews, point):
    for state, delay, slew in zip(states, delays, slews):
        cell.results[(state, *point)] = {"rise": (delay, slew), "fall": (delay, slew)}


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_table_takes_the_slowest_side_state_and_its_slew(mux, order):
    states = states_of(mux, "A0", "negative_unate")
    assert len(states) == 2
    fill(mux, states, order, (5e-9, 7e-9), (1e-9, 1e-15))
    slowest = order.index(max(order))
    assert mux.value(states, "rise", "delay", 1e-9, 1e-15) == max(order)
    assert mux.value(states, "rise", "slew", 1e-9, 1e-15) == (5e-9, 7e-9)[slowest]


def test_a_midpoint_just_past_the_bound_is_reported(mux):
    states = states_of(mux, "S", "negative_unate")
    slews, loads = [1e-9, 2e-9, 3e-9], [1e-15, 2e-15]
    for slew in slews + midpoints(slews):
        for load in loads:
            fill(mux, mux.states, [10e-9] * len(mux.states), [4e-9] * len(mux.states), (slew, load))
    for state in states:
        mux.results[state, midpoints(slews)[0], 1e-15]["rise"] = (10e-9 / 1.0505, 4e-9)
    missed = [miss for miss in mux.checks(slews, loads, [(midpoints(slews)[0], 1e-15)], (5.0, 2.0))
              if miss[0] == ("S", "Y", "negative_unate")]
    assert [(miss[1], miss[2]) for miss in missed] == [("rise", "delay")]
    for state in states:
        mux.results[state, midpoints(slews)[0], 1e-15]["rise"] = (10e-9 / 1.0495, 4e-9)
    assert not [miss for miss in mux.checks(slews, loads, [(midpoints(slews)[0], 1e-15)], (5.0, 2.0))
                if miss[0] == ("S", "Y", "negative_unate")]


def test_index_helpers():
    assert geometric(1e-9, 1e-7, 3) == [1e-9, 1e-8, 1e-7]
    assert midpoints([1.0, 2.0, 4.0]) == [1.5, 3.0]


def test_window_of_a_load_past_the_first_pass_raises(mux):
    mux.windows = {(1e-15, "rise"): 1e-8, (1e-15, "fall"): 1e-8}
    assert mux.window(0.5e-15, "rise") == 1e-8
    with pytest.raises(Exception, match="first pass"):
        mux.window(2e-15, "rise")


def test_a_transient_past_the_time_point_limit_is_refused_before_it_runs(mux):
    mux.windows = {(1e-15, edge): 1.0 for edge in ("rise", "fall")}
    mux.paces = {(1e-15, edge): 1e-9 for edge in ("rise", "fall")}
    with pytest.raises(Exception, match="time points"):
        mux.deck(mux.states[0], [(1e-9, 1e-15)])
    assert not mux.folder.exists()


def test_the_first_pass_index_is_written_for_the_transient_check(tmp_path, monkeypatch):
    slews, loads = [1.1e-9, 3.7e-9, 1.3e-8], [5e-16, 2.3e-15, 1.1e-14]
    monkeypatch.setattr(Characteriser, "grid", lambda self: (slews, loads))
    path = first_pass_index("buf_8", "ntv", tmp_path)
    assert path == tmp_path / "index" / "ntv" / "buf_8.json"
    assert transient_check.index("buf_8", tmp_path) == (slews, loads)
