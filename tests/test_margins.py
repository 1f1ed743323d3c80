import math

import numpy as np
import pytest

from cavmin import CavminError
from cavmin.margins import DEAD_BAND, butterfly, least, snm, switching_point

ROOT2 = math.sqrt(2)
EXACT = 1e-12

# an ideal step switches over 2 nV, so its margins are short of the square sides by less than 1e-9 V
HALF_STEP = 1e-9
STEPPED = 1e-8

KNEE = ([0.0, 0.4, 0.6, 1.0], [1.0, 1.0, 0.0, 0.0])
DRIVER = ([0.0, 1.0], [1.0, 0.0])


def step(level, inverting=True):
    x = [0.0, level - HALF_STEP, level + HALF_STEP, 1.0]
    return x, [1.0, 1.0, 0.0, 0.0] if inverting else [0.0, 0.0, 1.0, 1.0]


def receiver(profile):
    """Curve 2 whose Z against DRIVER follows profile, a list of (U, W) with U = √2·u and W = √2·Z.

    DRIVER has V = x + y = 1, so curve 2 has V = 1 + W and lies at (out2, in2) = ((U + V)/2, (V - U)/2).
    """
    u = np.array([point[0] for point in profile])
    v = 1 + np.array([point[1] for point in profile])
    return (v - u)[::-1] / 2, (u + v)[::-1] / 2


def against_driver(profile):
    return butterfly(*DRIVER, *receiver(profile), True)


def kinds(loop):
    return [kind for _, kind in loop.crossings]


# rotation sense

def test_ideal_inverters_left_lobe_is_negative():
    loop = butterfly(*step(0.5), *step(0.5), True)
    # at u = -0.6, curve 1 has y = 1 and curve 2 has x = 0, so Z = 0.6 - (2 - 0.6·√2)/√2 = 1.2 - √2
    assert np.interp(-0.6, loop.u, loop.z) == pytest.approx(1.2 - ROOT2, abs=EXACT)
    assert kinds(loop) == ["rise"]
    assert loop.u_m == pytest.approx(0.0, abs=EXACT)


def test_ideal_buffers_left_lobe_is_negative():
    loop = butterfly(*step(0.5, False), *step(0.5, False), False)
    # at u = 0.3, curve 1 has y = 0 and curve 2 has x = 0, so Z = v1 - v2 = -0.3 - 0.3
    assert np.interp(0.3, loop.u, loop.z) == pytest.approx(-0.6, abs=EXACT)
    assert kinds(loop) == ["rise"]
    # the rise lies at (0.5, 0.5), u = 1/√2
    assert loop.u_m == pytest.approx(1 / ROOT2, abs=EXACT)


# bistable loops

@pytest.mark.parametrize("inverting", [True, False])
def test_ideal_steps_symmetric(inverting):
    loop = butterfly(*step(0.5, inverting), *step(0.5, inverting), inverting)
    # both lobes are squares of side 0.5
    assert loop.snm == pytest.approx(0.5, abs=STEPPED)
    assert loop.s1 / ROOT2 == pytest.approx(0.5, abs=STEPPED)
    assert loop.s2 / ROOT2 == pytest.approx(0.5, abs=STEPPED)


def test_finite_gain_symmetric():
    loop = butterfly(*KNEE, *KNEE, True)
    # at u = -0.6/√2 the knees (0.4, 1) and (0, 0.6) give Z = (0.6 - 1.4)/√2, so SNM = 0.8/2
    assert loop.snm == pytest.approx(0.4, abs=EXACT)
    assert loop.s1 == pytest.approx(0.8 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(0.8 / ROOT2, abs=EXACT)


@pytest.mark.parametrize("inverting", [True, False])
@pytest.mark.parametrize("first, left, right", [(0.4, 0.4, 0.5), (0.6, 0.5, 0.4)])
def test_unequal_lobes(inverting, first, left, right):
    loop = butterfly(*step(first, inverting), *step(0.5, inverting), inverting)
    # steps at a and b = 0.5 leave squares of min(a, 1 - b) and min(1 - a, b) when inverting,
    # min(a, b) and min(1 - a, 1 - b) when not: 0.4 and 0.5 for a = 0.4, 0.5 and 0.4 for a = 0.6
    assert loop.s1 / ROOT2 == pytest.approx(left, abs=STEPPED)
    assert loop.s2 / ROOT2 == pytest.approx(right, abs=STEPPED)
    assert loop.snm == pytest.approx(0.4, abs=STEPPED)


def issue_9_curves(ground=0.0):
    """A full-swing driver against a receiver whose output high reaches only 0.8 V."""
    driver = ([0.0, 0.3, 0.6, 1.0], [1.0, 1.0, 0.1, 0.1])
    receiving = ([0.0, 0.15, 0.525, 0.85, 1.0], [0.8, 0.65, 0.625, 0.15, ground])
    return *driver, *receiving


def test_issue_9_stable_crossing_at_the_range_end():
    loop = butterfly(*issue_9_curves(), True)
    # √2·Z at √2·u = -1, -0.7, 0.1, 0.5, 0.8 is 0, -0.3, 0.25, 0.1, -0.2, so SNM = min(0.3, 0.25)/2
    assert kinds(loop) == ["rise", "fall"]
    assert loop.snm == pytest.approx(0.125, abs=EXACT)
    assert loop.s1 == pytest.approx(0.3 / ROOT2, abs=EXACT)
    # rise at √2·u = -0.7 + 0.8·0.3/0.55
    assert loop.u_m == pytest.approx((-0.7 + 0.8 * 0.3 / 0.55) / ROOT2, abs=EXACT)


def test_issue_9_stable_crossing_outside_the_range():
    loop = butterfly(*issue_9_curves(ground=-2e-6), True)
    # an output 2 µV below ground puts the left stable crossing outside the common range:
    # curve 2 passes √2·u = -1 at V = 1 - 2e-6 + 2e-6·2e-6/0.3, so √2·Z = -2e-6 there within 1e-11
    assert loop.z[0] == pytest.approx(-2e-6 / ROOT2, rel=1e-5)
    assert kinds(loop) == ["rise", "fall"]
    assert loop.snm == pytest.approx(0.125, abs=EXACT)


def test_several_rises_take_the_best():
    # √2·Z: rise, fall, rise with lobes 0.05, 0.3 and 0.2, 0.15, so min(0.2, 0.15)/2 beats min(0.05, 0.3)/2
    loop = against_driver([(-0.95, -0.05), (-0.5, 0.3), (-0.1, -0.05), (0.1, -0.2), (0.5, 0.15), (0.9, 0.0)])
    assert kinds(loop) == ["rise", "fall", "rise"]
    assert loop.snm == pytest.approx(0.075, abs=EXACT)
    assert loop.s1 == pytest.approx(0.2 / ROOT2, abs=EXACT)


# loops without a rise

def test_gain_below_one():
    x = np.linspace(0.0, 1.0, 11)
    y = 0.5 - 0.5 * (x - 0.5)
    loop = butterfly(x, y, x, y, True)
    # at x = 0 curve 1 is (0, 0.75) and curve 2 is (0.25, 1), both at √2·u = -0.75: √2·Z = 0.5, so SNM = -0.5/2
    assert loop.u_m is None
    assert kinds(loop) == ["fall"]
    assert loop.snm == pytest.approx(-0.25, abs=EXACT)
    assert loop.s1 == pytest.approx(-0.5 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(-0.5 / ROOT2, abs=EXACT)


def test_buffer_gain_below_one():
    x = np.linspace(0.0, 1.0, 11)
    y = 0.25 + 0.5 * x
    loop = butterfly(x, y, x, y, False)
    # both curves share u = (0.25 + 1.5x)/√2, where v2 - v1 = (x - 0.5)/√2, so Z = (0.5 - x)/√2 falls through zero at
    # x = 0.5 and reaches 0.5/√2 of the wrong sign at either end: SNM = -0.5/2
    assert loop.u_m is None
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(-0.5 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(-0.5 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.25, abs=EXACT)


@pytest.mark.parametrize("knee, s1, s2", [
    (([0.0, 0.4, 0.6, 1.0], [0.5, 0.5, 1.0, 1.0]), -0.1, 0.4),
    (([0.0, 0.4, 0.6, 1.0], [0.0, 0.0, 0.5, 0.5]), 0.4, -0.1),
])
def test_buffer_with_one_lobe_gone(knee, s1, s2):
    loop = butterfly(*knee, *knee, False)
    # two equal buffers give Z = √2·(f(x) - x), which never changes sign: the lost lobe leaves a remnant where f comes
    # within 0.1 of y = x, between the 0.4 farthest point of the other side and the end, so SNM = -0.1
    assert loop.u_m is None
    assert loop.s1 == pytest.approx(s1 * ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(s2 * ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.1, abs=EXACT)


@pytest.mark.parametrize("profile, s1, s2", [
    ([(-0.8, 0.2), (0.8, 0.1)], -0.2, 0.0),
    ([(-0.8, -0.1), (0.8, -0.2)], 0.0, -0.2),
])
def test_no_crossing(profile, s1, s2):
    loop = against_driver(profile)
    # positive Z is all left of a fall beyond the end, negative Z all right of one before the start: SNM = -0.2/2
    assert loop.crossings == ()
    assert loop.s1 == pytest.approx(s1 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(s2 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.1, abs=EXACT)


def test_coinciding_curves_give_zero():
    loop = butterfly(*DRIVER, *DRIVER, True)
    assert loop.crossings == ()
    assert loop.snm == 0.0


def merge(dip):
    return against_driver([(-0.8, 0.1), (-0.5, dip), (0.1, 0.5), (0.8, -0.1)])


def test_left_lobe_just_before_the_merge():
    loop = merge(-2e-5)
    # the dip of √2·Z to -2e-5 is the whole left lobe, so SNM = 2e-5/2
    assert kinds(loop) == ["fall", "rise", "fall"]
    assert loop.snm == pytest.approx(1e-5, abs=EXACT)


def test_left_lobe_just_after_the_merge():
    loop = merge(2e-5)
    # the valley at √2·Z = 2e-5 gives S1 = -2e-5/√2, the right lobe S2 = 0.5/√2, so SNM = -2e-5/2
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(-2e-5 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(0.5 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-1e-5, abs=EXACT)


def test_touching_loop_fails():
    assert merge(0.0).snm <= 0


def lost_right(peak):
    return against_driver([(-0.8, 0.1), (-0.1, -0.5), (0.5, peak), (0.8, -0.1)])


def test_right_lobe_gone():
    loop = lost_right(-0.05)
    # the peak at √2·Z = -0.05 gives S2 = -0.05/√2, the left lobe S1 = 0.5/√2, so SNM = -0.05/2
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(0.5 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(-0.05 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.025, abs=EXACT)


def test_right_lobe_small():
    loop = lost_right(0.05)
    # SNM = min(0.5, 0.05)/2
    assert kinds(loop) == ["fall", "rise", "fall"]
    assert loop.snm == pytest.approx(0.025, abs=EXACT)


def test_right_lobe_gone_with_its_peak_past_the_range_end():
    loop = against_driver([(-0.8, 0.1), (-0.1, -0.5), (0.3, -0.2)])
    # √2·Z still rises at the range end, which stands for the lost peak: S2 = -0.2/√2, S1 = 0.5/√2, so SNM = -0.2/2
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(0.5 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(-0.2 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.1, abs=EXACT)


def test_left_lobe_gone_with_its_valley_before_the_range_start():
    loop = against_driver([(-0.3, 0.2), (0.1, 0.5), (0.8, -0.1)])
    # √2·Z still falls towards the range start, which stands for the lost valley: S1 = -0.2/√2, S2 = 0.5/√2, SNM = -0.2/2
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(-0.2 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(0.5 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.1, abs=EXACT)


@pytest.mark.parametrize("valley, peak, s1, s2", [(0.05, -0.03, 0.15, -0.03), (0.03, -0.05, -0.03, 0.15)])
def test_valley_and_peak_take_the_larger(valley, peak, s1, s2):
    loop = against_driver([(-0.8, 0.15), (-0.5, valley), (-0.2, 0.15), (0.2, -0.15), (0.5, peak), (0.8, -0.15)])
    # candidates min(-valley, 0.15) and min(0.15, peak): the larger is -0.03, so SNM = -0.03/2
    assert kinds(loop) == ["fall"]
    assert loop.s1 == pytest.approx(s1 / ROOT2, abs=EXACT)
    assert loop.s2 == pytest.approx(s2 / ROOT2, abs=EXACT)
    assert loop.snm == pytest.approx(-0.015, abs=EXACT)


# dead band

@pytest.mark.parametrize("z, found", [(0.9e-6, ["rise"]), (1.1e-6, ["fall", "rise"])])
def test_dead_band_at_the_rail(z, found):
    # curve 1 starting at (0, 1 - d) and curve 2 ending at (d, 1) share √2·u = d - 1 with Z = 2d/√2, so d = Z/√2
    d = z / ROOT2
    curve1 = ([0.0, 0.4, 0.6, 1.0], [1.0 - d, 1.0, 0.0, 0.0])
    curve2 = ([0.0, 0.4, 0.6, 1.0], [1.0, 1.0, 0.0, d])
    loop = butterfly(*curve1, *curve2, True)
    assert loop.z[0] == pytest.approx(z, rel=1e-6)
    assert kinds(loop) == found
    assert loop.snm == pytest.approx(0.4, abs=EXACT)


def test_dead_band_at_a_lobe_just_outside():
    loop = merge(-1.1e-6 * ROOT2)
    # Z = -1.1 µV at the dip counts as a left lobe, so SNM = 1.1e-6/√2
    assert kinds(loop) == ["fall", "rise", "fall"]
    assert loop.snm == pytest.approx(1.1e-6 / ROOT2, abs=EXACT)


def test_dead_band_at_a_lobe_just_inside():
    loop = merge(-0.9e-6 * ROOT2)
    # Z = -0.9 µV at the dip has no sign, so the loop has no rise and its margin is held at zero
    assert kinds(loop) == ["fall"]
    assert loop.snm == 0.0


def test_rail_wiggle():
    x = [0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0]
    clean = [1.0, 1.0, 1.0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    wiggle1 = [1 - 3e-6, 1 + 2e-6, 1 - 1e-6, 1 + 1e-6, 1.0, 0.0, 2e-6, -1e-6, 3e-6, 2.5e-6]
    wiggle2 = [1 + 1e-6, 1 - 2e-6, 1 + 3e-6, 1 - 1e-6, 1.0, 0.0, -2e-6, 1e-6, -3e-6, -2e-6]
    reference = butterfly(x, clean, x, clean, True)
    loop = butterfly(x, wiggle1, x, wiggle2, True)
    # each rail end has one curve outside the box, so √2·Z there keeps the sign of its lobe: -2·2e-6 and +2·1e-6
    assert kinds(reference) == kinds(loop) == ["rise"]
    assert loop.z[0] < -DEAD_BAND and loop.z[-1] > DEAD_BAND
    # the knees at √2·u = ±0.6 hold both lobes and carry no wiggle
    assert reference.snm == pytest.approx(0.4, abs=EXACT)
    assert loop.snm == pytest.approx(reference.snm, abs=EXACT)


# folds: a curve whose slope passes 1 against its sense runs back in u

# an ideal inverting step at 0.5 whose low tail carries a tent from (0.5, 0) to (0.55, 0.1) to (0.6, 0); its rising
# side has slope 2, so u runs back along it. A square in the lower-right lobe has its lower-left corner (a, 1.2 - 2a)
# on the falling side and sides min(1 - a, 2a - 0.7), largest at a = 1.7/3: 13/30. The far branch, the rising side,
# would leave the whole square of 0.5.
TENT = ([0.0, 0.5 - HALF_STEP, 0.5 + HALF_STEP, 0.55, 0.6, 1.0], [1.0, 1.0, 0.0, 0.1, 0.0, 0.0])
# the same for buffers: a dip from (0.5, 1) to (0.55, 0.9) to (0.6, 1) in the high tail, whose falling side runs back,
# cuts the upper-right lobe to 13/30; mirrored through (0.5, 0.5), a bump in the low tail cuts the lower-left lobe
DIP = ([0.0, 0.5 - HALF_STEP, 0.5 + HALF_STEP, 0.55, 0.6, 1.0], [0.0, 0.0, 1.0, 0.9, 1.0, 1.0])
BUMP = ([0.0, 0.4, 0.45, 0.5 - HALF_STEP, 0.5 + HALF_STEP, 1.0], [0.0, 0.0, 0.1, 0.0, 1.0, 1.0])
FOLDED = 13 / 30


@pytest.mark.parametrize("first, second, inverting, left, right", [
    (TENT, step(0.5), True, 0.5, FOLDED),
    (step(0.5), TENT, True, FOLDED, 0.5),
    (DIP, step(0.5, False), False, 0.5, FOLDED),
    (step(0.5, False), BUMP, False, FOLDED, 0.5),
])
def test_fold_takes_the_branch_nearest_the_other_curve(first, second, inverting, left, right):
    loop = butterfly(*first, *second, inverting)
    assert loop.s1 / ROOT2 == pytest.approx(left, abs=STEPPED)
    assert loop.s2 / ROOT2 == pytest.approx(right, abs=STEPPED)
    assert loop.snm == pytest.approx(FOLDED, abs=STEPPED)


def test_fold_across_the_other_curve_gives_zero_there():
    # a tent of height 0.15 from (0.5, 0) to (0.55, 0.15) to (0.6, 0) against a receiver that switches at 0.1, whose
    # edge is the line y = 0.1 in the plane. At √2·u = U from 0.4 to 0.5 curve 1 has three branches, the drop at 0.5
    # with √2·v = 1 - U, the rising side with 1.5 - 2U and the falling side with 0.9 - U/2, and curve 2 has U + 0.2,
    # so the drop gives Z > 0 and the falling side Z < 0 for U below 7/15
    sides = np.linspace(0.5 + HALF_STEP, 0.6, 21)
    tent = ([0.0, 0.5 - HALF_STEP, *sides, 1.0], [1.0, 1.0, *(0.15 - 3 * np.abs(sides - 0.55)), 0.0])
    loop = butterfly(*tent, *step(0.1), True)
    both = (loop.u > 0.41 / ROOT2) & (loop.u < 0.46 / ROOT2)
    assert both.sum() >= 2 and np.all(loop.z[both] == 0.0)
    # above 7/15 and below 0.5 every branch gives Z > 0, and the least of them, the falling side's 1.5U - 0.7, stands
    above = (loop.u > 0.47 / ROOT2) & (loop.u < 0.49 / ROOT2)
    assert above.any()
    assert loop.z[above] == pytest.approx((1.5 * loop.u[above] * ROOT2 - 0.7) / ROOT2, abs=1e-7)


# garbled loops

def test_wrong_sense_gives_another_value():
    # a rotation in the wrong sense folds each curve across its whole transition, and the margin it gives is no
    # margin of the loop; a test on the value catches it (the loop of two knees has 0.4)
    assert snm(*KNEE, *KNEE, True) == pytest.approx(0.4, abs=EXACT)
    assert abs(snm(*KNEE, *KNEE, False) - 0.4) > 0.1


def test_no_common_range_raises():
    # curve 1 spans √2·u from -0.2 to 1, curve 2 from -1 to -0.5
    with pytest.raises(CavminError, match="share no u range"):
        snm([0.0, 1.0], [0.2, 0.0], [0.5, 1.0], [0.0, 0.0], True)


@pytest.mark.parametrize("x1, y1, match", [
    ([0.0, 0.5, 1.0], [1.0, 0.0], "3 inputs against 2"),
    ([0.0, 0.5, 1.0], [1.0, np.nan, 0.0], "NaN"),
    ([0.0, 0.6, 0.5, 1.0], [1.0, 0.5, 0.4, 0.0], "does not rise"),
    ([0.0, 0.5, 0.5, 1.0], [1.0, 0.6, 0.4, 0.0], "does not rise"),
    ([], [], "0 points"),
    ([0.5], [0.5], "1 points"),
])
def test_garbled_curve_raises(x1, y1, match):
    with pytest.raises(CavminError, match=match):
        snm(x1, y1, *KNEE, True)
    with pytest.raises(CavminError, match=match):
        snm(*KNEE, x1, y1, True)
    with pytest.raises(CavminError, match=match):
        switching_point(x1, y1)


# switching point

def test_switching_point_inverting():
    # (0.3, 1) to (0.7, 0.2): y - x falls from 0.7 to -0.5, so VM = 0.3 + 0.4·0.7/1.2
    assert switching_point([0.0, 0.3, 0.7, 1.0], [1.0, 1.0, 0.2, 0.0]) == pytest.approx(0.3 + 0.4 * 0.7 / 1.2, abs=EXACT)


def test_switching_point_on_a_sample():
    assert switching_point([0.0, 0.2, 0.5, 1.0], [1.0, 0.9, 0.5, 0.0]) == 0.5


def test_switching_point_of_three_crossings():
    # y - x is +2, -2, -10, +10, +5, -5, -2 mV: crossings at 13, 76.5 and 149 mV, steeper than 1 only at 76.5
    x = [0.0, 0.026, 0.063, 0.090, 0.130, 0.168, 0.200]
    y = [0.002, 0.024, 0.053, 0.100, 0.135, 0.163, 0.198]
    assert switching_point(x, y) == pytest.approx(0.0765, abs=EXACT)


def test_switching_point_of_two_steep_crossings_raises():
    # y - x is -10, +10, -10, +10 mV: two crossings steeper than 1
    with pytest.raises(CavminError, match="2 crossings steeper"):
        switching_point([0.0, 0.05, 0.1, 0.15], [-0.01, 0.06, 0.09, 0.16])


def test_switching_point_without_a_crossing_raises():
    with pytest.raises(CavminError, match="does not cross"):
        switching_point([0.0, 0.5, 1.0], [0.1, 0.6, 1.1])


# least margin

@pytest.mark.parametrize("values, expected", [
    ({"A": 0.12, "B": 0.05}, ("B", 0.05)),
    ({"A": 0.05, "B": 0.12}, ("A", 0.05)),
    ({"A": 0.05, "B": -0.01}, ("B", -0.01)),
])
def test_least(values, expected):
    assert least(values) == expected


@pytest.mark.parametrize("values", [{}, {"A": 0.1, "B": math.nan}, {"A": None}, {"A": math.inf}])
def test_least_garbled_raises(values):
    with pytest.raises(CavminError):
        least(values)
