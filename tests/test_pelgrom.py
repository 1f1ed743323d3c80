import math
import shutil

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, kit, mismatch

NFET, PFET = kit.DEVICES
# A_VT of the tt_mm fit at 256 instances a size, with its residual at nfet 0.65/0.15
AVT_NFET = 10.4693e-3
RESIDUAL_NFET_CELL = 0.033


def rows(values):
    """Sigma rows from {(device, w, l): sigma_mv}."""
    return pd.DataFrame([(device, width, length, sigma) for (device, width, length), sigma in values.items()],
                        columns=["device", "w_um", "l_um", "sigma_mv"])


def exponential(start=0.0, stop=1.8, step=mismatch.STEP, crossing=0.7, level=433e-9, decade=0.09):
    """A gate sweep with log10|I_D| rising by one decade every `decade` volts, through level at `crossing`."""
    gate = np.arange(round((stop - start) / step) + 1) * step + start
    return gate, level * 10 ** ((gate - crossing) / decade)


# fit

def test_sigmas_on_a_line_give_the_slope_and_no_residual():
    slopes = {NFET: 10.0, PFET: 5.0}
    table = rows({(device, width, length): slopes[device] / math.sqrt(width * length)
                  for device in kit.DEVICES for width, length in mismatch.SIZES})
    avts, fitted = mismatch.fit(table)
    assert avts == pytest.approx(slopes, rel=1e-12)
    assert fitted["residual_pct"].abs().max() < 1e-10
    assert list(fitted["fitted_sigma_mv"]) == pytest.approx(list(table["sigma_mv"]), rel=1e-12)


def test_two_sizes_by_hand():
    # x = 1 and 0.5: A = (10 * 1 + 6 * 0.5) / (1 + 0.25) = 10.4
    avts, fitted = mismatch.fit(rows({(NFET, 1.0, 1.0): 10.0, (NFET, 4.0, 1.0): 6.0}))
    assert avts == pytest.approx({NFET: 10.4}, rel=1e-12)
    assert list(fitted["fitted_sigma_mv"]) == pytest.approx([10.4, 5.2], rel=1e-12)
    assert list(fitted["residual_pct"]) == pytest.approx([-4.0, 100 * 0.8 / 6], rel=1e-12)


def test_fit_of_an_unknown_device_raises():
    with pytest.raises(CavminError, match="unknown device 'nokit'"):
        mismatch.fit(rows({(NFET, 0.65, 0.15): 30.0, ("nokit", 0.65, 0.15): 30.0}))


@pytest.mark.parametrize("width, length, sigma, message", [
    (0.0, 0.15, 30.0, "width"), (0.65, -0.15, 30.0, "length"), (0.65, 0.15, 0.0, "sigma"), (0.65, 0.15, float("nan"), "sigma"),
])
def test_fit_of_a_bad_row_raises(width, length, sigma, message):
    with pytest.raises(CavminError, match=message):
        mismatch.fit(rows({(NFET, 1.0, 1.0): 10.0, (NFET, width, length): sigma}))


def test_fit_of_a_size_twice_raises():
    table = pd.concat([rows({(NFET, 1.0, 1.0): 10.0})] * 2)
    with pytest.raises(CavminError, match="twice"):
        mismatch.fit(table)


def test_fit_of_garbled_or_empty_rows_raises():
    with pytest.raises(CavminError, match="sigma"):
        mismatch.fit(rows({(NFET, 1.0, 1.0): "10,0"}))
    with pytest.raises(CavminError, match="no sigma rows"):
        mismatch.fit(rows({}))
    with pytest.raises(CavminError, match="lack sigma_mv"):
        mismatch.fit(rows({(NFET, 1.0, 1.0): 10.0}).drop(columns="sigma_mv"))


def test_sigma_rows_take_the_sample_deviation():
    sample = mismatch.Sample(NFET, 0.65, 0.15, 4, 1)
    table = mismatch.sigma_rows([sample], [[0.60, 0.62, 0.64, 0.66]])
    assert table["mean_threshold_v"][0] == pytest.approx(0.63)
    assert table["sigma_mv"][0] == pytest.approx(1e3 * math.sqrt(0.002 / 3))


def test_sigma_rows_of_equal_thresholds_raise():
    sample = mismatch.Sample(NFET, 0.65, 0.15, 4, 1)
    with pytest.raises(CavminError, match="share the threshold"):
        mismatch.sigma_rows([sample], [[0.63] * 4])
    with pytest.raises(CavminError, match="expected 4 finite"):
        mismatch.sigma_rows([sample], [[0.60, 0.62, 0.64]])


# reading A_VT back

def test_avt_reads_back_in_volt_microns(tmp_path, cases):
    (tmp_path / "pelgrom").mkdir()
    shutil.copy(cases / "pelgrom_avt.csv", tmp_path / "pelgrom" / "avt.csv")
    assert mismatch.avt(tmp_path) == pytest.approx({NFET: 10.4693e-3, PFET: 4.80973e-3}, rel=1e-12)


@pytest.mark.parametrize("case, message", [("pelgrom_avt_garbled.csv", "is no number"), ("pelgrom_avt_no_pfet.csv", "no A_VT for")])
def test_bad_avt_file_raises(tmp_path, cases, case, message):
    (tmp_path / "pelgrom").mkdir()
    shutil.copy(cases / case, tmp_path / "pelgrom" / "avt.csv")
    with pytest.raises(CavminError, match=message):
        mismatch.avt(tmp_path)


def test_missing_avt_file_raises(tmp_path):
    with pytest.raises(CavminError, match="no .*avt.csv"):
        mismatch.avt(tmp_path)


# threshold extraction

def test_threshold_of_an_exponential_sweep():
    gate, current = exponential(crossing=0.7013)
    assert mismatch.threshold(gate, current, 433e-9, "hand") == pytest.approx(0.7013, abs=1e-9)


def test_threshold_of_a_mirrored_pfet_sweep():
    gate, current = exponential(crossing=0.8517)
    assert mismatch.threshold(-gate, -current, 433e-9, "hand") == pytest.approx(0.8517, abs=1e-9)


def test_threshold_at_the_last_point_and_just_past_it():
    gate, current = exponential(crossing=1.8)
    assert mismatch.threshold(gate, current, 433e-9, "hand") == pytest.approx(1.8, abs=1e-9)
    gate, current = exponential(crossing=1.8 + 1e-6)
    with pytest.raises(CavminError, match="hand: .*never reaches"):
        mismatch.threshold(gate, current, 433e-9, "hand")


def test_threshold_above_the_level_at_the_start_raises():
    gate, current = exponential(crossing=-1e-6)
    with pytest.raises(CavminError, match="already at"):
        mismatch.threshold(gate, current, 433e-9, "hand")


def test_threshold_takes_the_first_of_two_crossings():
    gate = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([1e-9, 1e-7, 1e-9, 1e-7, 1e-5])
    assert mismatch.threshold(gate, current, 1e-8, "hand") == pytest.approx(0.05)
    assert mismatch.threshold(gate, current[[0, 2, 1, 3, 4]], 1e-8, "hand") == pytest.approx(0.15)


@pytest.mark.parametrize("gate, current, message", [
    ([0.0, 0.1, 0.1], [1e-9, 1e-8, 1e-7], "does not rise"),
    ([0.0, 0.2, 0.1], [1e-9, 1e-8, 1e-7], "does not rise"),
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 1e-7], "not finite"),
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 1e-7], "zero"),
    ([0.0, 0.1], [1e-9, 1e-8, 1e-7], "matching"),
])
def test_threshold_of_a_bad_sweep_raises(gate, current, message):
    with pytest.raises(CavminError, match=message):
        mismatch.threshold(gate, current, 5e-8, "hand")


def test_interpolation_error_at_the_deck_step():
    # EKV drain current through moderate inversion, whose log bends most near the threshold level
    slope, threshold = 2 * 1.3 * 0.02569, 0.7
    for share in (0.1, 1.0, 10.0):
        gate = np.arange(round(1.8 / mismatch.STEP) + 1) * mismatch.STEP
        current = 1e-6 * np.log1p(np.exp((gate - threshold) / slope)) ** 2
        exact = threshold + slope * math.log(math.expm1(math.sqrt(share)))
        assert abs(mismatch.threshold(gate, current, 1e-6 * share, "ekv") - exact) < 1e-5


# sigma

def test_sigma_at_the_nfet_cell_size_by_hand():
    value = mismatch.sigma(NFET, 0.65, 0.15, 0.010)
    assert value == pytest.approx(0.010 / 0.31225, rel=1e-5), f"sigma of nfet 0.65/0.15 is {value * 1e3:.3f} mV, not 32.026 mV"


@pytest.mark.parametrize("device, width, length, avt, message", [
    (NFET, 0.0, 0.15, 0.01, "width"), (NFET, 0.65, -1e-9, 0.01, "length"), (PFET, 1.0, 0.15, 0.0, "A_VT"),
    ("nokit", 0.65, 0.15, 0.01, "unknown device"),
])
def test_sigma_of_a_bad_input_raises(device, width, length, avt, message):
    with pytest.raises(CavminError, match=message):
        mismatch.sigma(device, width, length, avt)


def test_sigma_against_the_kit_monte_carlo(tmp_path):
    sample = mismatch.Sample(NFET, 0.65, 0.15, 64, 11)
    found = mismatch.sample_thresholds([sample], tmp_path, "tt_mm")[0]
    # the 64-instance sigma has a relative standard error of 1/sqrt(2 * 63) = 8.9 %, so a bound of the fit's
    # residual plus three standard errors (30 %) holds a fair draw and refuses a factor of 2
    bound = RESIDUAL_NFET_CELL + 3 / math.sqrt(2 * 63)
    assert found.std(ddof=1) / mismatch.sigma(NFET, 0.65, 0.15, AVT_NFET) == pytest.approx(1, abs=bound)


# decks

def test_deck_sets_seed_gmin_and_temperature(tmp_path):
    text = mismatch.deck(mismatch.Sample(PFET, 1.0, 0.15, 3, 207), "tt_mm", tmp_path / "tt_mm.spice")
    lines = text.splitlines()
    assert ".option seed=207" in lines
    assert f".option gmin={kit.GMIN:g}" in lines
    assert ".temp 25" in lines
    assert "vs s 0 1.8" in lines and "vd d s -0.05" in lines
    assert f"dc vg 0 -1.8 {-mismatch.STEP:g}" in lines
    assert sum(line.startswith("x") for line in lines) == 3


def test_nfet_deck_sweeps_up_from_ground(tmp_path):
    lines = mismatch.deck(mismatch.Sample(NFET, 0.65, 0.15, 2, 102), "tt_mm", tmp_path / "tt_mm.spice").splitlines()
    assert "vs s 0 0" in lines and "vd d s 0.05" in lines
    assert f"dc vg 0 1.8 {mismatch.STEP:g}" in lines


def test_deck_of_one_instance_raises(tmp_path):
    with pytest.raises(CavminError, match="two instances"):
        mismatch.deck(mismatch.Sample(NFET, 0.65, 0.15, 1, 102), "tt_mm", tmp_path / "tt_mm.spice")


def test_fit_decks_have_a_seed_each():
    seeds = [sample.seed for sample in mismatch.fit_samples()]
    assert len(seeds) == 2 * len(mismatch.SIZES) and len(set(seeds)) == len(seeds)


def test_same_seed_same_thresholds_and_another_seed_others(tmp_path):
    first, other = (mismatch.Sample(PFET, 1.0, 0.15, 16, seed) for seed in (5, 6))
    once = mismatch.sample_thresholds([first, other], tmp_path / "once", "tt_mm")
    again = mismatch.sample_thresholds([first], tmp_path / "again", "tt_mm")[0]
    assert np.array_equal(once[0], again)
    assert len(np.unique(once[0])) == 16
    assert not np.any(once[0] == once[1])


def test_switched_off_mismatch_gives_one_threshold(tmp_path):
    sample = mismatch.Sample(NFET, 0.65, 0.15, 16, 5)
    found = mismatch.sample_thresholds([sample], tmp_path, "tt")[0]
    assert len(np.unique(found)) == 1
    with pytest.raises(CavminError, match="share the threshold"):
        mismatch.sigma_rows([sample], [found])


def test_level_out_of_reach_names_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "LEVEL", 1.0)
    sample = mismatch.Sample(NFET, 0.65, 0.15, 2, 5)
    with pytest.raises(CavminError, match=r"deck .*nfet_01v8_w0.65_l0.15_seed5/deck.sp instance x0: \|I_D\| never reaches"):
        mismatch.sample_thresholds([sample], tmp_path, "tt_mm")
