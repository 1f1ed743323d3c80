from pathlib import Path

import numpy as np
import pandas as pd

from cavmin import CavminError, kit, tables
from cavmin.spice import runner

POINTS = 200
LOW_DRAIN = 0.05
STRONG_GATE = 0.8
SEED = 7
# biases with the body forward of the source, which only a transient's overshoot reaches
FORWARD_POINTS = 40
FORWARD_SEED = 8
# bounds of the table against direct operating points
RELATIVE = 0.01
FLOOR = 1e-15
ABSOLUTE = 0.01e-15
# ngspice's junction current under forward body bias follows the channel current, which a table in V_BD alone cannot,
# so there it is held to this share of the channel current where that allows more
CHANNEL_SHARE = 1e-6


def points(table, count=POINTS, seed=SEED):
    """Off-grid biases (V_GS, V_DS, V_BS) over the table, a quarter of them below V_DS = 50 mV.

    A fifth of those lie in the first V_DS interval with the channel on, where the V_DS = 0 line decides the current."""
    rng = np.random.default_rng(seed)
    low = count // 4
    first = low // 5
    gate = np.concatenate([rng.uniform(STRONG_GATE, table.vgs[-1], first), rng.uniform(table.vgs[0], table.vgs[-1], count - first)])
    drain = np.concatenate([rng.uniform(0, table.vds[1], first), rng.uniform(0, LOW_DRAIN, low - first),
                            rng.uniform(LOW_DRAIN, table.vds[-1], count - low)])
    body = rng.uniform(table.vbs[0], min(table.vbs[-1], 0.0), count)
    return np.round(gate, 7), np.round(drain, 7), np.round(body, 7)


def forward_points(table, count=FORWARD_POINTS, seed=FORWARD_SEED):
    """Off-grid biases with V_BS between 0 and the last plane."""
    rng = np.random.default_rng(seed)
    gate = rng.uniform(table.vgs[0], table.vgs[-1], count)
    drain = rng.uniform(0, table.vds[-1], count)
    body = rng.uniform(0, table.vbs[-1], count)
    return np.round(gate, 7), np.round(drain, 7), np.round(body, 7)


def deck(device, process, temp, models, biases):
    sign = kit.polarity(device)
    width, length = tables.size(device)
    name = tables.instance(device)
    lines = []
    for gate, drain, body in zip(*biases):
        lines += [f"alter vg dc = {sign * gate:.7f}", f"alter vd dc = {sign * drain:.7f}", f"alter vb dc = {sign * body:.7f}", "op",
                  "print " + " ".join(f"{name}[{quantity}]" for quantity in ("id", "ibd") + tables.CHARGES)]
    return runner.fill(runner.template("operating.sp"), device=device, width=width, length=length, temp=f"{temp:g}",
                       process=process, models=models, gmin=kit.GMIN, points="\n".join(lines))


def simulate(device, process, temp, build, biases):
    """Channel current, drain junction current and the four charges at each bias, from ngspice operating points."""
    models, _ = kit.model_deck(process, Path(build) / "models")
    folder = Path(build) / "runs" / "tablecheck" / f"{process}_{device}_{temp:g}"
    log = runner.run_one(runner.Run(folder, deck(device, process, temp, models.resolve(), biases)))
    name = tables.instance(device)
    found = {}
    for quantity in ("id", "ibd") + tables.CHARGES:
        values = runner.printed(log, f"{name}[{quantity}]")
        if len(values) != len(biases[0]):
            raise runner.RunFailed(f"{folder}: {len(values)} values of {quantity} for {len(biases[0])} operating points")
        found[quantity] = np.array(values)
    return found


def current_error(table_value, direct, least=0.0):
    """Error of a current against its bound: relative where |I| ≥ 1 fA, absolute below, and never below least;
    share ≤ 1 passes."""
    table_value, direct, least = np.asarray(table_value, float), np.asarray(direct, float), np.asarray(least, float)
    if not (np.all(np.isfinite(table_value)) and np.all(np.isfinite(direct)) and np.all(np.isfinite(least))):
        raise CavminError("a current to compare is not finite")
    large = np.abs(direct) >= FLOOR
    allowed = np.maximum(np.where(large, RELATIVE * np.abs(direct), ABSOLUTE), least)
    return np.abs(table_value - direct) / allowed


def charge_error(table_values, direct):
    """Errors of the four charges as shares of 1 % of the largest charge at each point; shape (4, points)."""
    table_values, direct = np.asarray(table_values, float), np.asarray(direct, float)
    if table_values.shape != direct.shape or direct.ndim != 2 or len(direct) != 4:
        raise CavminError("charges to compare need four rows of equal length")
    if not (np.all(np.isfinite(table_values)) and np.all(np.isfinite(direct))):
        raise CavminError("a charge to compare is not finite")
    scale = np.abs(direct).max(axis=0)
    if np.any(scale <= 0):
        raise CavminError("a point has no charge to compare against")
    return np.abs(table_values - direct) / (RELATIVE * scale)


def compare(table, direct, biases):
    """One row a point: table and ngspice values and the share of each bound."""
    gate, drain, body = biases
    current = table.current(gate, drain, body, derivatives=False)
    junction = table.junction(body - drain)[0]
    charges = table.charges(gate, drain, body)
    frame = pd.DataFrame({"vgs": gate, "vds": drain, "vbs": body, "current": current, "current_ngspice": direct["id"],
                          "junction": junction, "junction_ngspice": direct["ibd"]})
    frame["current_share"] = current_error(current, direct["id"])
    frame["junction_share"] = current_error(junction, direct["ibd"], np.where(body > 0, CHANNEL_SHARE * np.abs(direct["id"]), 0.0))
    shares = charge_error(charges, np.stack([direct[quantity] for quantity in tables.CHARGES]))
    for row, quantity in enumerate(tables.CHARGES):
        frame[quantity] = charges[row]
        frame[f"{quantity}_ngspice"] = direct[quantity]
    frame["charge_share"] = shares.max(axis=0)
    frame["pass"] = (frame[["current_share", "junction_share", "charge_share"]] <= 1).all(axis=1)
    return frame


def conductance_lines(table, per_interval=3):
    """The least dI/dV_DS along every V_DS line of the grid, sampled inside each interval; one row a line."""
    inside = np.arange(1, per_interval + 1) / (per_interval + 1)
    drains = np.concatenate([table.vds[:-1, None] + inside[None, :] * np.diff(table.vds)[:, None], table.vds[:, None]], axis=None)
    drains = np.sort(drains)
    rows = []
    for body in table.vbs:
        gate = np.repeat(table.vgs, len(drains))
        drain = np.tile(drains, len(table.vgs))
        slope = table.current(gate, drain, np.full(gate.shape, body))[2].reshape(len(table.vgs), len(drains))
        least = slope.argmin(axis=1)
        rows += [(body, table.vgs[line], drains[least[line]], slope[line, least[line]]) for line in range(len(table.vgs))]
    return pd.DataFrame(rows, columns=["vbs", "vgs", "vds_at_least", "least_gds"])


def check(device, process, temp, build, count=POINTS):
    """Writes build/check/tables_PROCESS_T_DEVICE.csv and returns (points frame, conductance frame)."""
    table = tables.load(device, process, temp, build)
    biases = tuple(np.concatenate(pair) for pair in zip(points(table, count), forward_points(table)))
    frame = compare(table, simulate(device, process, temp, build, biases), biases)
    lines = conductance_lines(table)
    folder = Path(build) / "check"
    folder.mkdir(parents=True, exist_ok=True)
    frame.to_csv(folder / f"tables_{process}_{temp:g}_{device}.csv", index=False, float_format="%.9g")
    lines.to_csv(folder / f"gds_{process}_{temp:g}_{device}.csv", index=False, float_format="%.6g")
    return frame, lines


def summary(device, frame, lines):
    """One line of worst figures; the error says which bound a device misses."""
    worst = frame.loc[frame[["current_share", "junction_share", "charge_share"]].max(axis=1).idxmax()]
    text = (f"{device}: {len(frame)} points ({(frame['vds'] < LOW_DRAIN).sum()} below V_DS 50 mV), worst shares of the bound: "
            f"current {frame['current_share'].max():.3f}, junction {frame['junction_share'].max():.3f}, "
            f"charge {frame['charge_share'].max():.3f} (worst point V_GS {worst['vgs']:.4f}, V_DS {worst['vds']:.4f}, "
            f"V_BS {worst['vbs']:.4f}); least gds on the grid lines {lines['least_gds'].min():.3g} S")
    misses = []
    if not frame["pass"].all():
        misses.append(f"{(~frame['pass']).sum()} points miss a bound")
    if (lines["least_gds"] < 0).any():
        misses.append(f"{(lines['least_gds'] < 0).sum()} V_DS lines have a negative output conductance")
    return text, misses
