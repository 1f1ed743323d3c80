import numpy as np
import pytest

from cavmin import CavminError, failure, kit, mismatch, vmin
from cavmin.arcs import ArcState
from cavmin.solver import dc
from cavmin.spice import runner

# A_VT of the tt_mm fit at 256 instances a size, in V*um
AVTS = {"sky130_fd_pr__nfet_01v8": 10.4693e-3, "sky130_fd_pr__pfet_01v8_hvt": 4.81e-3}


@pytest.fixture(scope="module")
def device_tables():
    return dc.load_tables("tt", 25.0, "build")


def pairs(cell, count=256, level=3.0, pick=slice(0, 4)):
    return mismatch.sobol(kit.read_cell(cell).devices, AVTS, count, level)[pick]


# the two engines at one supply

@pytest.mark.parametrize("cell, vdd", [("inv_2", 0.20), ("inv_2", 0.15), ("nor3_1", 0.25)])
def test_ngspice_margins_at_forty_points_match_the_solver(device_tables, tmp_path, cell, vdd):
    guide = failure.SolverTest(cell, device_tables, pairs(cell))
    solver = guide.margins(np.full(4, vdd), np.arange(4))
    with failure.NgspiceTest(cell, guide, tmp_path) as test:
        ngspice = test.margins(np.full(4, vdd), np.arange(4))
    # the guide's own curves at 101 points against ngspice at 40 points across the window: within 0.3 mV at these
    # supplies in the runs made here, where a swapped instance or arc sense moves SNM by tens of mV
    assert np.abs(ngspice - solver).max() <= 1e-3, f"{cell} SNM at {vdd} V: solver {solver} against ngspice {ngspice}"


def test_the_ngspice_test_ranks_by_the_guide_and_stops_at_the_first_failure(device_tables, tmp_path):
    shifts = pairs("inv_2", pick=slice(0, 8))
    guide = failure.SolverTest("inv_2", device_tables, shifts)
    least = guide.margins(np.full(8, 0.15), np.arange(8))
    with failure.NgspiceTest("inv_2", guide, tmp_path) as test:
        order = test.ranked(0.15)
        assert order.tolist() == np.argsort(least, kind="stable").tolist()
        outcome = test.run(0.15)
    assert least.min() <= 0, "the set needs a failing sample at 0.15 V for this test"
    assert (outcome.moves, outcome.sample, outcome.evaluated) == ("lo", int(order[0]), 1)


def test_the_ngspice_test_fails_on_an_ngspice_error(device_tables, tmp_path):
    guide = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))
    with failure.NgspiceTest("inv_2", guide, tmp_path) as test:
        test.names = ["nokit"] + test.names[1:]
        with pytest.raises(runner.RunFailed, match="no such device"):
            vmin.bisect(test)


def test_a_guide_of_another_cell_raises(device_tables, tmp_path):
    guide = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))
    with pytest.raises(CavminError, match="not of nor3_1"):
        failure.NgspiceTest("nor3_1", guide, tmp_path)


class Speculating(failure.NgspiceTest):
    """An ngspice test's run over margins known in advance, with no ngspice, in loads of None."""

    def __init__(self, known, order, loads):
        self.cell, self.count = "synthetic", len(known)
        self.known, self.order = np.asarray(known, float), np.asarray(order)
        self.sessions = [None] * loads
        self.asked = []

    def ranked(self, vdd):
        return self.order

    def margins(self, supplies, samples):
        self.asked.append(np.asarray(samples).tolist())
        return self.known[np.asarray(samples)]


@pytest.mark.parametrize("known, order", [([0.2, -0.1, -0.5, 0.3], [0, 1, 2, 3]), ([0.2, -0.5, -0.1, 0.3], [0, 2, 1, 3]),
                                          ([0.2, -0.1, -0.5, 0.3], [2, 1, 0, 3]), ([0.2, 0.1, 0.5, 0.3], [3, 1, 0, 2]),
                                          ([0.2, 0.1, 0.5, -0.3], [0, 1, 2, 3])])
@pytest.mark.parametrize("loads", [2, 3])
def test_a_run_over_several_loads_names_the_first_failure_in_order(known, order, loads):
    # two failing samples in one round are named by their order, never by the lesser margin, as chunks of one do
    alone = Speculating(known, order, 1).run(0.2)
    test = Speculating(known, order, loads)
    found = test.run(0.2)
    assert (found.moves, found.sample, found.margin) == (alone.moves, alone.sample, alone.margin)
    assert all(len(part) <= loads for part in test.asked)
    # every sample asked of a load counts, the ones after the first failure of a round too
    assert found.evaluated == sum(len(part) for part in test.asked) == min(len(known), -(-alone.evaluated // loads) * loads)


def test_a_run_over_two_loads_stops_at_the_round_of_the_first_failure():
    test = Speculating([0.2, 0.1, -0.5, 0.3, -0.1], [0, 1, 2, 3, 4], 2)
    assert test.run(0.2) == failure.Outcome("lo", 2, -0.5, 4)
    assert test.asked == [[0, 1], [2, 3]]


@pytest.mark.parametrize("loads", [0, 1.0, True, -2])
def test_a_bad_count_of_loads_raises(device_tables, tmp_path, loads):
    guide = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))
    with pytest.raises(CavminError, match="ngspice loads"):
        failure.NgspiceTest("inv_2", guide, tmp_path, loads=loads)


def test_two_loads_give_the_margins_and_outcomes_of_one(device_tables, tmp_path):
    shifts = pairs("inv_2", pick=slice(0, 5))
    guide = failure.SolverTest("inv_2", device_tables, shifts)
    found = {}
    for loads in (1, 2):
        with failure.NgspiceTest("inv_2", guide, tmp_path / str(loads), loads=loads) as test:
            found[loads] = (test.margins(np.full(5, 0.15), np.arange(5)), test.run(0.15), test.run(0.3))
    assert found[2][0] == pytest.approx(found[1][0], abs=1e-9)
    assert found[1][1].moves == "lo" and found[1][2].moves == "hi"
    for one, two in zip(found[1][1:], found[2][1:]):
        assert (two.moves, two.sample) == (one.moves, one.sample)
        assert two.margin == pytest.approx(one.margin, abs=1e-9)
        # two loads evaluate the samples in pairs, so they count the pair that holds the first failure
        assert two.evaluated == min(5, -(-one.evaluated // 2) * 2)


def test_an_ngspice_error_in_any_load_fails_the_margins(device_tables, tmp_path):
    guide = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))
    with failure.NgspiceTest("inv_2", guide, tmp_path, loads=2) as test:
        test.names = ["nokit"] + test.names[1:]
        with pytest.raises(runner.RunFailed, match="no such device"):
            test.margins(np.full(4, 0.2), np.arange(4))


# solver test

def test_a_solver_case_that_does_not_converge_fails_the_search(device_tables, monkeypatch):
    test = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))

    def stuck(*_, **__):
        raise dc.NoConvergence("inv_2: no operating point within 50 iterations")

    monkeypatch.setattr(test.model, "solve", stuck)
    with pytest.raises(dc.NoConvergence):
        vmin.bisect(test)
    with pytest.raises(dc.NoConvergence):
        vmin.per_sample(test)


def test_a_missing_table_fails_the_search(device_tables):
    with pytest.raises(CavminError, match="no device table for sky130_fd_pr__pfet_01v8_hvt"):
        failure.SolverTest("inv_2", {"sky130_fd_pr__nfet_01v8": device_tables["sky130_fd_pr__nfet_01v8"]}, pairs("inv_2"))


@pytest.mark.parametrize("shape", [(4, 2, 3), (4, 1, 4), (0, 2, 4)])
def test_shifts_of_the_wrong_shape_raise(device_tables, shape):
    with pytest.raises(CavminError, match="shifts need shape"):
        failure.SolverTest("inv_2", device_tables, np.zeros(shape))


def test_a_shift_that_is_not_finite_raises(device_tables):
    shifts = np.zeros((2, 2, 4))
    shifts[1, 0, 2] = np.nan
    with pytest.raises(CavminError, match="not finite"):
        failure.SolverTest("inv_2", device_tables, shifts)


@pytest.mark.parametrize("supplies, samples", [([0.2], [4]), ([0.2], [-1]), ([0.0], [0]), ([0.2, 0.3], [0])])
def test_a_bad_supply_or_sample_raises(device_tables, supplies, samples):
    test = failure.SolverTest("inv_2", device_tables, pairs("inv_2"))
    with pytest.raises(CavminError):
        test.margins(np.array(supplies), np.array(samples))


@pytest.mark.parametrize("priority, first", [([0.1, 0.3, 0.2, 0.05], 1), ([0.3, 0.1, 0.05, 0.2], 0)])
def test_a_priority_ranks_the_worst_first(device_tables, priority, first):
    test = failure.SolverTest("inv_2", device_tables, pairs("inv_2"), priority=priority)
    assert test.ranked(0.2)[0] == first


def test_a_priority_of_the_wrong_length_raises(device_tables):
    with pytest.raises(CavminError, match="priority"):
        failure.SolverTest("inv_2", device_tables, pairs("inv_2"), priority=[0.1, 0.2])


def test_the_top_of_the_range_with_the_most_extreme_5_sigma_sample_stays_inside_the_tables(device_tables):
    # design review finding 7: the strongest nfet of the 5 sigma set of 4096 pairs, 190 mV (5.7 sigma) strong, asks
    # V_GS near 1.99 V at 1.80 V
    shifts = mismatch.sobol(kit.read_cell("inv_2").devices, AVTS, 4096, 5.0)
    strongest = int(np.argmin(shifts.min(axis=(1, 2))))
    assert shifts[strongest].min() < -0.185
    test = failure.SolverTest("inv_2", device_tables, shifts[[strongest]])
    assert test.margins(np.array([vmin.HIGH]), np.array([0]))[0] > 0.5


# window of the ngspice points

def test_the_window_of_a_steep_curve_hugs_its_transition():
    x = np.linspace(0.0, 1.0, 101)
    y = np.clip(1.0 - (x - 0.4) * 10, 0.0, 1.0)
    low, high = failure.window(x, y, 1.0)
    # the output leaves 5 % of its swing at x = 0.405 and reaches 95 % at 0.495; one step further out each way
    assert (low, high) == pytest.approx((0.40, 0.50), abs=1e-9)


def test_the_window_of_a_rising_curve():
    x = np.linspace(0.0, 1.0, 101)
    y = np.clip((x - 0.603) * 5, 0.0, 1.0)
    assert failure.window(x, y, 1.0) == pytest.approx((0.61, 0.80), abs=1e-9)


def test_the_window_of_a_straight_line_leaves_out_its_last_steps():
    # a curve of low gain near Vmin keeps nearly uniform points: 5 % of the swing is 10 mV from either end
    x = np.linspace(0.0, 0.2, 101)
    low, high = failure.window(x, 0.2 - x, 0.2)
    assert 0.0079 <= low <= 0.0121 and 0.1879 <= high <= 0.1921


def test_the_window_keeps_off_the_rails():
    x = np.linspace(0.0, 0.2, 101)
    rail = failure.RAIL * 0.2
    assert failure.window(x, np.where(x < 0.001, 0.2, 0.0), 0.2) == pytest.approx((rail, 3 * rail), abs=1e-12)
    assert failure.window(x, np.where(x < 0.199, 0.2, 0.0), 0.2) == pytest.approx((0.2 - 3 * rail, 0.2 - rail), abs=1e-12)


def test_the_window_of_a_flat_curve_is_the_whole_range():
    assert failure.window(np.linspace(0, 1, 11), np.full(11, 0.5), 1.0) == pytest.approx((failure.RAIL, 1 - failure.RAIL))


def test_the_window_of_a_single_step_stays_open():
    x = np.linspace(0.0, 1.0, 101)
    assert failure.window(x, np.where(x < 0.495, 1.0, 0.0), 1.0) == pytest.approx((0.48, 0.51), abs=1e-12)


@pytest.mark.parametrize("bump, high", [(0.02, 0.62), (0.009, 0.50)])
def test_the_window_covers_a_fold_past_the_transition(bump, high):
    # the falling curve rises again by bump over the step from 0.60 to 0.61: past the step itself it folds
    x = np.linspace(0.0, 1.0, 101)
    y = np.clip(1.0 - (x - 0.4) * 10, 0.0, 1.0)
    y[61] = bump
    assert failure.window(x, y, 1.0) == pytest.approx((0.40, high), abs=1e-9)


def test_the_window_covers_a_fold_ahead_of_a_rising_transition():
    # the rising curve falls by 0.03 over the step from 0.31 to 0.32, against its swing and faster than the input
    x = np.linspace(0.0, 1.0, 101)
    y = np.clip((x - 0.603) * 5, 0.0, 1.0)
    y[31] = 0.03
    assert failure.window(x, y, 1.0) == pytest.approx((0.30, 0.80), abs=1e-9)


def test_exchanging_the_instances_flips_the_limiting_side(device_tables):
    shifts = pairs("inv_2", pick=slice(0, 6))
    swapped = shifts[:, ::-1, :]
    vdd = np.full(6, 0.25)
    first = failure.SolverTest("inv_2", device_tables, shifts)
    second = failure.SolverTest("inv_2", device_tables, swapped)
    # the loop is the same with its instances exchanged, so its margin stays and its limiting lobe changes side
    assert second.margins(vdd, np.arange(6)) == pytest.approx(first.margins(vdd, np.arange(6)), abs=1e-9)
    assert (second.sides(vdd, np.arange(6)) == -first.sides(vdd, np.arange(6))).all()
    assert set(first.sides(vdd, np.arange(6))) == {-1, 1}


# the least margin over the arc states

def stepped(levels, inverting):
    """(x, y) of two instances of an ideal gate on 1 V, switching at the given inputs."""
    x = np.array([[0.0, level - 1e-9, level + 1e-9, 1.0] for level in levels])
    y = np.array([[1.0, 1.0, 0.0, 0.0] if inverting else [0.0, 0.0, 1.0, 1.0]] * len(levels))
    return x, y


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_margin_is_taken_over_states_of_both_senses_in_either_order(order):
    inverting = ArcState("B1", "Y", "negative_unate", ())
    following = ArcState("A1_N", "Y", "positive_unate", ())
    # loop 0: the inverting state switches at 0.3 and 0.5 (SNM 0.3), the non-inverting one at 0.5 and 0.5 (0.5);
    # loop 1 the other way round (0.5 and 0.4), so either state can limit
    curves = {inverting: stepped([0.3, 0.5, 0.5, 0.5], True), following: stepped([0.5, 0.5, 0.4, 0.5], False)}
    states = [(inverting, following)[at] for at in order]
    assert failure.least_margins(states, curves, 2) == pytest.approx([0.3, 0.4], abs=1e-8)


def test_a_state_taken_in_the_wrong_sense_gives_another_margin():
    # two buffers of gain 1.05 that swing from 0.3 to 0.7 V hold 0.01 V; taken as inverting, the same curves lose
    # bistability (-0.70 V), so the rotation sense of each state is pinned by a value. Ideal steps cannot show it,
    # as either rotation of a loop of equal steps gives the same squares.
    x, y = np.array([[0.0, 0.31, 0.69, 1.0]] * 2), np.array([[0.3, 0.3, 0.7, 0.7]] * 2)
    following, wrong = ArcState("A1_N", "Y", "positive_unate", ()), ArcState("A1_N", "Y", "negative_unate", ())
    assert failure.least_margins([following], {following: (x, y)}, 1) == pytest.approx([0.01], abs=1e-12)
    assert failure.least_margins([wrong], {wrong: (x, y)}, 1) == pytest.approx([-0.70], abs=1e-12)


@pytest.mark.parametrize("rise, found", [(0.9e-4, False), (1.1e-4, True)])
def test_a_bump_is_a_run_back_past_its_limit(rise, found):
    y = np.array([0.2, 0.15, 0.05, 0.05 + rise, 0.02, 0.0])
    assert failure.bumped(y) is found
    assert failure.bumped(y[::-1]) is found
    assert failure.bumped(0.2 - y) is found


def test_a_monotone_curve_has_no_bump():
    assert not failure.bumped(np.linspace(0.2, 0.0, 101))
    assert not failure.bumped(np.linspace(0.0, 0.2, 101))
