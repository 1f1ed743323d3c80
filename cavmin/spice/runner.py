import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cavmin import CavminError

TEMPLATES = Path(__file__).parent
# an operating point that only a transient ramp of the sources reached is refused, as its start is not a dc solution
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|no such vector|measure .* failed|could not find"
                   r"|transient op\b|\boptran\b|no such command|no such device|unknown parameter|not found", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass(frozen=True)
class Run:
    folder: Path
    deck: str
    needs: tuple = ()
    compatible: bool = True


class RunFailed(CavminError):
    pass


def template(name):
    path = TEMPLATES / name
    if not path.is_file():
        raise CavminError(f"no deck template {path}")
    return path.read_text()


def fill(text, **values):
    """A template with its {placeholders} filled; a placeholder without a value raises."""
    missing = sorted(set(re.findall(r"\{(\w+)\}", text)) - set(values))
    if missing:
        raise CavminError(f"deck template needs {', '.join(missing)}")
    return re.sub(r"\{(\w+)\}", lambda match: str(values[match[1]]), text)


def workers():
    count = os.environ.get("CAVMIN_JOBS") or len(os.sched_getaffinity(0))
    try:
        count = int(count)
    except ValueError:
        raise CavminError(f"CAVMIN_JOBS={count!r} is no whole number") from None
    if count < 1:
        raise CavminError("CAVMIN_JOBS must be at least 1")
    return count


def ngspice():
    found = shutil.which("ngspice")
    if not found:
        raise CavminError("ngspice is not on PATH")
    return found


def prepare(folder, deck, compatible=True):
    """A fresh run folder holding the deck and its .spiceinit, with ngspice's HSPICE compatibility where compatible."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + ("set ngbehavior=hsa\n" if compatible else "") + "set ng_nomodcheck\n")
    (folder / "deck.sp").write_text(deck)
    return folder


def error_line(log):
    """The first line of a log that reports an error, or None."""
    match = ERROR.search(log)
    if match is None:
        return None
    end = log.find("\n", match.end())
    return log[log.rfind("\n", 0, match.start()) + 1:end if end >= 0 else len(log)].strip()


def run_one(run):
    """Runs one deck in its own folder and returns the log text; raises naming the folder."""
    folder = prepare(run.folder, run.deck, run.compatible)
    done = subprocess.run([ngspice(), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise RunFailed(f"ngspice exited with {done.returncode} in {folder}")
    if line := error_line(log):
        raise RunFailed(f"ngspice reported an error in {folder}: {line}")
    for name in run.needs:
        if not (folder / name).is_file():
            raise RunFailed(f"ngspice wrote no {name} in {folder}")
    return log


class Session:
    """One ngspice load kept open and driven through its pipe, for searches whose next step depends on the last.

    Each batch of commands ends with an echo of a fresh marker, and the lines before the marker are that batch's log."""

    def __init__(self, folder, deck, compatible=True):
        self.folder = prepare(folder, deck, compatible)
        self.log = (self.folder / "run.log").open("w")
        self.count = 0
        self.process = subprocess.Popen([ngspice(), "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.send([])
        except RunFailed:
            self.close()
            raise

    def send(self, commands):
        """The log of a batch of commands; an error line or an early exit raises naming the folder."""
        if self.process.poll() is not None:
            raise RunFailed(f"ngspice in {self.folder} has already exited")
        self.count += 1
        marker = f"cavmin-batch-{self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RunFailed(f"ngspice in {self.folder} stopped reading its commands") from None
        lines = []
        while (line := self.process.stdout.readline()) and line.strip() != marker:
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        if not line:
            self.process.wait()
            raise RunFailed(f"ngspice in {self.folder} exited with {self.process.returncode} before the batch ended")
        if found := error_line(text):
            raise RunFailed(f"ngspice reported an error in {self.folder}: {found}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            self.process.communicate()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def parts(count):
    """Indices 0 to count - 1 dealt out to one run per worker in turn, none of them empty.

    Dealing rather than cutting gives every run its share of each kind of case, so that the runs of a batch ordered
    by supply take about the same time (a dc sweep at 0.10 V takes three times as long as one at 1.80 V)."""
    if count < 1:
        raise CavminError("no case to run")
    loads = min(workers(), count)
    return [list(range(first, count, loads)) for first in range(loads)]


def planned(count, folder, deck, name, compatible=True):
    """The runs of count cases, one ngspice load per worker under folder/part<K>, and the file of each case in case
    order that the runs will write.

    deck(indices) gives the deck of a part's cases and name(at) the file that it writes for its at-th case."""
    runs, files = [], [None] * count
    for number, part in enumerate(parts(count)):
        run = Run(Path(folder) / f"part{number}", deck(part), tuple(name(at) for at in range(len(part))), compatible)
        runs.append(run)
        for at, index in enumerate(part):
            files[index] = run.folder / name(at)
    return runs, files


def run_in_parts(count, folder, deck, name, compatible=True):
    """The file of each of count cases, in case order, from one ngspice load per worker under folder/part<K>."""
    runs, files = planned(count, folder, deck, name, compatible)
    run_all(runs)
    return files


def run_all(runs):
    """Logs of all runs, in order, from a pool of workers; the first failure raises."""
    runs = list(runs)
    if len(runs) <= 1 or workers() == 1:
        return [run_one(run) for run in runs]
    with ProcessPoolExecutor(max_workers=min(workers(), len(runs))) as pool:
        return list(pool.map(run_one, runs))


def printed(log, name):
    """The values that `print name` wrote into a log, in order."""
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)]


def measured(log, name):
    """The value of a .meas result in a log; a failed or missing measurement raises."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})(?:\s|$)", log, re.M | re.I)
    if len(found) != 1:
        raise RunFailed(f"measurement {name} appears {len(found)} times in the log, not once")
    return float(found[0])


def waveform(path, columns):
    """Time and the vectors of a wrdata file written under wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"no waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RunFailed(f"{path}: unreadable waveform ({error})") from None
    if data.shape[1] != columns + 1 or len(data) < 2:
        raise RunFailed(f"{path}: expected {columns + 1} columns, found {data.shape[1]} in {len(data)} rows")
    return data.T


def raw(path):
    """The vectors of a binary raw file of one real plot, as {lower-case name: values}; raises on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise RunFailed(f"ngspice wrote no {path}")
    data = path.read_bytes()
    at = data.find(b"\nBinary:\n")
    if at < 0:
        raise RunFailed(f"{path}: no binary section")
    head = data[:at].decode(errors="replace")
    fields = dict(re.findall(r"^(Flags|No\. Variables|No\. Points):\s*(\S+)\s*$", head, re.M))
    if fields.get("Flags") != "real":
        raise RunFailed(f"{path}: flags {fields.get('Flags')!r}, not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RunFailed(f"{path}: garbled header") from None
    listed = head.split("\nVariables:\n", 1)[-1].splitlines() if "\nVariables:\n" in head else []
    names = [line.split()[1].lower() for line in listed if len(line.split()) == 3]
    if len(names) != len(listed) or len(names) != count or len(set(names)) != count:
        raise RunFailed(f"{path}: the header lists {len(listed)} vectors where it announces {count}")
    body = data[at + len(b"\nBinary:\n"):]
    if len(body) != 8 * count * points:
        raise RunFailed(f"{path}: {len(body)} bytes of values where {count} vectors of {points} points take {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).T.copy()
    if not np.all(np.isfinite(values)):
        raise RunFailed(f"{path}: a value that is not finite")
    return dict(zip(names, values))
