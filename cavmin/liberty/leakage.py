import argparse
import datetime
import itertools
import math
import shlex
import sys
from pathlib import Path

import pandas as pd

from cavmin import CavminError, kit
from cavmin.spice import runner

GMINS = tuple(10.0 ** -exponent for exponent in range(12, 21))
COLUMNS = ("state", "gmin", "leakage_w", "total_w")
# supply currents come out of the solution in rounding steps of about 1e-18 A, so a leakage under about a hundred
# steps (watts) is refused as unresolved
FLOOR = 1e-16


def input_states(inputs):
    """(Liberty when, levels) of every combination of the inputs at 0 and vdd."""
    if not inputs:
        raise CavminError("a cell without inputs has no input states")
    states = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        when = "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
        states.append((when, levels))
    return states


def checked_gmins(gmins):
    gmins = [float(value) for value in gmins]
    if not gmins:
        raise CavminError("no gmin to run")
    if bad := [value for value in gmins if not math.isfinite(value) or value <= 0]:
        raise CavminError(f"gmin must be positive and finite, not {bad[0]:g}")
    if len(set(gmins)) != len(gmins):
        raise CavminError("a gmin is listed twice")
    return gmins


def deck(subcircuit, corner, models, netlist, states, gmins):
    """One operating point for each input state and gmin, each printing the power from VPWR and from all sources."""
    vdd = corner.vdd
    sources = {port: f"v{port.lower()}" for port in kit.SUPPLIES} | {pin: f"vin_{pin.lower()}" for pin in subcircuit.inputs}
    drawn = " + ".join(f"v({port.lower()})*i({source})" for port, source in sources.items())
    lines = []
    for at, (_, levels) in enumerate(states):
        lines += [f"alter vin_{pin.lower()} dc={vdd * level:g}" for pin, level in zip(subcircuit.inputs, levels)]
        for step, gmin in enumerate(gmins):
            # each plot is destroyed once printed, so a let after an op that wrote none fails instead of reading the last one
            lines += [f"option gmin={gmin:g}", "op",
                      f"let vpwr_{at}_{step} = -v(vpwr)*i(vvpwr)", f"let total_{at}_{step} = -({drawn})",
                      f"print vpwr_{at}_{step}", f"print total_{at}_{step}", "destroy all"]
    supplies = "\n".join(f"v{port.lower()} {port} 0 {corner.supply(port):g}" for port in kit.SUPPLIES)
    inputs = "\n".join(f"vin_{pin.lower()} {pin} 0 0" for pin in subcircuit.inputs)
    return runner.fill(runner.template("leakage.sp"), cell=subcircuit.name, corner=corner.name,
                       count=len(states) * len(gmins), models=Path(models).resolve(), netlist=Path(netlist).resolve(),
                       gmin=f"{gmins[0]:g}", temp=f"{corner.temp:g}", supplies=supplies, inputs=inputs,
                       ports=" ".join(subcircuit.ports), points="\n".join(lines))


def read_log(log, states, gmins, where="the log"):
    """The table of one deck's log; a value missing, repeated or not finite raises."""
    if match := runner.ERROR.search(log):
        raise CavminError(f"{where}: ngspice reported {match[0]!r}")
    rows = []
    for at, (when, _) in enumerate(states):
        for step, gmin in enumerate(gmins):
            values = []
            for name in (f"vpwr_{at}_{step}", f"total_{at}_{step}"):
                found = runner.printed(log, name)
                if len(found) != 1 or not math.isfinite(found[0]):
                    raise CavminError(f"{where}: expected one finite {name} ({when}, gmin {gmin:g}), found {found}")
                values.append(found[0])
            rows.append((when, gmin, *values))
    return pd.DataFrame(rows, columns=COLUMNS)


def measure(cell, corner, gmins, build="build"):
    """Leakage power of one cell from VPWR and from all sources, in watts, for every input state and gmin."""
    corner = kit.corner(corner) if isinstance(corner, str) else corner
    gmins = checked_gmins(gmins)
    subcircuit = kit.read_cell(cell)
    build = Path(build)
    models, _ = kit.model_deck(corner.process, build / "models")
    netlist = kit.write_netlist(subcircuit, build / "netlists")
    states = input_states(subcircuit.inputs)
    folder = build / "runs" / "leakage" / corner.name / kit.short_name(cell)
    log = runner.run_one(runner.Run(folder, deck(subcircuit, corner, models, netlist, states, gmins)))
    return read_log(log, states, gmins, str(folder / "run.log"))


def converged_gmin(rows, share, floor=FLOOR):
    """Per state, the largest gmin whose leakage moves by less than share when gmin is cut tenfold.

    Both leakages of a pair must lie above floor (watts)."""
    if not isinstance(share, (int, float)) or not math.isfinite(share) or share <= 0:
        raise CavminError(f"share {share!r} must be a positive fraction")
    if missing := [column for column in ("state", "gmin", "leakage_w") if column not in rows.columns]:
        raise CavminError(f"leakage rows lack {', '.join(missing)}")
    if rows.empty:
        raise CavminError("no leakage rows")
    gmin, leakage = pd.to_numeric(rows["gmin"], errors="coerce"), pd.to_numeric(rows["leakage_w"], errors="coerce")
    if not (gmin.notna() & gmin.map(math.isfinite) & (gmin > 0)).all():
        raise CavminError("a gmin is missing, not a number or not positive")
    if not (leakage.notna() & leakage.map(math.isfinite)).all():
        raise CavminError("a leakage is missing or not a number")
    if rows["state"].isna().any():
        raise CavminError("a row has no state")
    if rows.assign(gmin=gmin).duplicated(["state", "gmin"]).any():
        raise CavminError("a state and gmin appear twice")

    picked = []
    for state in rows["state"].drop_duplicates():
        mine = dict(zip(gmin[rows["state"] == state], leakage[rows["state"] == state]))
        found = None
        for value in sorted(mine, reverse=True):
            cut = next((other for other in mine if math.isclose(other, value / 10, rel_tol=1e-9)), None)
            if cut is None or min(mine[value], mine[cut]) <= floor:
                continue
            if abs(mine[value] - mine[cut]) < share * mine[cut]:
                found = value
                break
        if found is None:
            raise CavminError(f"state {state}: no gmin in {sorted(mine, reverse=True)} keeps the leakage within "
                              f"{share:.3g} of a tenfold smaller gmin with both above {floor:g} W")
        picked.append((state, found, mine[found]))
    return pd.DataFrame(picked, columns=["state", "gmin", "leakage_w"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m cavmin.liberty.leakage",
                                     description="dc leakage of cells against ngspice's gmin")
    parser.add_argument("--corner", action="append", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--gmin", type=float, nargs="+", default=list(GMINS))
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", required=True)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        tables = []
        for corner in args.corner:
            for cell in args.cells:
                table = measure(cell, corner, args.gmin, args.build)
                tables.append(table.assign(cell=kit.short_name(cell), corner=corner))
        rows = pd.concat(tables, ignore_index=True)
        rows = rows.assign(leakage_pw=rows["leakage_w"] * 1e12, total_pw=rows["total_w"] * 1e12)
        rows = rows[["cell", "corner", "state", "gmin", "leakage_pw", "total_pw"]]
        command = shlex.join(["python", "-m", "cavmin.liberty.leakage", *argv])
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f"# made by '{command}' on {datetime.date.today().isoformat()}\n"
                       + rows.to_csv(index=False, float_format="%.6g"))
    except CavminError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
