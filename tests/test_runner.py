import re
import subprocess

import numpy as np
import pytest

from cavmin import CavminError
from cavmin.spice import runner

DIVIDER = """* resistor divider
v1 in 0 1.2
r1 in out 3k
r2 out 0 1k
{broken}
.control
op
print v(out)
quit
.endc
.end
"""


# templates

def test_fill():
    assert runner.fill("v1 {node} 0 {volts}", node="in", volts=1.2) == "v1 in 0 1.2"


def test_fill_without_a_value():
    with pytest.raises(CavminError, match="volts"):
        runner.fill("v1 {node} 0 {volts}", node="in")


def test_transient_template_needs_its_values():
    text = runner.template("transient.sp")
    with pytest.raises(CavminError, match="cell"):
        runner.fill(text)


def test_missing_template():
    with pytest.raises(CavminError):
        runner.template("absent.sp")


# ngspice runs

def test_run_one(tmp_path):
    log = runner.run_one(runner.Run(tmp_path / "divider", DIVIDER.format(broken="")))
    assert runner.printed(log, "v(out)") == pytest.approx([0.3], rel=1e-6)
    assert (tmp_path / "divider" / "run.log").read_text() == log


@pytest.mark.parametrize("broken", ["m1 out in 0 0 nokit_nfet w=1 l=1", "q9 out 0 1k"])
def test_run_one_with_an_error(tmp_path, broken):
    folder = tmp_path / "broken"
    with pytest.raises(runner.RunFailed, match=re.escape(str(folder))):
        runner.run_one(runner.Run(folder, DIVIDER.format(broken=broken)))


def test_run_one_without_a_needed_file(tmp_path):
    folder = tmp_path / "needs"
    with pytest.raises(runner.RunFailed, match="out.txt"):
        runner.run_one(runner.Run(folder, DIVIDER.format(broken=""), ("out.txt",)))


# the error line of a log

OPERATING_POINT = "Circuit: * resistor divider\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


@pytest.mark.parametrize("log, expected", [
    ("Error: unknown subckt: x1 in out nokit_inv\n" + OPERATING_POINT,
     "Error: unknown subckt: x1 in out nokit_inv"),
    (OPERATING_POINT + "Error on line 4 :\n  m1 out in 0 0 nokit_nfet w=1 l=1\n",
     "Error on line 4 :"),
    (OPERATING_POINT + "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node out\n",
     "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-21: trouble with node out"),
    (OPERATING_POINT + "Error: unknown subckt: x1 in out nokit_inv",
     "Error: unknown subckt: x1 in out nokit_inv"),
], ids=["first_line", "middle_line", "last_line", "last_line_without_a_newline"])
def test_error_line_is_reported_whole(log, expected):
    assert runner.error_line(log) == expected


def test_log_without_an_error_gives_no_line():
    assert runner.error_line(OPERATING_POINT + "v(out) = 3.000000e-01\n") is None


def test_error_on_the_first_line_names_the_folder_and_the_line(tmp_path, monkeypatch):
    log = "Error: unknown subckt: x1 in out nokit_inv\n" + OPERATING_POINT
    monkeypatch.setattr(runner, "ngspice", lambda: "ngspice")
    monkeypatch.setattr(runner.subprocess, "run", lambda command, **_: subprocess.CompletedProcess(command, 0, log, ""))
    folder = tmp_path / "broken"
    with pytest.raises(runner.RunFailed) as raised:
        runner.run_one(runner.Run(folder, DIVIDER.format(broken="")))
    assert str(raised.value) == f"ngspice reported an error in {folder}: Error: unknown subckt: x1 in out nokit_inv"
    assert (folder / "run.log").read_text() == log


def test_printed():
    log = "No. of Data Rows : 1\nv(out) = 3.000000e-01\nv(in) = 1.2\nv(out) = -4.5e-03\n"
    assert runner.printed(log, "v(out)") == [0.3, -4.5e-3]
    assert runner.printed(log, "v(mid)") == []


# waveforms

def test_waveform(tmp_path):
    path = tmp_path / "p0rise.txt"
    path.write_text(" 0.0 0.0 0.7\n 1e-9 0.35 0.6\n 2e-9 0.7 0.1\n")
    time, volts_in, volts_out = runner.waveform(path, 2)
    assert np.array_equal(time, [0.0, 1e-9, 2e-9])
    assert np.array_equal(volts_out, [0.7, 0.6, 0.1])


@pytest.mark.parametrize("text", [
    " 0.0 0.0 0.7\n 1e-9 abc 0.6\n",
    " 0.0 0.0 0.7\n 1e-9 0.35\n",
    " 0.0 0.0\n 1e-9 0.35\n",
    " 0.0 0.0 0.7\n",
    pytest.param("", marks=pytest.mark.filterwarnings("ignore:loadtxt")),
], ids=["word", "ragged", "columns", "one_row", "empty"])
def test_garbled_waveform(tmp_path, text):
    path = tmp_path / "p0rise.txt"
    path.write_text(text)
    with pytest.raises(runner.RunFailed):
        runner.waveform(path, 2)


def test_missing_waveform(tmp_path):
    with pytest.raises(runner.RunFailed, match="no waveform"):
        runner.waveform(tmp_path / "absent.txt", 2)


# workers

@pytest.mark.parametrize("value", ["0", "-2", "two"])
def test_bad_job_count(monkeypatch, value):
    monkeypatch.setenv("CAVMIN_JOBS", value)
    with pytest.raises(CavminError, match="CAVMIN_JOBS"):
        runner.workers()


def test_job_count(monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    assert runner.workers() == 1


# runs split over the workers

@pytest.mark.parametrize("jobs, count, expected", [("2", 5, [[0, 2, 4], [1, 3]]), ("4", 2, [[0], [1]]), ("1", 3, [[0, 1, 2]]),
                                                  ("3", 7, [[0, 3, 6], [1, 4], [2, 5]])])
def test_parts_are_dealt_in_turn_and_never_empty(monkeypatch, jobs, count, expected):
    monkeypatch.setenv("CAVMIN_JOBS", jobs)
    assert [[int(at) for at in part] for part in runner.parts(count)] == expected


def test_parts_of_no_case_raise():
    with pytest.raises(CavminError, match="no case to run"):
        runner.parts(0)


PART = """* the first case of each part prints its value
v1 in 0 {value}
r1 in 0 1k
.control
op
wrdata case0.txt v(in)
{second}
quit
.endc
.end
"""


def test_run_in_parts_gives_each_case_its_own_file_in_order(tmp_path, monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "2")

    def deck(part):
        second = f"alter v1 dc = {float(part[1] + 1):.9g}\nop\nwrdata case1.txt v(in)" if len(part) > 1 else ""
        return PART.format(value=float(part[0] + 1), second=second)

    files = runner.run_in_parts(3, tmp_path, deck, lambda at: f"case{at}.txt")
    assert [path.parent.name for path in files] == ["part0", "part1", "part0"]
    assert [float(np.loadtxt(path, ndmin=2)[0, 1]) for path in files] == [1.0, 2.0, 3.0]


def test_run_in_parts_raises_on_a_file_that_a_part_did_not_write(tmp_path, monkeypatch):
    monkeypatch.setenv("CAVMIN_JOBS", "1")
    with pytest.raises(runner.RunFailed, match="wrote no case1.txt"):
        runner.run_in_parts(2, tmp_path, lambda part: PART.format(value=1.0, second=""), lambda at: f"case{at}.txt")


# a load kept open

SESSION = """* resistor divider kept open
v1 in 0 1.2
r1 in out 3k
r2 out 0 1k
.end
"""


def test_a_session_answers_each_batch(tmp_path):
    with runner.Session(tmp_path / "open", SESSION) as session:
        assert runner.printed(session.send(["op", "print v(out)"]), "v(out)") == pytest.approx([0.3], rel=1e-6)
        assert runner.printed(session.send(["alter v1 dc=2.4", "op", "print v(out)"]), "v(out)") == pytest.approx([0.6], rel=1e-6)
    assert "v(out) = 6" in (tmp_path / "open" / "run.log").read_text()


@pytest.mark.parametrize("command", ["alter vnokit dc=1", "write out.raw v(nokit)", "nokit"])
def test_a_session_error_raises_naming_the_folder(tmp_path, command):
    folder = tmp_path / "open"
    with runner.Session(folder, SESSION) as session:
        with pytest.raises(runner.RunFailed, match=re.escape(str(folder))):
            session.send(["op", command])


def test_a_session_that_has_quit_raises(tmp_path):
    with runner.Session(tmp_path / "open", SESSION) as session:
        with pytest.raises(runner.RunFailed, match="before the batch ended"):
            session.send(["quit"])
        with pytest.raises(runner.RunFailed, match="already exited"):
            session.send(["op"])


def test_a_deck_that_does_not_load_raises(tmp_path):
    with pytest.raises(runner.RunFailed, match="reported an error"):
        runner.Session(tmp_path / "open", SESSION.replace("r2 out 0 1k", "m1 out in 0 0 nokit_nfet w=1 l=1"))
