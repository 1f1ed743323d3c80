import pandas as pd
import pytest

from cavmin import CavminError, cli, measure
from cavmin.spice import runner


def run(capsys, *words):
    code = cli.main(list(words))
    return code, capsys.readouterr().err


def test_cell_of_another_kit_is_refused(tmp_path, capsys):
    code, err = run(capsys, "--build", str(tmp_path), "char", "--corner", "ntv", "nokit__inv_2")
    assert code == 1 and "nokit" in err
    assert not (tmp_path / "char").exists()


def test_unknown_cell_is_refused(tmp_path, capsys):
    code, err = run(capsys, "--build", str(tmp_path), "char", "--corner", "ntv", "inv_99")
    assert code == 1 and "inv_99" in err


def test_missing_pdk_root_is_named(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, err = run(capsys, "--build", str(tmp_path), "char", "--corner", "ntv", "inv_2")
    assert code == 1 and "PDK_ROOT" in err


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["--build", str(tmp_path), "char", "--corner", "ff", "inv_2"])


def test_ngspice_error_names_the_run_and_writes_nothing(tmp_path, capsys, monkeypatch):
    real = runner.template

    def broken(name):
        return real(name).replace("xdut {ports} {cell}", "xdut {ports} nokit_cell")

    monkeypatch.setattr(runner, "template", broken)
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    code, err = run(capsys, "--build", str(tmp_path), "char", "--corner", "ntv", "inv_2")
    assert code == 1 and str(tmp_path / "runs" / "ntv" / "inv_2") in err
    assert not (tmp_path / "char").exists()


def test_failed_measurement_writes_nothing(tmp_path, capsys, monkeypatch):
    def never(*args, **kwargs):
        raise CavminError("the output never completes its fall")

    monkeypatch.setattr(measure, "edge", never)
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    code, err = run(capsys, "--build", str(tmp_path), "char", "--corner", "ss_n40C_1v28", "inv_2")
    assert code == 1 and "never completes" in err
    assert not (tmp_path / "char").exists()


def test_offgrid_without_characterisation_fails(tmp_path, capsys):
    code, err = run(capsys, "--build", str(tmp_path), "offgrid", "--corner", "ntv", "inv_2")
    assert code == 1 and "char" in err
    assert not (tmp_path / "check").exists()


def test_transientbench_is_part_of_benchmark(tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["--build", str(tmp_path), "transientbench"])


def test_benchmark_without_tables_fails_and_writes_nothing(tmp_path, capsys):
    code, err = run(capsys, "--build", str(tmp_path / "build"), "benchmark", "--out", str(tmp_path / "out"))
    assert code == 1 and "cavmin benchmark" in err
    assert not (tmp_path / "out").exists()


def test_the_reduced_sample_names_cells_among_those_run():
    assert cli.reduced_cells(["inv_2", "sky130_fd_sc_hd__buf_8"], ["buf_8"]) == {"buf_8"}
    assert cli.reduced_cells(["inv_2"], []) == set()
    with pytest.raises(CavminError, match="a2bb2oi_1 take the reduced sample but are not among the cells run"):
        cli.reduced_cells(["inv_2", "buf_8"], ["buf_8", "a2bb2oi_1"])


@pytest.mark.parametrize("marks, expected, message", [
    (["temperature", "full"], "temperature", "nor3_1 ran on the full sample; the report takes the temperature sample"),
    (["full", "temperature"], "full", "nor3_1 ran on the temperature sample; the report takes the full sample"),
    (["temperature", None], "temperature", "no sample_set"),
])
def test_a_report_refuses_rows_of_another_sample_set(marks, expected, message):
    frame = pd.DataFrame({"cell": ["inv_2", "nor3_1"], "sample_set": marks})
    with pytest.raises(CavminError, match=message):
        cli.full_sample(frame, "solver_tt_15.csv", expected)


def test_a_report_takes_rows_of_its_own_sample_set():
    cli.full_sample(pd.DataFrame({"cell": ["inv_2", "nor3_1"], "sample_set": ["temperature"] * 2}), "solver_tt_15.csv", "temperature")
