import math

import numpy as np
import pandas as pd
import pytest

from cavmin import CavminError, cli, kit, mismatch
from cavmin.checks import vmin as vmin_check
from cavmin.failure import SolverTest
from cavmin.solver import dc

AVTS = {"sky130_fd_pr__nfet_01v8": 10.4693e-3, "sky130_fd_pr__pfet_01v8_hvt": 4.81e-3}


@pytest.mark.parametrize("error, passes", [(10.0, True), (-10.0, True), (10.001, False), (-10.001, False), (0.0, True)])
def test_the_vmin_bound(error, passes):
    assert vmin_check.within(error) is passes


def test_a_vmin_error_that_is_no_number_raises():
    with pytest.raises(CavminError, match="no number"):
        vmin_check.within(math.nan)


@pytest.mark.parametrize("errors, expected", [({3: 0.4, 7: -0.9, 9: 0.2}, (7, -0.9)), ({3: -0.9, 7: 0.4, 9: 0.2}, (3, -0.9)),
                                              ({3: 0.2, 7: 0.4, 9: 0.9}, (9, 0.9))])
def test_the_largest_per_sample_error(errors, expected):
    assert vmin_check.largest(pd.Series(errors)) == expected


@pytest.mark.parametrize("errors", [{}, {3: 0.4, 7: math.nan}])
def test_missing_per_sample_errors_raise(errors):
    with pytest.raises(CavminError, match="missing"):
        vmin_check.largest(pd.Series(errors, dtype=float))


def test_normals_undo_sigma_and_the_level_scale():
    devices = kit.read_cell("nor3_1").devices
    pairs = mismatch.sobol(devices, AVTS, 64, 4.0)
    plain = mismatch.sobol(devices, AVTS, 64)
    found = vmin_check.normals("nor3_1", pairs, AVTS, 4.0, 64)
    sigmas = np.array([mismatch.sigma(device.model, device.width, device.length, AVTS[device.model]) for device in devices])
    assert found.shape == (64, 12)
    # the pair's second instance follows the first in each row
    assert found[:, :6] == pytest.approx(plain[:, 0, :] / sigmas)
    assert found[:, 6:] == pytest.approx(plain[:, 1, :] / sigmas)


def fit_table(tmp_path, rows):
    folder = tmp_path / "pelgrom"
    folder.mkdir()
    pd.DataFrame(rows, columns=["device", "w_um", "l_um", "residual_pct"]).to_csv(folder / "fit.csv", index=False)
    return tmp_path


def test_residuals_at_the_cell_sizes(tmp_path):
    build = fit_table(tmp_path, [("sky130_fd_pr__nfet_01v8", 0.65, 0.15, -3.3), ("sky130_fd_pr__nfet_01v8", 1.0, 0.15, -34.0),
                                 ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, -1.8), ("sky130_fd_pr__pfet_01v8_hvt", 0.65, 0.15, -6.4)])
    assert vmin_check.residuals(build) == {"sky130_fd_pr__nfet_01v8": -3.3, "sky130_fd_pr__pfet_01v8_hvt": -1.8}


def test_residuals_without_a_cell_size_raise(tmp_path):
    build = fit_table(tmp_path, [("sky130_fd_pr__nfet_01v8", 1.0, 0.15, -34.0), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, -1.8)])
    with pytest.raises(CavminError, match="0 rows of sky130_fd_pr__nfet_01v8"):
        vmin_check.residuals(build)


def test_residuals_without_a_fit_raise(tmp_path):
    with pytest.raises(CavminError, match="run the Pelgrom fit"):
        vmin_check.residuals(tmp_path)


def row(error, sample_error=-0.9):
    return {"cell": "inv_2", "temp": 25.0, "level": 3.0, "samples": 256, "solver_vmin_all_v": 0.1863, "solver_worst_all": 152,
            "reference_samples": 64, "solver_vmin_v": 0.1863, "ngspice_vmin_v": 0.1863 - error / 1e3, "error_mv": error,
            "pass": vmin_check.within(error), "largest_sample_error_mv": sample_error, "largest_sample_error_at": 3,
            "samples_pass": vmin_check.within(sample_error),
            "reach_worst_sigma": 0.9, "reach_farthest_sigma": 3.1, "reach_r_squared": 0.33}


def test_the_summary_lists_a_miss_and_only_a_miss():
    lines, misses = vmin_check.summary([row(0.4), row(10.5)])
    assert len(lines) == 2 and "solver 186.3 mV, ngspice 185.9 mV, error +0.4 mV" in lines[0]
    assert misses == ["inv_2: solver Vmin 186.3 mV against ngspice 175.8 mV, +10.5 mV"]


def test_the_summary_lists_a_per_sample_miss():
    lines, misses = vmin_check.summary([row(0.4, sample_error=-10.2), row(0.0, sample_error=10.0)])
    assert misses == ["inv_2: per-sample Vmin of sample 3 off by -10.2 mV"]


# the solver test that keeps its curves and margins

@pytest.fixture(scope="module")
def device_tables():
    return dc.load_tables("tt", 25.0, "build")


def shifts(cell="inv_2", count=8):
    return mismatch.sobol(kit.read_cell(cell).devices, AVTS, 256)[:count]


def stuck(*_, **__):
    raise AssertionError("the solver ran for a curve it had kept")


def test_kept_curves_and_margins_equal_fresh_ones(device_tables, monkeypatch):
    pairs = shifts()
    fresh = SolverTest("inv_2", device_tables, pairs)
    test = vmin_check.Remembered("inv_2", device_tables, pairs, np.arange(8))
    supplies = np.array([0.15, 0.2, 0.15, 0.25])
    samples = np.array([3, 0, 5, 3])
    first = test.margins(supplies, samples)
    monkeypatch.setattr(test.model, "transfer", stuck)
    assert np.array_equal(test.margins(supplies[::-1], samples[::-1]), first[::-1])
    assert np.array_equal(first, fresh.margins(supplies, samples))
    for state, (x, y) in test.curves(supplies, samples).items():
        assert np.array_equal(y, fresh.curves(supplies, samples)[state][1])


def test_margins_found_by_another_search_are_taken_by_sample_number(device_tables, monkeypatch):
    pairs = shifts()
    part = vmin_check.Remembered("inv_2", device_tables, pairs[[6, 2]], [6, 2], {(0.2, 2): -0.5, (0.2, 6): 0.25})
    monkeypatch.setattr(part.model, "transfer", stuck)
    assert part.margins(np.array([0.2, 0.2]), np.array([0, 1])).tolist() == [0.25, -0.5]
    with pytest.raises(AssertionError, match="kept"):
        part.margins(np.array([0.3]), np.array([0]))


@pytest.mark.parametrize("numbers", [[0, 1], [0, 1, 2, 2], [0.0, 1.0, 2.0, 3.0], [[0, 1, 2, 3]]])
def test_garbled_sample_numbers_raise(device_tables, numbers):
    with pytest.raises(CavminError, match="distinct sample number"):
        vmin_check.Remembered("inv_2", device_tables, shifts(count=4), numbers)


@pytest.mark.parametrize("samples, reference", [(64, 8), (256, 8), (64, 64)])
def test_the_vmin_report_refuses_a_reduced_sample(tmp_path, samples, reference):
    build = tmp_path / "build"
    (build / "vmin").mkdir(parents=True)
    (build / "study").mkdir()
    rows = [{"cell": "inv_2", "samples": 256, "reference_samples": 64}, {"cell": "buf_8", "samples": samples, "reference_samples": reference}]
    pd.DataFrame(rows).to_csv(build / "vmin" / "summary_tt_25_3.csv", index=False)
    (build / "study" / "schemes_tt_25.csv").write_text("cell\ninv_2\n")
    with pytest.raises(CavminError, match="buf_8 ran on fewer than 256 pairs or another reference set"):
        cli.vmin_report("tt", 25.0, 3.0, build, tmp_path / "results", "cavmin vminreport")
    assert not (tmp_path / "results").exists()
