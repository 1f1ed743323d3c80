import argparse
import datetime
import sys
from pathlib import Path

import pandas as pd

from cavmin import CavminError, kit, source_commit
from cavmin.checks import listed, offgrid
from cavmin.liberty import characterise, library


def report(corner, build, out, command):
    """Short committed tables of one corner's run: grid, midpoint and off-grid worst errors, and left-out cells."""
    build, out = Path(build), Path(out)
    needed = [build / "check" / f"offgrid_{corner}.csv", build / "check" / f"left_out_{corner}.csv"]
    if missing := [str(path) for path in needed if not path.is_file()]:
        raise CavminError(f"no {', '.join(missing)}; run the offgrid and liberty stages first")
    checked, left = (pd.read_csv(path) for path in needed)
    commits = sorted({pd.read_json(path, typ="series")["commit"] for path in (build / "char" / corner).glob("*.json")})
    if not commits:
        raise CavminError(f"no characterisation under {build / 'char' / corner}")
    stamp = (f"# characterised at commit {', '.join(commits)}; made by '{command}' at commit {source_commit()} "
             f"on {datetime.date.today().isoformat()}\n")
    worst = offgrid.worst(checked)
    timing = worst[worst["kind"] != "capacitance"]
    timing = timing.assign(table=timing["table"] * 1e9, ngspice=timing["ngspice"] * 1e9).rename(
        columns={"table": "table_ns", "ngspice": "ngspice_ns"})[
        ["cell", "arc", "edge", "kind", "point", "table_ns", "ngspice_ns", "error_pct", "error_ps", "share_of_bound", "pass"]]
    pins = worst[worst["kind"] == "capacitance"].rename(columns={"arc": "pin"})
    pins = pins.assign(table=pins["table"] * 1e15, ngspice=pins["ngspice"] * 1e15).rename(
        columns={"table": "table_ff", "ngspice": "ngspice_ff"})[
        ["cell", "pin", "edge", "point", "table_ff", "ngspice_ff", "error_pct", "share_of_bound", "pass"]]
    grids = []
    for path in sorted((build / "char" / corner).glob("*.json")):
        found = pd.read_json(path, typ="series")
        grids.append([found["cell"], len(found["index_1"]), len(found["index_2"]), found["index_1"][0] * 1e9, found["index_1"][-1] * 1e9,
                      found["index_2"][0] * 1e12, found["index_2"][-1] * 1e12, found["points"],
                      max(row[2] for row in found["midpoint_worst"].values())])
    grid = pd.DataFrame(grids, columns=["cell", "slews", "loads", "slew_min_ns", "slew_max_ns", "load_min_pf", "load_max_pf",
                                        "points", "midpoint_worst_share"])
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, frame in (("offgrid", timing), ("capacitance", pins), ("grid", grid), ("left_out", left)):
        path = out / f"{name}_{corner}.csv"
        path.write_text(stamp + frame.to_csv(index=False, float_format="%.5g"))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cavmin", description="near-threshold characterisation of sky130_fd_sc_hd cells")
    parser.add_argument("--build", default="build", help="folder of built files (default: build)")
    stages = parser.add_subparsers(dest="stage", required=True)
    for name, text in (("char", "NLDM tables and pin capacitance from ngspice transients"),
                       ("offgrid", "direct ngspice runs off the grid of each table"),
                       ("liberty", "the corner's Liberty from the cells that meet every bound"),
                       ("listed", "every left-out cell stands in signoff/pending, and no other"),
                       ("report", "short tables of the corner's figures for doc/results")):
        stage = stages.add_parser(name, help=text)
        stage.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
        if name in ("char", "offgrid", "liberty"):
            stage.add_argument("cells", nargs="+")
        if name == "listed":
            stage.add_argument("--pending", default="signoff/pending")
        if name == "report":
            stage.add_argument("--out", default="doc/results")
    args = parser.parse_args(argv)
    try:
        if args.stage == "char":
            for cell in args.cells:
                print(characterise.characterise(cell, args.corner, args.build))
        elif args.stage == "offgrid":
            print(offgrid.run(args.cells, args.corner, args.build))
        elif args.stage == "liberty":
            print(library.build_library(args.cells, args.corner, args.build) or f"no cell of {args.corner} meets every bound")
        elif args.stage == "listed":
            listed.check(args.corner, args.build, args.pending)
            print(f"left-out cells of {args.corner} and {args.pending} agree")
        elif args.stage == "report":
            command = " ".join(["python -m cavmin", *(argv if argv is not None else sys.argv[1:])])
            for path in report(args.corner, args.build, args.out, command):
                print(path)
    except CavminError as error:
        print(f"cavmin {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
