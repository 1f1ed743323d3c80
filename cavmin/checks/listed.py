import re
from pathlib import Path

import pandas as pd

from cavmin import CavminError
from cavmin.liberty.library import LEFT_OUT

NAME = "cavmin"


def pending_rows(path):
    """{key: reason} of a pending list; a row without a reason of three words raises."""
    path = Path(path)
    if not path.is_file():
        raise CavminError(f"no pending list {path}")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise CavminError(f"{path}:{number}: a row is a key and a reason of three words or more")
        if parts[0] in rows:
            raise CavminError(f"{path}:{number}: {parts[0]} stands twice")
        rows[parts[0]] = parts[1]
    return rows


def key(cell, corner):
    return f"{NAME}:liberty:{cell}/{corner}/present"


def expected_reason(frame):
    """The worst miss of a left-out cell, as its pending row must state it."""
    worst = frame.loc[frame["error_pct"].abs().idxmax()]
    picoseconds = "" if pd.isna(worst["error_ps"]) else f" ({worst['error_ps']:+.1f} ps)"
    return f"{worst['arc']} misses by {worst['error_pct']:+.1f}%{picoseconds} at the {worst['reason']} check"


def check(corner, build, pending):
    path = Path(build) / "check" / f"left_out_{corner}.csv"
    if not path.is_file():
        raise CavminError(f"no list of left-out cells {path}; run the liberty stage first")
    frame = pd.read_csv(path)
    if list(frame.columns) != LEFT_OUT:
        raise CavminError(f"{path}: columns {list(frame.columns)} are not those of the liberty stage")
    rows = pending_rows(pending)
    problems = []
    for cell, misses in frame.groupby("cell"):
        wanted = expected_reason(misses)
        if key(cell, corner) not in rows:
            problems.append(f"add '{key(cell, corner)}  left out: {wanted}'")
        elif wanted not in rows[key(cell, corner)]:
            problems.append(f"{key(cell, corner)} must state '{wanted}'")
    out = set(frame["cell"])
    pattern = re.compile(rf"{NAME}:liberty:(\S+)/{re.escape(corner)}/present$")
    for row in rows:
        match = pattern.match(row)
        if match and match[1] not in out:
            problems.append(f"remove {row}: {match[1]} is in the library")
    if problems:
        raise CavminError(f"{pending} disagrees with {path}: " + "; ".join(problems))
