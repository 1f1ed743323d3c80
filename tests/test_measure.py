import numpy as np
import pytest

from cavmin import CavminError, kit, measure

VDD = 0.7
TIME = np.linspace(0.0, 20.0, 401)


def thresholds(derate=1.0):
    return measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, derate)


def line(*corners):
    """A waveform through straight segments, sampled on TIME, whose corners fall on samples."""
    return np.interp(TIME, [corner[0] for corner in corners], [corner[1] for corner in corners])


def test_thresholds_from_the_header(cases):
    assert measure.Thresholds.from_header(kit.read_header(cases / "header.lib")) == thresholds()


# crossing

def test_crossing_rising():
    assert measure.crossing([0, 1, 2, 3], [0, 0.25, 0.75, 1], 0.625, True) == 1.75


def test_crossing_falling():
    assert measure.crossing([0, 1, 2, 3], [1, 0.75, 0.25, 0], 0.375, False) == 1.75


def test_crossing_after_and_before():
    time = [0, 1, 2, 3, 4, 5, 6]
    volts = [0, 1, 1, 0, 0, 1, 1]
    assert measure.crossing(time, volts, 0.5, True) == 0.5
    assert measure.crossing(time, volts, 0.5, True, after=2) == 4.5
    assert measure.crossing(time, volts, 0.5, False) == 2.5
    assert measure.crossing(time, volts, 0.5, False, after=3) is None
    assert measure.crossing(time, volts, 0.5, True, after=2, before=4) is None


def test_crossing_inside_the_segment_that_holds_after():
    assert measure.crossing([0, 1, 2, 3], [0, 0, 1, 1], 0.5, True, after=1.2) == 1.5


def test_no_crossing():
    assert measure.crossing([0, 1, 2], [0, 0.25, 0.375], 0.5, True) is None
    assert measure.crossing([0, 1, 2], [0, 0.75, 1], 0.5, False) is None


@pytest.mark.parametrize("time, volts", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0, np.nan, 2], [0, 0.5, 1]),
    ([0], [0]),
])
def test_crossing_of_a_bad_waveform(time, volts):
    with pytest.raises(CavminError):
        measure.crossing(time, volts, 0.5, True)


# edge

def test_edge_inverting():
    volts_in = line((0, 0), (1, 0), (3, VDD), (20, VDD))
    volts_out = line((0, VDD), (4, VDD), (9, 0), (20, 0))
    delay, slew = measure.edge(TIME, volts_in, volts_out, True, False, 0, VDD, thresholds())
    assert delay == pytest.approx(6.5 - 2.0, rel=1e-12)
    assert slew == pytest.approx(8.0 - 5.0, rel=1e-12)


def test_edge_non_inverting():
    volts_in = line((0, 0), (1, 0), (3, VDD), (20, VDD))
    volts_out = line((0, 0), (2.5, 0), (6.5, VDD), (20, VDD))
    delay, slew = measure.edge(TIME, volts_in, volts_out, True, True, 0, VDD, thresholds())
    assert delay == pytest.approx(4.5 - 2.0, rel=1e-12)
    assert slew == pytest.approx(5.7 - 3.3, rel=1e-12)


def test_edge_falling_input_rising_output():
    volts_in = line((0, VDD), (2, VDD), (4, 0), (20, 0))
    volts_out = line((0, 0), (5, 0), (15, VDD), (20, VDD))
    delay, slew = measure.edge(TIME, volts_in, volts_out, False, True, 0, VDD, thresholds())
    assert delay == pytest.approx(10.0 - 3.0, rel=1e-12)
    assert slew == pytest.approx(13.0 - 7.0, rel=1e-12)


def test_edge_uses_the_thresholds_of_each_sense():
    # unequal rise and fall thresholds, so that a swapped pair moves every answer
    shares = measure.Thresholds(0.4, 0.6, 0.45, 0.55, 0.1, 0.3, 0.9, 0.7, 1.0)
    volts_in = line((0, 0), (1, 0), (3, VDD), (20, VDD))
    volts_out = line((0, VDD), (4, VDD), (14, 0), (20, 0))
    delay, slew = measure.edge(TIME, volts_in, volts_out, True, False, 0, VDD, shares)
    assert delay == pytest.approx(8.5 - 1.8, rel=1e-12)
    assert slew == pytest.approx(11.0 - 7.0, rel=1e-12)


def test_edge_slew_derate():
    volts_in = line((0, 0), (1, 0), (3, VDD), (20, VDD))
    volts_out = line((0, VDD), (4, VDD), (9, 0), (20, 0))
    delay, slew = measure.edge(TIME, volts_in, volts_out, True, False, 0, VDD, thresholds(0.5))
    assert delay == pytest.approx(4.5, rel=1e-12)
    assert slew == pytest.approx(3.0 / 0.5, rel=1e-12)


def test_edge_with_output_crossing_in_the_input_crossing_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts_in = np.array([0.0, 0.3, VDD, VDD])
    volts_out = np.array([VDD, VDD, 0.0, 0.0])
    delay, slew = measure.edge(time, volts_in, volts_out, True, False, 0, VDD, thresholds())
    assert delay == pytest.approx(1.5 - 1.125, rel=1e-12)
    assert slew == pytest.approx(0.6, rel=1e-12)


def test_edge_of_an_output_that_stops_short():
    volts_in = line((0, 0), (1, 0), (3, VDD), (20, VDD))
    volts_out = line((0, VDD), (4, VDD), (9, 0.3), (20, 0.3))
    with pytest.raises(CavminError, match="fall"):
        measure.edge(TIME, volts_in, volts_out, True, False, 0, VDD, thresholds())


def test_edge_of_an_input_that_never_switches():
    volts_out = line((0, VDD), (4, VDD), (9, 0), (20, 0))
    with pytest.raises(CavminError, match="input"):
        measure.edge(TIME, np.zeros_like(TIME), volts_out, True, False, 0, VDD, thresholds())


# input ramp

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_points(rising):
    shares = measure.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.3, 0.8, 0.7, 0.6)
    slew = 2e-9
    points = measure.ramp_points(1e-9, rising, slew, 0, VDD, shares)
    time, volts = [point[0] for point in points], [point[1] for point in points]
    assert points[0] == (1e-9, 0 if rising else VDD)
    lower, upper = (0.2, 0.8) if rising else (0.3, 0.7)
    first = measure.crossing(time, volts, VDD * (lower if rising else upper), rising)
    second = measure.crossing(time, volts, VDD * (upper if rising else lower), rising)
    assert second - first == pytest.approx(slew * 0.6, rel=1e-12)


# charge

def test_charge_of_a_constant_current():
    time = np.linspace(0, 10e-9, 11)
    assert measure.charge(time, np.full_like(time, 2e-3), 2e-9, 8e-9) == pytest.approx(2e-3 * 6e-9, rel=1e-12)


@pytest.mark.parametrize("after, before", [(2.2e-9, 2.8e-9), (1.5e-9, 2.5e-9)])
def test_charge_over_too_few_points(after, before):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(CavminError):
        measure.charge(time, np.full_like(time, 2e-3), after, before)


def test_edge_with_the_output_ahead_of_the_input():
    # a slow input ramp into a fast cell: the output passes 50 % before the input does
    volts_in = line((0, 0), (1, 0), (11, VDD), (20, VDD))
    volts_out = line((0, VDD), (3, VDD), (5, 0), (20, 0))
    delay, slew = measure.edge(TIME, volts_in, volts_out, True, False, 0, VDD, thresholds())
    assert delay == pytest.approx(4.0 - 6.0, rel=1e-12)
    assert slew == pytest.approx(4.6 - 3.4, rel=1e-12)
