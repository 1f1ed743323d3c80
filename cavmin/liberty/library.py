import json
from pathlib import Path

import pandas as pd

from cavmin import CavminError, kit
from cavmin.checks import offgrid
from cavmin.liberty import writer

LEFT_OUT = ["cell", "corner", "reason", "arc", "error_pct", "error_ps"]


def left_out(found, checked):
    """Rows naming why a cell stays out of its corner's library: a midpoint or an off-grid point past the bound."""
    rows = []
    for miss in found["midpoint_misses"]:
        percent = 100 * (miss["table"] - miss["ngspice"]) / abs(miss["ngspice"])
        rows.append([found["cell"], found["corner"]["name"], "midpoint", miss["arc"], percent, 1e12 * (miss["table"] - miss["ngspice"])])
    mine = checked[checked["cell"] == found["cell"]]
    if mine.empty:
        raise CavminError(f"the off-grid check has no rows for {found['cell']} at {found['corner']['name']}")
    if not mine["pass"].dtype == bool:
        raise CavminError("the off-grid check's pass column is not true or false")
    for _, miss in mine[~mine["pass"]].iterrows():
        rows.append([found["cell"], found["corner"]["name"], f"off-grid {miss['point']}", f"{miss['arc']} {miss['edge']} {miss['kind']}",
                     miss["error_pct"], miss["error_ps"]])
    return rows


def build_library(cells, corner, build):
    """Writes build/lib/CORNER/LIBRARY.lib from the cells that meet every bound, and build/check/left_out_CORNER.csv."""
    build = Path(build)
    checked_path = build / "check" / f"offgrid_{corner}.csv"
    if not checked_path.is_file():
        raise CavminError(f"no off-grid check {checked_path}; run the offgrid stage first")
    checked = pd.read_csv(checked_path)
    if list(checked.columns) != offgrid.COLUMNS:
        raise CavminError(f"{checked_path}: columns {list(checked.columns)} are not those of the off-grid check")
    found, missing = [], []
    for cell in cells:
        path = build / "char" / corner / f"{kit.short_name(cell)}.json"
        if not path.is_file():
            raise CavminError(f"no characterisation {path}")
        found.append(json.loads(path.read_text()))
    for item in found:
        missing += left_out(item, checked)
    out = {row[0] for row in missing}
    kept = [item for item in found if item["cell"] not in out]
    corner_entry = found[0]["corner"]
    folder = build / "lib" / corner
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lib"):
        old.unlink()
    table = pd.DataFrame(missing, columns=LEFT_OUT)
    table.to_csv(build / "check" / f"left_out_{corner}.csv", index=False)
    if not kept:
        return None
    path = folder / f"{writer.library_name(corner_entry)}.lib"
    path.write_text(writer.write(kept, corner_entry, kit.read_header(), f"build/char/{corner}"))
    return path
