import math

import numpy as np
import pytest
from scipy.stats import norm, qmc

from cavmin import CavminError, failure, kit, mismatch, vmin

# shifts in mV of the first pair of the plain Sobol set of inv_2, under the A_VT below, from scipy 1.17.1
PINNED = [-33.973559, 2.78596, 9.149711, -8.676211, 34.136122, -7.892149, 15.250312, -3.902857]


class Thresholds(failure.FailureTest):
    """A failure test whose samples fail at or below known supplies: the margin is vdd − threshold."""

    def __init__(self, thresholds, chunk=None, order=None):
        self.cell = "synthetic"
        self.thresholds = np.asarray(thresholds, float)
        self.count = len(self.thresholds)
        self.chunk = chunk
        self.order = order
        self.asked = []

    def ranked(self, vdd):
        return np.arange(self.count) if self.order is None else self.order

    def margins(self, supplies, samples):
        self.asked.append((np.array(supplies), np.array(samples)))
        return np.asarray(supplies) - self.thresholds[np.asarray(samples)]


# the set bisection

@pytest.mark.parametrize("threshold", [0.3, 1.2])
def test_thresholds_in_each_half(threshold):
    found = vmin.bisect(Thresholds([threshold]))
    assert threshold < found.vmin <= threshold + vmin.TOLERANCE, (
        f"Vmin of a threshold at {threshold} V came out {found.vmin:.4f} V")


def test_the_search_takes_eleven_halvings_after_the_top():
    test = Thresholds([0.45123])
    found = vmin.bisect(test)
    assert len(found.steps) == 11
    assert test.asked[0][0][0] == vmin.HIGH
    assert [step[0] for step in found.steps[:3]] == [0.9, 0.45, 0.675]
    assert found.steps[0][1] == "hi" and found.steps[1][1] == "lo"


def test_a_threshold_exactly_at_a_midpoint_fails_there():
    # SNM ≤ 0 is the failure, so a margin of exactly zero at 0.9 V moves lo
    found = vmin.bisect(Thresholds([0.9]))
    assert found.steps[0][:2] == (0.9, "lo")
    assert 0.9 < found.vmin <= 0.9 + vmin.TOLERANCE


@pytest.mark.parametrize("thresholds, worst", [([0.5, 0.7], 1), ([0.7, 0.5], 0)])
def test_the_worst_sample_is_the_last_to_fail(thresholds, worst):
    found = vmin.bisect(Thresholds(thresholds))
    assert found.worst == worst
    assert 0.7 < found.vmin <= 0.7 + vmin.TOLERANCE


@pytest.mark.parametrize("thresholds, worst", [([0.2, 0.6, 0.4], 1), ([0.6, 0.2, 0.4], 0), ([0.4, 0.2, 0.6], 2)])
def test_a_chunk_with_several_failures_names_the_least_margin(thresholds, worst):
    outcome = Thresholds(thresholds).run(0.3)
    assert (outcome.moves, outcome.sample) == ("lo", worst)
    assert outcome.margin == pytest.approx(0.3 - 0.6)


def test_a_failing_first_chunk_stops_the_run():
    test = Thresholds([0.1, 0.8, 0.2, 0.3], chunk=1, order=[1, 0, 2, 3])
    outcome = test.run(0.5)
    assert (outcome.moves, outcome.sample, outcome.evaluated) == ("lo", 1, 1)
    assert len(test.asked) == 1


def test_a_passing_supply_runs_every_sample():
    test = Thresholds([0.1, 0.8, 0.2, 0.3], chunk=3)
    outcome = test.run(0.9)
    assert (outcome.moves, outcome.sample, outcome.evaluated) == ("hi", None, 4)
    assert outcome.margin == pytest.approx(0.1)


def test_a_failing_top_raises():
    with pytest.raises(CavminError, match="sample 1 fails at the top of the range"):
        vmin.bisect(Thresholds([0.3, 1.8]))


def test_a_top_just_above_the_threshold_passes():
    found = vmin.bisect(Thresholds([1.7999]))
    assert found.vmin == pytest.approx(vmin.HIGH)


def test_no_failing_midpoint_leaves_no_worst_sample():
    found = vmin.bisect(Thresholds([-1.0]))
    assert found.worst is None
    assert found.vmin <= vmin.TOLERANCE


class Broken(Thresholds):
    def __init__(self, thresholds, value=None, error=None, moves=None):
        super().__init__(thresholds)
        self.value, self.error, self.moves = value, error, moves

    def margins(self, supplies, samples):
        if self.error:
            raise self.error
        found = super().margins(supplies, samples)
        return found if self.value is None else np.full(len(found), self.value)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_margin_that_is_not_finite_fails_the_search(value):
    with pytest.raises(CavminError, match="no finite margin"):
        vmin.bisect(Broken([0.3], value=value))
    with pytest.raises(CavminError, match="no finite margin"):
        vmin.per_sample(Broken([0.3], value=value))


def test_a_failure_test_that_cannot_run_fails_the_search():
    with pytest.raises(CavminError, match="no operating point"):
        vmin.bisect(Broken([0.3], error=CavminError("no operating point")))
    with pytest.raises(CavminError, match="no operating point"):
        vmin.per_sample(Broken([0.3], error=CavminError("no operating point")))


def test_margins_of_the_wrong_length_fail_the_search():
    class Short(Thresholds):
        def margins(self, supplies, samples):
            return super().margins(supplies, samples)[:-1]

    with pytest.raises(CavminError, match="no finite margin"):
        vmin.bisect(Short([0.3, 0.4]))
    with pytest.raises(CavminError, match="no finite margin"):
        vmin.per_sample(Short([0.3, 0.4]))


def test_an_order_that_skips_a_sample_raises():
    with pytest.raises(CavminError, match="each of the 3 samples once"):
        Thresholds([0.1, 0.2, 0.3], order=[0, 0, 2]).run(0.5)


@pytest.mark.parametrize("low, high, tolerance", [(0.5, 0.5, 0.001), (-0.1, 1.8, 0.001), (0.0, 1.8, 0.0), (0.0, math.nan, 0.001)])
def test_a_bad_range_raises(low, high, tolerance):
    with pytest.raises(CavminError):
        vmin.bisect(Thresholds([0.3]), low, high, tolerance)


# per-sample Vmin

@pytest.mark.parametrize("thresholds", [[0.3, 1.2, 0.05], [1.2, 0.05, 0.3]])
def test_per_sample_vmin_of_each_threshold(thresholds):
    found = vmin.per_sample(Thresholds(thresholds))
    assert np.all(found > thresholds) and np.all(found <= np.array(thresholds) + vmin.TOLERANCE)


def test_per_sample_vmin_with_a_failing_top_raises():
    with pytest.raises(CavminError, match="sample 0 fails at the top"):
        vmin.per_sample(Thresholds([1.9, 0.3]))


def test_per_sample_and_set_agree_on_the_set():
    thresholds = [0.123, 0.456, 0.789, 0.321]
    assert vmin.bisect(Thresholds(thresholds)).vmin == pytest.approx(vmin.per_sample(Thresholds(thresholds)).max())


# per-sample Vmin from a bracket

STEP = vmin.HIGH / 2 ** 11


def test_a_confirmed_bracket_takes_one_test_at_each_end():
    thresholds = [0.3, 1.2, 0.05]
    full = vmin.per_sample(Thresholds(thresholds))
    test = Thresholds(thresholds)
    found = vmin.bracketed(test, full)
    assert np.array_equal(found, full)
    assert len(test.asked) == 2
    (tops, first), (bottoms, second) = test.asked
    assert first.tolist() == second.tolist() == [0, 1, 2]
    assert np.array_equal(tops, full) and bottoms == pytest.approx(full - STEP, abs=1e-12)


def ends(test):
    """The supply of each call of a test of one sample, in steps."""
    return [round(float(supplies[0]) / STEP) for supplies, _ in test.asked]


@pytest.mark.parametrize("offset, tests", [(-1e-9, [342, 341]), (0.0, [342, 344, 340, 343])])
def test_a_threshold_at_the_top_of_the_bracket_widens_it(offset, tests):
    # a margin of exactly zero at the bracket's hi, 342 steps, fails there. Its parent shares that hi, so the next
    # test is the hi of the grandparent, and lo is tested only once a hi passes.
    guess = vmin.per_sample(Thresholds([0.3]))
    test = Thresholds([float(guess[0]) + offset])
    found = vmin.bracketed(test, guess)
    assert ends(test) == tests
    assert np.array_equal(found, vmin.per_sample(Thresholds([float(guess[0]) + offset])))


@pytest.mark.parametrize("offset, tests", [(0.0, [342, 341]), (-1e-9, [342, 341, 340])])
def test_a_threshold_at_the_bottom_of_the_bracket_keeps_it(offset, tests):
    guess = vmin.per_sample(Thresholds([0.3]))
    probe = Thresholds([0.3])
    vmin.bracketed(probe, guess)
    bottom = float(probe.asked[1][0][0])
    test = Thresholds([bottom + offset])
    found = vmin.bracketed(test, guess)
    assert ends(test) == tests
    assert np.array_equal(found, vmin.per_sample(Thresholds([bottom + offset])))


def test_a_guess_one_step_low_widens_once():
    # the guess's last interval, 340 to 341 steps, fails at its hi and is the lower half of its parent, which holds
    # the threshold; the parent's midpoint is the old hi, already tested, so three tests find Vmin
    thresholds = [341.5 * STEP]
    test = Thresholds(thresholds)
    found = vmin.bracketed(test, [341 * STEP])
    assert ends(test) == [341, 342, 340]
    assert np.array_equal(found, vmin.per_sample(Thresholds(thresholds)))
    assert found[0] == pytest.approx(342 * STEP, abs=1e-12)


@pytest.mark.parametrize("thresholds, guesses", [([1.2], [0.3]), ([0.3], [1.2]), ([0.3, 1.2], [1.2, 0.3])])
def test_a_guess_in_the_wrong_half_widens_to_the_whole_range(thresholds, guesses):
    # every interval around a guess in the wrong half has 0.9 V as an end, so only [0.9, 1.8] or the whole range holds
    # the threshold
    test = Thresholds(thresholds)
    found = vmin.bracketed(test, guesses)
    assert np.array_equal(found, vmin.per_sample(Thresholds(thresholds)))
    assert np.all(found > thresholds) and np.all(found <= np.array(thresholds) + vmin.TOLERANCE)
    assert vmin.HIGH in np.concatenate([supplies for supplies, _ in test.asked]).tolist()


def test_the_bracket_is_the_deepest_interval_that_holds_the_spread():
    guess, spread = 700 * STEP, 2 * STEP
    test = Thresholds([699.5 * STEP])
    found = vmin.bracketed(test, [guess], spread=spread)
    # 696 to 704 steps holds 697 to 702 and neither of its halves does, so two tests confirm it and three halve it
    assert ends(test) == [704, 696, 700, 698, 699]
    assert found[0] == pytest.approx(guess, abs=1e-12)


@pytest.mark.parametrize("spread", [0.0, STEP, 0.005])
def test_the_bracket_equals_the_full_search_on_monotone_margins(spread):
    generator = np.random.default_rng(11)
    thresholds = generator.uniform(0.01, 1.75, 200)
    full = vmin.per_sample(Thresholds(thresholds))
    guesses = np.clip(full + generator.integers(-3, 4, len(full)) * STEP, vmin.LOW, vmin.HIGH)
    test = Thresholds(thresholds)
    assert np.array_equal(vmin.bracketed(test, guesses, spread=spread), full)
    assert sum(len(samples) for _, samples in test.asked) < 12 * len(thresholds)


class Curved(Thresholds):
    """A monotone margin that is not straight: log(vdd / threshold)."""

    def margins(self, supplies, samples):
        self.asked.append((np.array(supplies), np.array(samples)))
        return np.log(np.asarray(supplies) / self.thresholds[np.asarray(samples)])


def test_the_bracket_equals_the_full_search_on_a_curved_margin():
    thresholds = [0.0123, 0.2, 0.9, 0.45, 1.7]
    full = vmin.per_sample(Curved(thresholds))
    assert np.array_equal(vmin.bracketed(Curved(thresholds), full[::-1]), full)


@pytest.mark.parametrize("guesses", [[0.3], [0.3, 0.4, 0.5], [0.3, math.nan], [0.3, -0.001], [0.3, 1.801], [[0.3, 0.4]]])
def test_a_garbled_guess_raises(guesses):
    with pytest.raises(CavminError, match="a guess of Vmin"):
        vmin.bracketed(Thresholds([0.2, 0.4]), guesses)


@pytest.mark.parametrize("spread", [-STEP, math.nan, math.inf])
def test_a_bad_spread_raises(spread):
    with pytest.raises(CavminError, match="spread"):
        vmin.bracketed(Thresholds([0.2]), [0.2], spread=spread)


def test_a_bracket_that_widens_to_a_failing_top_raises():
    with pytest.raises(CavminError, match="sample 1 fails at the top of the range"):
        vmin.bracketed(Thresholds([0.3, 1.8]), [0.3, 0.5])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_a_margin_that_is_not_finite_fails_the_bracket(value):
    with pytest.raises(CavminError, match="no finite margin"):
        vmin.bracketed(Broken([0.3], value=value), [0.3])


# reference set

@pytest.mark.parametrize("vmins, expected", [([0.1, 0.3, 0.2, 0.4], [3, 1, 0, 2]), ([0.4, 0.2, 0.3, 0.1], [0, 2, 1, 3])])
def test_the_reference_set_takes_the_worst_first(vmins, expected):
    assert vmin.reference_set(vmins, worst=2, size=4).tolist() == expected


def test_the_reference_set_fills_with_the_lowest_numbers():
    vmins = np.linspace(0.1, 0.2, 10)
    assert vmin.reference_set(vmins, worst=3, size=6).tolist() == [9, 8, 7, 0, 1, 2]


def test_equal_vmins_go_to_the_lower_number():
    assert vmin.reference_set([0.2, 0.3, 0.3, 0.1], worst=1, size=2).tolist() == [1, 0]


@pytest.mark.parametrize("vmins, worst, size", [([0.1] * 3, 2, 4), ([0.1, math.nan, 0.2, 0.3], 1, 2), ([0.1] * 4, 3, 2)])
def test_a_bad_reference_set_raises(vmins, worst, size):
    with pytest.raises(CavminError):
        vmin.reference_set(vmins, worst, size)


# reach

def test_reach_of_a_plane_by_hand():
    normals = np.array([[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [1.0, 1.0], [2.0, -1.0], [-1.0, 2.0]])
    gradient = np.array([3.0, 4.0])
    vmins = 0.2 + normals @ gradient * 1e-3
    found = vmin.reach(normals, vmins, 3.0, 256)
    scale = 3.0 / norm.ppf(1 - 1 / 512)
    assert found.direction == pytest.approx([0.6, 0.8])
    # the highest Vmin is sample 3 (7 mV up), 1.4 along the direction; the farthest is also sample 3
    assert found.worst == pytest.approx(1.4 * scale)
    assert found.farthest == pytest.approx(1.4 * scale)
    assert found.explained == pytest.approx(1.0)


@pytest.mark.parametrize("flip", [False, True])
def test_reach_takes_the_sample_of_highest_vmin_in_either_order(flip):
    normals = np.array([[0.0, 0.0], [1.0, 0.0], [0.0, 1.0], [2.0, 2.0], [-1.0, 0.5], [0.5, -1.0]])
    vmins = 0.2 + (normals @ np.array([1.0, 1.0])) * 1e-3
    if flip:
        normals, vmins = normals[::-1], vmins[::-1]
    found = vmin.reach(normals, vmins, 3.0, 256)
    assert found.worst == pytest.approx(4 / math.sqrt(2) * 3.0 / norm.ppf(1 - 1 / 512))


def test_reach_of_flat_vmin_raises():
    with pytest.raises(CavminError, match="does not vary"):
        vmin.reach(np.random.default_rng(1).normal(size=(8, 2)), np.full(8, 0.2), 3.0, 256)


def test_reach_of_too_few_samples_or_garbled_input_raises():
    with pytest.raises(CavminError, match="needs more than"):
        vmin.reach(np.zeros((3, 2)), [0.1, 0.2, 0.3], 3.0, 256)
    with pytest.raises(CavminError, match="Vmin values for"):
        vmin.reach(np.zeros((5, 2)), [0.1, 0.2], 3.0, 256)
    with pytest.raises(CavminError, match="not finite"):
        vmin.reach(np.ones((5, 2)), [0.1, 0.2, math.nan, 0.1, 0.3], 3.0, 256)


@pytest.mark.parametrize("count", [256, 4096])
@pytest.mark.parametrize("dimension", [8, 12])
def test_the_scaled_sobol_set_reaches_each_level(count, dimension):
    # each coordinate and the diagonal of the set reach about k sigma, where truncating at ±k would leave 4 and 5 sigma
    # within 0.2 sigma of each other (design review finding 4)
    normals = norm.ppf(qmc.Sobol(dimension, scramble=True, seed=mismatch.SOBOL_SEED).random(count))
    diagonal = np.ones(dimension) / math.sqrt(dimension)
    reaches = {}
    for level in (3.0, 4.0, 5.0):
        scale = mismatch.level_scale(level, count)
        axes = np.abs(normals).max(axis=0) * scale
        reaches[level] = (normals @ diagonal).max() * scale
        # the extreme of 256 points along one axis is loosely held, so only the larger set has an upper bound there
        assert axes.min() >= 0.94 * level, f"{level} sigma: an axis reaches {axes.min():.2f}"
        assert count < 4096 or axes.max() <= 1.2 * level, f"{level} sigma: an axis reaches {axes.max():.2f}"
        assert 0.94 * level <= reaches[level] <= 1.2 * level, f"{level} sigma: the diagonal reaches {reaches[level]:.2f}"
    assert reaches[5.0] - reaches[4.0] >= 0.8 and reaches[4.0] - reaches[3.0] >= 0.8


# consistency of the two searches

def test_a_set_vmin_equal_to_the_largest_per_sample_vmin_passes():
    test = Thresholds([0.123, 0.456, 0.321])
    vmin.consistent(vmin.bisect(test), vmin.per_sample(Thresholds([0.123, 0.456, 0.321])), "synthetic")


class Window(Thresholds):
    """Sample 0 fails at or below 0.5 V; sample 1 fails only between 0.66 and 0.69 V, a margin that is not monotone."""

    def margins(self, supplies, samples):
        supplies, samples = np.asarray(supplies), np.asarray(samples)
        inside = (supplies > 0.66) & (supplies <= 0.69)
        return np.where(samples == 0, supplies - 0.5, np.where(inside, -0.01, 0.01))


def test_a_margin_that_is_not_monotone_parts_the_two_searches_and_raises():
    # sample 1 passes at 0.45 V, so its own search never visits 0.675 V, where the set's search finds it failing
    found, each = vmin.bisect(Window([0.0, 0.0])), vmin.per_sample(Window([0.0, 0.0]))
    assert 0.69 < found.vmin <= 0.691 and 0.5 < each.max() <= 0.501
    with pytest.raises(CavminError, match="not monotone in supply"):
        vmin.consistent(found, each, "synthetic")


def test_a_window_of_failure_at_the_guess_is_what_the_bracket_finds():
    # a known weakness: sample 1 fails only between 0.66 and 0.69 V, and its guess lies there. The bracket confirms a
    # failing lo and a passing hi at 0.69 V, where the full search, which passes at 0.45 V, ends at the bottom. The
    # set's bisection then agrees with the largest per-sample Vmin, so the consistency check no longer sees the
    # margin that is not monotone.
    guesses = [vmin.per_sample(Thresholds([0.5]))[0], 0.69]
    each = vmin.bracketed(Window([0.0, 0.0]), guesses)
    full = vmin.per_sample(Window([0.0, 0.0]))
    assert 0.69 < each[1] <= 0.691 and full[1] <= STEP
    assert each[0] == full[0]
    vmin.consistent(vmin.bisect(Window([0.0, 0.0])), each, "synthetic")


# folding of pairs

def test_folding_exchanges_the_instances_of_pairs_on_the_other_side():
    normals = np.array([[1.0, 2.0, 3.0, 4.0], [5.0, 6.0, 7.0, 8.0]])
    assert vmin.folded(normals, [1, -1]).tolist() == [[1.0, 2.0, 3.0, 4.0], [7.0, 8.0, 5.0, 6.0]]


@pytest.mark.parametrize("sides", [[1, 0], [1], [1, -1, 1]])
def test_bad_sides_raise(sides):
    with pytest.raises(CavminError, match="sides"):
        vmin.folded(np.ones((2, 4)), sides)


@pytest.mark.parametrize("exchange", [False, True])
def test_reach_of_a_v_shaped_vmin_after_folding(exchange):
    # Vmin grows with the difference between the instances along w, whichever instance is the stronger, so a plane over
    # the raw coordinates explains almost nothing, while over the folded pairs it explains all
    normals = norm.ppf(qmc.Sobol(4, scramble=True, seed=5).random(256))
    if exchange:
        normals = np.concatenate([normals[:, 2:], normals[:, :2]], axis=1)
    w = np.array([0.6, -0.8])
    difference = (normals[:, :2] - normals[:, 2:]) @ w
    vmins = 0.15 + 0.01 * np.abs(difference)
    found = vmin.reach(vmin.folded(normals, np.where(difference >= 0, 1, -1)), vmins, 3.0, 256)
    worst = int(np.argmax(vmins))
    assert found.explained == pytest.approx(1.0)
    assert found.worst == pytest.approx(abs(difference[worst]) / math.sqrt(2) * mismatch.level_scale(3.0, 256))
    assert vmin.reach(normals, vmins, 3.0, 256).explained < 0.1


def test_the_first_sobol_pair_is_pinned():
    # a change of scipy's seeding would change every sample set and every committed figure
    devices = kit.read_cell("inv_2").devices
    avts = {"sky130_fd_pr__nfet_01v8": 10.4693e-3, "sky130_fd_pr__pfet_01v8_hvt": 4.81e-3}
    first = mismatch.sobol(devices, avts, 256)[0]
    assert first.ravel() * 1e3 == pytest.approx(PINNED, abs=1e-6)
