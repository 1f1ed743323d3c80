import argparse
import datetime
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, benchmark, kit, mismatch, source_commit, study, tables, vmin
from cavmin.checks import listed, offgrid
from cavmin.checks import solver as solver_check
from cavmin.checks import tables as table_check
from cavmin.checks import transient as transient_check
from cavmin.checks import vmin as vmin_check
from cavmin.liberty import characterise, library
from cavmin.solver import dc as solver
from cavmin.spice import runner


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


def full_sample(frame, source, expected="full"):
    """Raises where a check's rows come from another sample set than expected, such as the reduced sample of CI; the
    committed tables take the sets of make all."""
    if "sample_set" not in frame or frame["sample_set"].isna().any():
        raise CavminError(f"{source}: no sample_set of every row")
    for found, group in frame[frame["sample_set"] != expected].groupby("sample_set", sort=True):
        raise CavminError(f"{source}: {', '.join(sorted(set(group['cell'])))} ran on the {found} sample; the report takes the "
                          f"{expected} sample of make all")


def stamp(command):
    return f"# made by '{command}' at commit {source_commit()} on {datetime.date.today().isoformat()}\n"


def check_one_table(device, process, temp, build):
    frame, lines = table_check.check(device, process, temp, build)
    return table_check.summary(device, frame, lines)


def check_tables(process, temps, build):
    """The 200-point check of both device tables at each temperature, each in a worker of its own; raises naming every
    device and temperature that misses."""
    jobs = [(device, process, float(temp), build) for temp in temps for device in kit.DEVICES]
    with ProcessPoolExecutor(max_workers=max(1, min(runner.workers(), len(jobs)))) as pool:
        found = list(pool.map(check_one_table, *zip(*jobs)))
    misses = []
    for (device, _, temp, _), (text, missed) in zip(jobs, found):
        print(f"{temp:g} C {text}")
        misses += [f"{device} at {temp:g} C: {miss}" for miss in missed]
    if misses:
        raise CavminError("device tables miss their bounds: " + "; ".join(misses))


def reduced_cells(cells, reduced):
    """The short names of the cells that take the reduced sample; each must be one of the cells run."""
    short = {kit.short_name(cell) for cell in cells}
    found = {kit.short_name(cell) for cell in reduced}
    if stray := sorted(found - short):
        raise CavminError(f"{', '.join(stray)} take the reduced sample but are not among the cells run")
    return found


def compared(check, name, cells, process, temp, build, reduced=(), sample_set="full", **options):
    """The frames of one agreement check over the cells, written to build/check/NAME_PROCESS_T.csv, and that path.
    The cells named in reduced take the reduced sample, the others sample_set; options go to the check's agreement."""
    reduced = reduced_cells(cells, reduced)
    avts = mismatch.avt(build)
    device_tables = solver.load_tables(process, temp, build)
    frames = []
    for cell in cells:
        chosen = "reduced" if kit.short_name(cell) in reduced else sample_set
        frame, seconds = check.agreement(cell, process, temp, build, avts, device_tables, chosen, **options)
        print(f"{kit.short_name(cell)}: solver {seconds['solver']:.1f} s, ngspice {seconds['ngspice']:.1f} s of CPU")
        frames.append(frame)
    frame = pd.concat(frames, ignore_index=True)
    path = Path(build) / "check" / f"{name}_{process}_{temp:g}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(path, index=False, float_format="%.9g")
    return frame, path


def check_solver(cells, process, temp, build, reduced=(), sample_set="full"):
    """Solver against ngspice for each cell; writes build/check/solver_PROCESS_T.csv and raises on a miss."""
    frame, path = compared(solver_check, "solver", cells, process, temp, build, reduced, sample_set)
    lines, misses = solver_check.summary(frame)
    print("\n".join(lines))
    if misses:
        raise CavminError(f"{len(misses)} solver figures miss their bounds against ngspice ({solver_check.BOUND * 1e3:g} mV, and "
                          f"{solver_check.TARGET * 1e3:g} mV on SNM below {solver_check.TARGET_BELOW:g} V): " + "; ".join(misses[:10]))
    return path


def check_transient(cells, process, temp, build, reduced=(), pending="signoff/pending", supplies=transient_check.SUPPLIES,
                    grid_supplies=transient_check.GRID_SUPPLIES):
    """Transient delay and slew of the solver against ngspice; writes build/check/transient_PROCESS_T.csv, raises on a miss."""
    frame, path = compared(transient_check, "transient", cells, process, temp, build, reduced, supplies=tuple(supplies),
                           grid_supplies=tuple(grid_supplies))
    lines, misses = transient_check.summary(frame, pending)
    print("\n".join(lines))
    if misses:
        raise CavminError(f"{len(misses)} transient figures miss {transient_check.BOUND:g} % against ngspice or stand apart from "
                          f"signoff/pending: " + "; ".join(misses[:10]))
    return path


def transient_report(process, temp, build, out, command):
    """The worst delay and slew error of each cell, arc, input edge and supply, and each cell's reach of the
    transistors' biases on both engines, for doc/results."""
    source = Path(build) / "check" / f"transient_{process}_{temp:g}.csv"
    if not source.is_file():
        raise CavminError(f"no {source}; run the transient stage first")
    frame = pd.read_csv(source)
    full_sample(frame, source)
    if "left_out" not in frame:
        raise CavminError(f"{source}: no left_out column")
    frame["left_out"] = frame["left_out"].astype(object).fillna("").astype(str)
    rows = []
    for (cell, arc, edge, vdd), group in frame.groupby(["cell", "arc", "edge", "vdd"], sort=False):
        if (group["left_out"] != "").any():
            rows.append([cell, arc, edge, vdd, len(group)] + [np.nan] * 8 + [False, group["left_out"].iloc[0]])
            continue
        delay, slew = transient_check.worst(group, "delay"), transient_check.worst(group, "slew")
        rows.append([cell, arc, edge, vdd, len(group), delay["delay_error_pct"], delay["slew"], delay["load"], delay["sample"],
                     slew["slew_error_pct"], slew["slew"], slew["load"], slew["sample"], bool(group["pass"].all()), ""])
    table = pd.DataFrame(rows, columns=["cell", "arc", "input_edge", "vdd_v", "edges", "worst_delay_error_pct", "delay_at_slew_s",
                                        "delay_at_load_f", "delay_at_sample", "worst_slew_error_pct", "slew_at_slew_s",
                                        "slew_at_load_f", "slew_at_sample", "pass", "left_out"])
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"transient_agreement_{process}_{temp:g}.csv"
    path.write_text(stamp(command) + table.to_csv(index=False, float_format="%.5g"))
    reached = out / f"transient_reach_{process}_{temp:g}.csv"
    reached.write_text(stamp(command) + transient_check.reach(frame).to_csv(index=False, float_format="%.5g"))
    return path, reached


def check_vmin(cells, process, temp, build, level, count, reduced=()):
    """Vmin of the solver against ngspice for each cell; writes build/vmin/ and raises on a miss. The cells of the
    reduced sample take vmin_check.REDUCED_COUNT pairs and its smaller reference set."""
    reduced = reduced_cells(cells, reduced)
    out = Path(build) / "vmin"
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for cell in cells:
        if kit.short_name(cell) in reduced:
            per_sample, row = vmin_check.agreement(cell, process, temp, build, level, vmin_check.REDUCED_COUNT,
                                                   vmin_check.REDUCED_WORST, vmin_check.REDUCED_REFERENCE)
        else:
            per_sample, row = vmin_check.agreement(cell, process, temp, build, level, count)
        per_sample.to_csv(out / f"samples_{kit.short_name(cell)}_{process}_{temp:g}_{level:g}.csv", index=False, float_format="%.9g")
        print(f"{row['cell']}: solver {row['solver_seconds']:.1f} s, ngspice {row['ngspice_seconds']:.1f} s of CPU")
        rows.append(row)
    path = out / f"summary_{process}_{temp:g}_{level:g}.csv"
    pd.DataFrame(rows, columns=vmin_check.SUMMARY_COLUMNS).to_csv(path, index=False, float_format="%.9g")
    lines, misses = vmin_check.summary(rows)
    print("\n".join(lines))
    if misses:
        raise CavminError(f"Vmin of the solver misses {vmin_check.BOUND * 1e3:g} mV against ngspice: " + "; ".join(misses))
    return path


def compare_schemes(cells, process, temp, build):
    """Per-sample Vmin of the Sobol and kit schemes for each cell; writes build/study/schemes_PROCESS_T.csv."""
    out = Path(build) / "study"
    out.mkdir(parents=True, exist_ok=True)
    frames = []
    for cell in cells:
        frame, found = study.schemes(cell, process, temp, build)
        pd.DataFrame(found).to_csv(out / f"schemes_{kit.short_name(cell)}_{process}_{temp:g}.csv", index_label="sample",
                                   float_format="%.9g")
        frames.append(frame)
    frame = pd.concat(frames, ignore_index=True)
    path = out / f"schemes_{process}_{temp:g}.csv"
    frame.to_csv(path, index=False, float_format="%.6g")
    print(frame.to_string(index=False, float_format=lambda value: f"{value:.4g}"))
    return path


def vmin_report(process, temp, level, build, out, command, schemes=True):
    """Short committed tables of the Vmin agreement, of the reference samples' per-sample Vmin and, with schemes, of
    the two schemes."""
    build, out = Path(build), Path(out)
    summary_path = build / "vmin" / f"summary_{process}_{temp:g}_{level:g}.csv"
    schemes_path = build / "study" / f"schemes_{process}_{temp:g}.csv"
    if missing := [str(path) for path in (summary_path, schemes_path)[:2 if schemes else 1] if not path.is_file()]:
        raise CavminError(f"no {', '.join(missing)}; run the vmin and schemes stages first")
    summary = pd.read_csv(summary_path)
    if reduced := sorted(summary.loc[(summary["samples"] != vmin_check.COUNT) | (summary["reference_samples"] != vmin.REFERENCE), "cell"]):
        raise CavminError(f"{summary_path}: {', '.join(reduced)} ran on fewer than {vmin_check.COUNT} pairs or another reference set; "
                          f"the report takes the full sample of make all")
    frames = []
    for cell in summary["cell"]:
        path = build / "vmin" / f"samples_{cell}_{process}_{temp:g}_{level:g}.csv"
        if not path.is_file():
            raise CavminError(f"no {path}; run the vmin stage first")
        frame = pd.read_csv(path)
        frames.append(frame[frame["reference"]].drop(columns="reference"))
    out.mkdir(parents=True, exist_ok=True)
    written = []
    tables_out = [(f"vmin_agreement_{process}_{temp:g}", summary), (f"vmin_reference_{process}_{temp:g}", pd.concat(frames))]
    if schemes:
        tables_out.append((f"sampling_schemes_{process}_{temp:g}", pd.read_csv(schemes_path)))
    for name, frame in tables_out:
        path = out / f"{name}.csv"
        path.write_text(stamp(command) + frame.to_csv(index=False, float_format="%.6g"))
        written.append(path)
    return written


def table_report(process, temps, build, out, command):
    """Short committed tables of the device tables' check at each temperature."""
    build, out = Path(build), Path(out)
    sources = [build / "check" / f"{kind}_{process}_{temp:g}_{device}.csv" for temp in temps for kind in ("tables", "gds")
               for device in kit.DEVICES]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise CavminError(f"no {', '.join(missing)}; run the tablecheck stage first")
    written = []
    for temp in temps:
        rows = []
        for device in kit.DEVICES:
            frame = pd.read_csv(build / "check" / f"tables_{process}_{temp:g}_{device}.csv")
            lines = pd.read_csv(build / "check" / f"gds_{process}_{temp:g}_{device}.csv")
            low = frame["vds"] < table_check.LOW_DRAIN
            rows.append([device, temp, len(frame), int(low.sum()), frame["current_share"].max(), frame.loc[low, "current_share"].max(),
                         frame["junction_share"].max(), frame["charge_share"].max(), len(lines), lines["least_gds"].min(),
                         int(frame["pass"].sum())])
        accuracy = pd.DataFrame(rows, columns=["device", "temp_c", "points", "points_below_50mv", "current_share",
                                               "current_share_below_50mv", "junction_share", "charge_share", "vds_lines",
                                               "least_gds_s", "points_passed"])
        out.mkdir(parents=True, exist_ok=True)
        path = out / f"table_accuracy_{process}_{temp:g}.csv"
        path.write_text(stamp(command) + accuracy.to_csv(index=False, float_format="%.5g"))
        written.append(path)
    return written


def dc_report(process, temp, build, out, command, sample_set="full"):
    """Short committed tables of the solver's agreement on a sample set at one temperature, and with the full set, of
    the Pelgrom fit, which is that of 25 C at every temperature."""
    build, out = Path(build), Path(out)
    sources = [build / "check" / f"solver_{process}_{temp:g}.csv"]
    if sample_set == "full":
        sources += [build / "pelgrom" / "fit.csv", build / "pelgrom" / "avt.csv"]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise CavminError(f"no {', '.join(missing)}; run the pelgrom and agreement stages first")
    agreement = pd.read_csv(build / "check" / f"solver_{process}_{temp:g}.csv")
    full_sample(agreement, build / "check" / f"solver_{process}_{temp:g}.csv", sample_set)
    agreement["abs_error_mv"] = agreement["error"].abs() * 1e3
    worst = agreement.loc[agreement.groupby(["cell", "arc", "figure", "vdd"])["abs_error_mv"].idxmax()]
    worst = worst.assign(vdd_v=worst["vdd"], solver_mv=worst["value_solver"] * 1e3, ngspice_mv=worst["value_ngspice"] * 1e3,
                         error_mv=worst["error"] * 1e3)[["cell", "arc", "figure", "vdd_v", "sample", "instance", "solver_mv",
                                                         "ngspice_mv", "error_mv", "pass"]]
    frames = [(f"solver_agreement_{process}_{temp:g}", worst)]
    if sample_set == "full":
        fit = pd.read_csv(build / "pelgrom" / "fit.csv").merge(pd.read_csv(build / "pelgrom" / "avt.csv"), on="device")
        fit["cell_size"] = [(width, length) == tables.size(device) for device, width, length in zip(fit["device"], fit["w_um"], fit["l_um"])]
        frames.append(("pelgrom", fit))
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, frame in frames:
        path = out / f"{name}.csv"
        path.write_text(stamp(command) + frame.to_csv(index=False, float_format="%.5g"))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cavmin", description="near-threshold characterisation of sky130_fd_sc_hd cells")
    parser.add_argument("--build", default="build", help="folder of built files (default: build)")
    stages = parser.add_subparsers(dest="stage", required=True)
    for name, text in (("char", "NLDM tables and pin capacitance from ngspice transients"),
                       ("offgrid", "direct ngspice runs off the grid of each table"),
                       ("liberty", "the corner's Liberty from the cells that meet every bound"),
                       ("index", "the index of the characterisation's first pass, for cells not characterised yet"),
                       ("listed", "every left-out cell stands in signoff/pending, and no other"),
                       ("report", "short tables of the corner's figures for doc/results")):
        stage = stages.add_parser(name, help=text)
        stage.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
        if name in ("char", "offgrid", "liberty", "index"):
            stage.add_argument("cells", nargs="+")
        if name == "listed":
            stage.add_argument("--pending", default="signoff/pending")
        if name == "report":
            stage.add_argument("--out", default="doc/results")
    for name, text in (("tables", "device tables of both transistors from ngspice dc sweeps"),
                       ("tablecheck", "the device tables against direct ngspice operating points"),
                       ("pelgrom", "A_VT of both devices from the kit's mismatch Monte Carlo"),
                       ("agreement", "VM and SNM of the solver against ngspice"),
                       ("dcreport", "short tables of the Pelgrom fit and the solver's agreement for doc/results"),
                       ("tablereport", "short tables of the device tables' check at each temperature for doc/results"),
                       ("vmin", "Vmin of the solver over a Sobol set against the ngspice bisection on its reference set"),
                       ("schemes", "per-sample Vmin of the Sobol scheme against the kit's own draws"),
                       ("vminreport", "short tables of the Vmin agreement and the two schemes for doc/results"),
                       ("benchmark", "solver and ngspice CPU per DC point and transient sample, and the study's projected cost"),
                       ("transient", "transient delay and slew of the solver against ngspice"),
                       ("transientreport", "short table of the transient agreement for doc/results")):
        stage = stages.add_parser(name, help=text)
        if name in ("tables", "tablecheck", "tablereport"):
            stage.add_argument("--process", default="tt")
            stage.add_argument("--temp", type=float, nargs="+", default=[25.0], help="one or more temperatures in C")
        elif name != "pelgrom":
            stage.add_argument("--process", default="tt")
            stage.add_argument("--temp", type=float, default=25.0)
        if name in ("agreement", "vmin", "schemes", "transient"):
            stage.add_argument("cells", nargs="+")
        if name in ("agreement", "vmin", "transient"):
            stage.add_argument("--reduced", nargs="+", default=[], metavar="CELL",
                               help="cells that take the reduced sample of CI instead of the full one")
        if name in ("agreement", "dcreport"):
            stage.add_argument("--sample-set", default="full", choices=("full", "temperature"),
                               help="the full grid of supplies, or the two supplies of the study's other temperatures")
        if name in ("vmin", "vminreport"):
            stage.add_argument("--level", type=float, default=vmin_check.LEVEL)
        if name == "vminreport":
            stage.add_argument("--without-schemes", action="store_true",
                               help="at a temperature at which the schemes stage has not run")
        if name == "vmin":
            stage.add_argument("--count", type=int, default=vmin_check.COUNT)
        if name == "transient":
            stage.add_argument("--supplies", type=float, nargs="+", default=list(transient_check.SUPPLIES), metavar="VDD",
                               help="supplies of the full sample")
            stage.add_argument("--grid-supplies", type=float, nargs="+", default=list(transient_check.GRID_SUPPLIES), metavar="VDD",
                               help="supplies that take the nine points of the index; the others take its middle point")
        if name in ("dcreport", "tablereport", "benchmark", "vminreport", "transientreport"):
            stage.add_argument("--out", default="doc/results")
        if name == "benchmark":
            stage.add_argument("--ngspice-evaluations", type=float, default=None,
                               help="ngspice evaluations a sample of the reference's per-sample search (default: that of the "
                                    "bracketed search of the Vmin stage)")
    args = parser.parse_args(argv)
    command = " ".join(["python -m cavmin", *(argv if argv is not None else sys.argv[1:])])
    try:
        if args.stage == "char":
            for cell in args.cells:
                print(characterise.characterise(cell, args.corner, args.build))
        elif args.stage == "index":
            for cell in args.cells:
                print(characterise.first_pass_index(cell, args.corner, args.build))
        elif args.stage == "offgrid":
            print(offgrid.run(args.cells, args.corner, args.build))
        elif args.stage == "liberty":
            print(library.build_library(args.cells, args.corner, args.build) or f"no cell of {args.corner} meets every bound")
        elif args.stage == "listed":
            listed.check(args.corner, args.build, args.pending)
            print(f"left-out cells of {args.corner} and {args.pending} agree")
        elif args.stage == "report":
            for path in report(args.corner, args.build, args.out, command):
                print(path)
        elif args.stage == "tables":
            for path in tables.build_tables(args.process, args.temp, args.build):
                print(path)
        elif args.stage == "tablecheck":
            check_tables(args.process, args.temp, args.build)
        elif args.stage == "pelgrom":
            for path in mismatch.fit_stage(args.build):
                print(path)
        elif args.stage == "agreement":
            print(check_solver(args.cells, args.process, args.temp, args.build, args.reduced, args.sample_set))
        elif args.stage == "benchmark":
            for path in benchmark.stage(args.build, args.out, stamp(command), args.process, args.temp, args.ngspice_evaluations):
                print(path)
        elif args.stage == "transient":
            print(check_transient(args.cells, args.process, args.temp, args.build, args.reduced, supplies=args.supplies,
                                  grid_supplies=args.grid_supplies))
        elif args.stage == "transientreport":
            for path in transient_report(args.process, args.temp, args.build, args.out, command):
                print(path)
        elif args.stage == "vmin":
            print(check_vmin(args.cells, args.process, args.temp, args.build, args.level, args.count, args.reduced))
        elif args.stage == "schemes":
            print(compare_schemes(args.cells, args.process, args.temp, args.build))
        elif args.stage == "vminreport":
            for path in vmin_report(args.process, args.temp, args.level, args.build, args.out, command, not args.without_schemes):
                print(path)
        elif args.stage == "dcreport":
            for path in dc_report(args.process, args.temp, args.build, args.out, command, args.sample_set):
                print(path)
        elif args.stage == "tablereport":
            for path in table_report(args.process, args.temp, args.build, args.out, command):
                print(path)
    except CavminError as error:
        print(f"cavmin {args.stage}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
