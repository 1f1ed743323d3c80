import functools
import json
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import CubicSpline, RectBivariateSpline

from cavmin import CavminError, kit
from cavmin.spice import runner

BOLTZMANN = 8.617333262e-5
FEMTOAMP = 1e-15
CHARGES = ("qg", "qd", "qs", "qb")
# the channel charges sum to zero, so the body's is taken as minus the other three and only these are looked up
LOOKED_UP = 3
# share of the largest charge by which a table's four charges may miss a sum of zero
CONSERVED = 1e-9
SAVED = ("id", "ibd") + CHARGES
EXTRINSIC = ("overlap_v", "overlap_q", "junction_v", "junction_q")
# V_DS of the sweep that fills the V_DS = 0 line; BSIM4's own gds there is 22 % above I/V_DS in strong inversion
NEAR_ZERO = 1e-5
# lookups this close outside an axis are rounding and are clamped onto it
EDGE = 1e-9


def axis(*segments):
    """Grid points of (first, last, step) segments, each segment's first point dropped where it repeats the last one."""
    points = []
    for first, last, step in segments:
        count = int(round((last - first) / step)) + 1
        values = np.round(first + step * np.arange(count), 6)
        points.extend(value for value in values if not points or value > points[-1] + 1e-9)
    return np.array(points)


VGS = axis((-1.00, 2.10, 0.01))
VDS = axis((0.0, 0.20, 0.002), (0.20, 2.20, 0.01))
# 50 mV over the whole V_BS range, because 100 mV planes beyond −0.30 V put the PMOS current 1.25 % off between them;
# the planes run on into forward bias, 25 mV apart as the current bends more there, because a transient pushes a node
# past its rail (inv_2 at 0.70 V by 0.25 V)
VBS = axis((-1.90, 0.0, 0.05), (0.0, 0.40, 0.025))
# body to drain voltage of the junction table, reverse bias negative, over every V_BS − V_DS of the grid
JUNCTION = axis((-4.10, 0.40, 0.002))
SEGMENTS = ((0.0, 0.20, 0.002), (0.21, 2.20, 0.01))
# BSIM4 leaves its overlap and junction charges out of a dc sweep's terminal charges, so they are found apart from
# slow transient ramps of one terminal with the rest grounded: the gate, the drain, and the body into forward bias
RAMPS = {"gate": 2.10, "drain": 2.20, "body": 0.40}
RAMP_TIME = 1e-8
RAMP_STEP = 0.001
# radius of the slopes, in units of the interval's rise, to which a falling interval of the current is brought
MONOTONE = 2.97
# gate to body overlap beyond this share of the gate to drain overlap is refused, as the charges leave it out
GATE_BODY = 1e-3


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15)


def size(device):
    """W and L in µm of the cells' transistors of one kind."""
    return {"sky130_fd_pr__nfet_01v8": (0.65, 0.15), "sky130_fd_pr__pfet_01v8_hvt": (1.0, 0.15)}[device]


def instance(device):
    return f"@m.xm.m{device}"


# tabulation

def paths(device, process, temp, build):
    folder = Path(build) / "tables" / process
    stem = f"{device}_{temp:g}"
    return folder / f"{stem}.npz", folder / f"{stem}.json"


def deck(device, process, temp, models):
    sign = kit.polarity(device)
    width, length = size(device)
    name = instance(device)
    # BSIM4 reports a PMOS's currents and charges with the signs of an NMOS, so only the biases are mirrored
    lines = ["save " + " ".join(f"{name}[{quantity}]" for quantity in SAVED)]
    for at, vbs in enumerate(VBS):
        lines.append(f"alter vb dc = {sign * vbs:.6g}")
        for part, (first, last, step) in enumerate(SEGMENTS):
            lines.append(f"dc vg {sign * VGS[0]:.6g} {sign * VGS[-1]:.6g} {sign * 0.01:.6g} "
                         f"vd {sign * first:.6g} {sign * last:.6g} {sign * step:.6g}")
            lines.append(f"write sweep_{at}_{part}.raw")
        lines += [f"alter vd dc = {sign * NEAR_ZERO:.6g}", f"dc vg {sign * VGS[0]:.6g} {sign * VGS[-1]:.6g} {sign * 0.01:.6g}",
                  f"write near_{at}.raw", "alter vd dc = 0"]
    lines += ["alter vb dc = 0", "alter vg dc = 0",
              f"dc vd {-sign * JUNCTION[-1]:.6g} {-sign * JUNCTION[0]:.6g} {sign * 0.002:.6g}", "write junction.raw"]
    return runner.fill(runner.template("table.sp"), device=device, width=width, length=length, temp=f"{temp:g}",
                       process=process, models=models, gmin=kit.GMIN, sweeps="\n".join(lines))


def named(path, names):
    found = runner.raw(path)
    if missing := [name for name in names if name.lower() not in found and f"i({name.lower()})" not in found]:
        raise runner.RunFailed(f"{path}: no vector {missing[0]}")
    return {name: found.get(name.lower(), found.get(f"i({name.lower()})")) for name in names}


def version(log):
    match = re.search(r"ngspice-(\d+\S*)", log)
    if not match:
        raise runner.RunFailed("the ngspice log names no version")
    return match[1]


def tabulate(device, process, temp, build):
    """Runs one ngspice load for the device and writes the .npz table and its side file."""
    build = Path(build)
    models, model_hash = kit.model_deck(process, build / "models")
    folder = build / "runs" / "tables" / f"{process}_{device}_{temp:g}"
    log = runner.run_one(runner.Run(folder, deck(device, process, temp, models.resolve()), ("junction.raw",), compatible=False))
    sign = kit.polarity(device)
    name = instance(device)
    wanted = ["v(v-sweep)"] + [f"{name}[{quantity}]" for quantity in SAVED]
    shape = (len(VBS), len(VGS), len(VDS))
    arrays = {quantity: np.empty(shape) for quantity in SAVED}
    near = np.empty(shape[:2])
    for at in range(len(VBS)):
        columns = named(folder / f"near_{at}.raw", wanted)
        if len(columns[wanted[0]]) != len(VGS) or np.abs(columns[wanted[0]] - sign * VGS).max() > 1e-9:
            raise runner.RunFailed(f"{folder}: the sweep at V_DS {NEAR_ZERO:g} V of plane {at} does not step the gate over the grid")
        near[at] = columns[f"{name}[id]"] / -np.expm1(-NEAR_ZERO / thermal_voltage(temp))
        start = 0
        for part, (first, last, step) in enumerate(SEGMENTS):
            drains = axis((first, last, step))
            columns = named(folder / f"sweep_{at}_{part}.raw", wanted)
            if len(columns[wanted[0]]) != len(VGS) * len(drains):
                raise runner.RunFailed(f"{folder}: sweep {at} {part} has {len(columns[wanted[0]])} points, not {len(VGS) * len(drains)}")
            if np.abs(columns[wanted[0]] - sign * np.tile(VGS, len(drains))).max() > 1e-9:
                raise runner.RunFailed(f"{folder}: sweep {at} {part} does not step the gate over the table's grid")
            for quantity in SAVED:
                block = columns[f"{name}[{quantity}]"].reshape(len(drains), len(VGS)).T
                arrays[quantity][at, :, start:start + len(drains)] = block
            start += len(drains)
    junction = named(folder / "junction.raw", wanted)
    if np.abs(junction[wanted[0]] - (-sign * JUNCTION[::-1])).max() > 1e-9:
        raise runner.RunFailed(f"{folder}: the junction sweep does not step over the table's grid")
    table = {
        "current": arrays["id"], "zero_line": near,
        "charges": np.stack([arrays[quantity] for quantity in CHARGES]),
        "junction": junction[f"{name}[ibd]"][::-1],
    }
    for key, values in table.items():
        if not np.all(np.isfinite(values)):
            raise runner.RunFailed(f"{folder}: {key} holds a value that is not finite")
    # the sweeps hold 300 MB a device and are read once
    for path in folder.glob("*.raw"):
        path.unlink()
    npz, side = paths(device, process, temp, build)
    npz.parent.mkdir(parents=True, exist_ok=True)
    np.savez(npz, vgs=VGS, vds=VDS, vbs=VBS, vj=JUNCTION, **table)
    width, length = size(device)
    side.write_text(json.dumps({
        "device": device, "process": process, "temp": temp, "width": width, "length": length, "polarity": sign,
        "model_hash": model_hash, "ngspice": version(log), "gmin": kit.GMIN, "grid": grid(),
    }, indent=1) + "\n")
    # the ramps are read against the channel charges, and a table left without their charges is removed
    try:
        table |= extrinsic(device, process, temp, build, DeviceTable(npz))
    except BaseException:
        npz.unlink()
        side.unlink()
        raise
    np.savez(npz, vgs=VGS, vds=VDS, vbs=VBS, vj=JUNCTION, **table)
    return npz


def grid():
    return {"vgs": [VGS[0], VGS[-1], len(VGS)], "vds": [VDS[0], VDS[-1], len(VDS)], "vbs": [VBS[0], VBS[-1], len(VBS)],
            "vj": [JUNCTION[0], JUNCTION[-1], len(JUNCTION)], "zero_line_vds": NEAR_ZERO,
            "extrinsic": {"ramps": RAMPS, "time": RAMP_TIME, "step": RAMP_STEP}}


# extrinsic charges

def extrinsic_deck(device, process, temp, models, driven):
    sign = kit.polarity(device)
    width, length = size(device)
    ramps = {name: f"pwl(0 0 {RAMP_TIME:g} {sign * RAMPS[name]:.6g})" if name == driven else "0" for name in RAMPS}
    step = RAMP_TIME * RAMP_STEP / RAMPS[driven]
    return runner.fill(runner.template("extrinsic.sp"), device=device, width=width, length=length, temp=f"{temp:g}",
                       process=process, models=models, gmin=kit.GMIN, driven=driven, step=f"{step:.6g}", span=f"{RAMP_TIME:g}",
                       **ramps)


def ramped(folder, driven):
    """Terminal voltage of the ramp and the charge that has flowed into the gate, drain and body since t = 0."""
    time, *currents = runner.waveform(folder / "ramp.txt", 3)
    if abs(time[-1] - RAMP_TIME) > 1e-6 * RAMP_TIME or np.any(np.diff(time) <= 0):
        raise runner.RunFailed(f"{folder}: the ramp does not run from 0 to {RAMP_TIME:g} s")
    # a source's current flows out of the device, so the charge into each terminal is minus its integral
    flowed = [-cumulative_trapezoid(current, time, initial=0.0) for current in currents]
    return RAMPS[driven] * time / RAMP_TIME, dict(zip(("gate", "drain", "body"), flowed))


def extrinsic(device, process, temp, build, table):
    """Charge against V_GD of the gate overlap and against V_DB of the drain junction, from 0 V, on 1 mV axes.

    Each is the charge that flowed into a terminal in a ramp, less the table's own channel charge of that terminal
    and the junction current of the table over the ramp."""
    build = Path(build)
    sign = kit.polarity(device)
    models, _ = kit.model_deck(process, build / "models")
    folder = build / "runs" / "extrinsic" / f"{process}_{device}_{temp:g}"
    found = {}
    for driven in RAMPS:
        run = runner.Run(folder / driven, extrinsic_deck(device, process, temp, models.resolve(), driven), ("ramp.txt",))
        runner.run_one(run)
        found[driven] = ramped(run.folder, driven)

    def sampled(driven, span):
        volts, flowed = found[driven]
        # measured charges of a PMOS are mirrored into the table's own signs
        return {terminal: sign * np.interp(span, volts, charge) for terminal, charge in flowed.items()}

    def leaked(voltage, driven):
        """Charge that the table's junction current carries from body to terminal over the ramp."""
        return cumulative_trapezoid(table.junction(voltage)[0], np.abs(voltage) / RAMPS[driven] * RAMP_TIME, initial=0.0)

    gate_axis, drain_axis, body_axis = (axis((0.0, RAMPS[name], RAMP_STEP)) for name in ("gate", "drain", "body"))

    # gate ramp: the drain takes minus the overlap charge, and the body none
    flowed = sampled("gate", gate_axis)
    zero = np.zeros(len(gate_axis))
    channel = table.charges(gate_axis, zero, zero)
    overlap_up = -(flowed["drain"] - (channel[1] - channel[1][0]))
    gate_body = flowed["body"] - (channel[3] - channel[3][0])
    # drain ramp: the gate takes the overlap charge at V_GD = -V_D and the drain junction gives the body its charge
    flowed = sampled("drain", drain_axis)
    zero = np.zeros(len(drain_axis))
    channel = table.charges(zero, drain_axis, zero)
    overlap_down = flowed["gate"] - (channel[0] - channel[0][0])
    junction_reverse = -(flowed["body"] - (channel[3] - channel[3][0]) - leaked(-drain_axis, "drain"))
    # body ramp: both junctions forward, the drain's own charge read at the drain
    flowed = sampled("body", body_axis)
    zero = np.zeros(len(body_axis))
    channel = table.charges(zero, zero, body_axis)
    junction_forward = flowed["drain"] - (channel[1] - channel[1][0]) + leaked(body_axis, "body")

    if np.abs(gate_body).max() > GATE_BODY * np.abs(overlap_up).max():
        raise runner.RunFailed(f"{device}: a gate to body overlap charge of {np.abs(gate_body).max():.3g} C, which the charges "
                               f"leave out")
    overlap = (np.concatenate([-drain_axis[:0:-1], gate_axis]), np.concatenate([overlap_down[:0:-1], overlap_up]))
    junction = (np.concatenate([-body_axis[:0:-1], drain_axis]), np.concatenate([junction_forward[:0:-1], junction_reverse]))
    for name, (volts, charge) in (("overlap", overlap), ("junction", junction)):
        if not (np.all(np.isfinite(charge)) and np.all(np.diff(charge) / np.diff(volts) > 0)):
            raise runner.RunFailed(f"{device}: the {name} charge does not rise with its voltage")
    return {"overlap_v": overlap[0], "overlap_q": overlap[1], "junction_v": junction[0], "junction_q": junction[1]}


@functools.cache
def installed_version():
    done = subprocess.run([runner.ngspice(), "-v"], capture_output=True, text=True)
    return version(done.stdout + done.stderr)


def stale(info, process, build):
    """Why a side file no longer matches the current model deck, gmin, grid and ngspice, or None."""
    wanted = {"model_hash": current_hash(process, build), "gmin": kit.GMIN, "grid": json.loads(json.dumps(grid())),
              "ngspice": installed_version()}
    found = {key: info.get(key) for key in wanted}
    changed = [key for key in wanted if found[key] != wanted[key]]
    return f"its {', '.join(changed)} differ from the current ones" if changed else None


def current_hash(process, build):
    return kit.model_deck(process, Path(build) / "models")[1]


def ensure(device, process, temp, build):
    """The table's path, tabulated again where it is missing or was made with another model deck."""
    npz, side = paths(device, process, temp, build)
    if npz.is_file() and side.is_file():
        try:
            if stale(json.loads(side.read_text()), process, build) is None:
                return npz
        except json.JSONDecodeError:
            pass
    return tabulate(device, process, temp, build)


def build_tables(process, temps, build, devices=kit.DEVICES):
    """Tables of every device and temperature, one ngspice load each, in parallel."""
    jobs = [(device, process, temp, build) for temp in temps for device in devices]
    with ProcessPoolExecutor(max_workers=max(1, min(runner.workers(), len(jobs)))) as pool:
        return list(pool.map(ensure, *zip(*jobs)))


# lookup

class Patches:
    """Bicubic patches of the cubic spline through each plane of a table, evaluated for many points at once.

    Within a grid cell the interpolating spline is one bicubic polynomial, which its value, slopes and cross slope
    at the cell's corners fix exactly, so these are taken from the spline once and the patches are summed directly."""

    def __init__(self, x, y, planes, rising=False):
        self.x, self.y = x, y
        self.width, self.height = np.diff(x), np.diff(y)
        corners = []
        for plane in planes:
            spline = RectBivariateSpline(x, y, plane, kx=3, ky=3, s=0)
            corners.append(np.stack([plane, spline(x, y, dx=1), spline(x, y, dy=1), spline(x, y, dx=1, dy=1)], axis=-1))
        self.corners = np.stack(corners)
        self.limited = limit_slopes(self.corners, self.height) if rising else 0

    def __call__(self, x, y, plane, derivatives=True):
        """Value and, with derivatives, d/dx and d/dy at points (x, y) of the given planes."""
        column = np.clip(np.searchsorted(self.x, x, side="right") - 1, 0, len(self.x) - 2)
        row = np.clip(np.searchsorted(self.y, y, side="right") - 1, 0, len(self.y) - 2)
        width, height = self.width[column], self.height[row]
        s, t = (x - self.x[column]) / width, (y - self.y[row]) / height
        along_x, along_y = hermite(s), hermite(t)
        value = np.zeros(x.shape)
        by_x, by_y = (np.zeros(x.shape), np.zeros(x.shape)) if derivatives else (None, None)
        for a in (0, 1):
            for b in (0, 1):
                corner = self.corners[plane, column + a, row + b]
                weights = (corner[:, 0], width * corner[:, 1], height * corner[:, 2], width * height * corner[:, 3])
                hx, gx, dhx, dgx = along_x[a]
                hy, gy, dhy, dgy = along_y[b]
                value += weights[0] * hx * hy + weights[1] * gx * hy + weights[2] * hx * gy + weights[3] * gx * gy
                if derivatives:
                    by_x += (weights[0] * dhx * hy + weights[1] * dgx * hy + weights[2] * dhx * gy + weights[3] * dgx * gy) / width
                    by_y += (weights[0] * hx * dhy + weights[1] * gx * dhy + weights[2] * hx * dgy + weights[3] * gx * dgy) / height
        return value, by_x, by_y


def limit_slopes(corners, height, passes=50):
    """Lowers the y slopes of the corners (planes, x, y, 4) so that every y interval whose values rise has a patch that
    rises along the x grid lines, as Fritsch and Carlson's monotone cubic does; returns the intervals changed.

    In the deep off state the kit's currents of about 1e-30 A step unevenly along V_DS, by about 0.7 % and 1.4 % of
    themselves in turn, and the spline through them falls between points. The slopes of such an interval are taken to
    zero where negative and into a circle a hundredth inside the radius of 3 within which a cubic is monotone, so that
    rounding cannot leave it falling."""
    values, slopes = corners[..., 0], corners[..., 2]
    rise = np.diff(values, axis=-1)
    changed = np.zeros(rise.shape, bool)
    for _ in range(passes):
        first, last = slopes[..., :-1] * height, slopes[..., 1:] * height
        # the least slope of each interval's cubic in its own unit: a t^2 + b t + c over 0 ≤ t ≤ 1
        a, b = 3 * (first + last) - 6 * rise, 6 * rise - 4 * first - 2 * last
        with np.errstate(divide="ignore", invalid="ignore"):
            vertex = -b / (2 * a)
        inside = (a > 0) & (vertex > 0) & (vertex < 1)
        vertex = np.where(inside, vertex, 0.0)
        least = np.minimum(np.minimum(first, last), np.where(inside, a * vertex ** 2 + b * vertex + first, np.inf))
        falling = (rise > 0) & (least < 0)
        if not falling.any():
            return int(changed.sum())
        changed |= falling
        with np.errstate(divide="ignore", invalid="ignore"):
            alpha, beta = np.maximum(first / rise, 0), np.maximum(last / rise, 0)
            scale = np.minimum(1.0, MONOTONE / np.sqrt(alpha ** 2 + beta ** 2))
        # a knot shared by two falling intervals takes the smaller of their slopes
        wanted = np.full(slopes.shape, np.inf)
        wanted[..., :-1] = np.where(falling, alpha * scale * rise / height, np.inf)
        wanted[..., 1:] = np.minimum(wanted[..., 1:], np.where(falling, beta * scale * rise / height, np.inf))
        slopes[...] = np.where(np.isfinite(wanted), wanted, slopes)
    raise CavminError(f"the y slopes of {int(falling.sum())} intervals still fall after {passes} passes")


def hermite(s):
    """Cubic Hermite basis at both ends of a unit interval: (h, g, dh/ds, dg/ds) for the left and the right end."""
    square, cube = s * s, s * s * s
    left = (2 * cube - 3 * square + 1, cube - 2 * square + s, 6 * square - 6 * s, 3 * square - 4 * s + 1)
    right = (-2 * cube + 3 * square, cube - square, -6 * square + 6 * s, 3 * square - 2 * s)
    return left, right


def lagrange(grid, first, value):
    """Weights of the cubic through grid[first:first + 4] at value, and their slopes; each (4, ...)."""
    nodes = [grid[first + at] for at in range(4)]
    weights, slopes = [], []
    for at in range(4):
        others = [other for other in range(4) if other != at]
        weight = np.ones(np.shape(value))
        slope = np.zeros(np.shape(value))
        for other in others:
            scale = nodes[at] - nodes[other]
            slope = slope * (value - nodes[other]) / scale + weight / scale
            weight = weight * (value - nodes[other]) / scale
        weights.append(weight)
        slopes.append(slope)
    return weights, slopes


class OffTable(CavminError):
    """A bias that lies outside a table's grid; case is the batch case where the solver names one."""

    def __init__(self, text, case=None):
        super().__init__(text)
        self.case = case


@dataclass
class Bounds:
    name: str
    low: float
    high: float


class DeviceTable:
    """Current, charges and junction current of one device from its table, with derivatives for Newton."""

    def __init__(self, npz, process=None, build=None):
        npz = Path(npz)
        side = npz.with_suffix(".json")
        if not npz.is_file() or not side.is_file():
            raise CavminError(f"no device table {npz} with its side file; run the tables stage")
        try:
            self.info = json.loads(side.read_text())
            found = np.load(npz)
            self.vgs, self.vds, self.vbs, self.vj = (np.asarray(found[key], float) for key in ("vgs", "vds", "vbs", "vj"))
            self.current_table = np.asarray(found["current"], float)
            self.zero_line = np.asarray(found["zero_line"], float)
            self.charge_table = np.asarray(found["charges"], float)
            self.junction_table = np.asarray(found["junction"], float)
            self.extrinsic = {key: np.asarray(found[key], float) for key in EXTRINSIC if key in found.files}
        except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
            raise CavminError(f"{npz}: unreadable device table ({error})") from None
        shape = (len(self.vbs), len(self.vgs), len(self.vds))
        if (self.current_table.shape != shape or self.charge_table.shape != (4,) + shape
                or self.zero_line.shape != shape[:2] or self.junction_table.shape != self.vj.shape):
            raise CavminError(f"{npz}: table shapes do not match its grid")
        for values in (self.current_table, self.zero_line, self.charge_table, self.junction_table):
            if not np.all(np.isfinite(values)):
                raise CavminError(f"{npz}: the table holds a value that is not finite")
        if np.abs(self.charge_table.sum(axis=0)).max() > CONSERVED * np.abs(self.charge_table).max():
            raise CavminError(f"{npz}: the four charges do not sum to zero")
        # cubic axes need four points, V_BS too, as the charges are cubic in it
        for name, grid, least in (("V_GS", self.vgs, 4), ("V_DS", self.vds, 4), ("V_BS", self.vbs, 4), ("V_BD", self.vj, 4)):
            if grid.ndim != 1 or len(grid) < least or not np.all(np.diff(grid) > 0):
                raise CavminError(f"{npz}: the {name} axis must rise through at least {least} points")
        if self.extrinsic:
            if len(self.extrinsic) != len(EXTRINSIC):
                raise CavminError(f"{npz}: the table holds only {', '.join(sorted(self.extrinsic))} of {', '.join(EXTRINSIC)}")
            for axis_key, value_key in (("overlap_v", "overlap_q"), ("junction_v", "junction_q")):
                grid, values = self.extrinsic[axis_key], self.extrinsic[value_key]
                if (grid.ndim != 1 or len(grid) < 4 or grid.shape != values.shape or not np.all(np.diff(grid) > 0)
                        or not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0)):
                    raise CavminError(f"{npz}: {value_key} must be finite and rise with its voltage on a rising axis of at "
                                      f"least 4 points")
        for key in ("device", "temp", "model_hash", "polarity"):
            if key not in self.info:
                raise CavminError(f"{side}: no {key}")
        if self.info["device"] not in kit.DEVICES:
            raise CavminError(f"{side}: unknown device {self.info['device']!r}")
        if self.info["polarity"] != kit.polarity(self.info["device"]):
            raise CavminError(f"{side}: polarity {self.info['polarity']!r} is not that of {self.info['device']}")
        if isinstance(self.info["temp"], bool) or not isinstance(self.info["temp"], (int, float)) or not -60 <= self.info["temp"] <= 200:
            raise CavminError(f"{side}: temperature {self.info['temp']!r} is no number of degrees Celsius")
        if process is not None and (reason := stale(self.info, process, build)):
            raise CavminError(f"{npz} is out of date ({reason}); run the tables stage again")
        self.name = self.info["device"]
        self.polarity = self.info["polarity"]
        self.thermal = thermal_voltage(float(self.info["temp"]))
        self.bounds = [Bounds("V_GS", self.vgs[0], self.vgs[-1]), Bounds("V_DS", self.vds[0], self.vds[-1]),
                       Bounds("V_BS", self.vbs[0], self.vbs[-1])]
        self._current_splines = None
        self._charge_splines = None
        self._extrinsic_splines = None
        self._junction = None

    # grid checks

    def _check(self, values, bounds, strict=True):
        if not strict:
            return [np.clip(value, bound.low, bound.high) for value, bound in zip(values, bounds)]
        for value, bound in zip(values, bounds):
            outside = (value < bound.low - EDGE) | (value > bound.high + EDGE)
            if np.any(outside):
                at = int(np.flatnonzero(np.broadcast_to(outside, np.shape(value)))[0])
                case = ", ".join(f"{other.name} {np.broadcast_to(item, outside.shape).flat[at]:.6g} V"
                                 for item, other in zip(values, bounds))
                raise OffTable(f"{self.name} table: {bound.name} lies outside {bound.low:g} to {bound.high:g} V "
                                  f"at case {at} of {outside.size} ({case})")
        return [np.clip(value, bound.low, bound.high) for value, bound in zip(values, bounds)]

    # transformed current

    def _transformed(self):
        """asinh(G/1 fA) with G = I/(1 − exp(−V_DS/U_T)); the V_DS = 0 line holds G from a sweep at 10 µV."""
        drains = self.vds[None, None, :]
        with np.errstate(divide="ignore", invalid="ignore"):
            spread = -np.expm1(-drains / self.thermal)
            conductance = np.where(drains > 0, self.current_table / np.where(spread > 0, spread, 1), 0.0)
        conductance[:, :, 0] = self.zero_line
        return np.arcsinh(conductance / FEMTOAMP)

    def _splines(self, grids, rising=False):
        return Patches(self.vgs, self.vds, grids, rising)

    def patches(self, quantity):
        """The bicubic patches of the transformed current ("current") or of the planes of Qg, Qd and Qs ("charges")."""
        if quantity == "current":
            if self._current_splines is None:
                self._current_splines = self._splines(self._transformed(), rising=True)
            return self._current_splines
        if quantity == "charges":
            if self._charge_splines is None:
                self._charge_splines = self._splines(self.charge_table[:LOOKED_UP].reshape(-1, len(self.vgs), len(self.vds)))
            return self._charge_splines
        raise CavminError(f"{self.name} table: no patches of {quantity!r}")

    def _blend(self, patches, vgs, vds, vbs, derivatives, offset=0):
        """Cubic in V_GS and V_DS on each V_BS plane, linear between planes; offset picks a stack of planes."""
        below = np.clip(np.searchsorted(self.vbs, vbs, side="right") - 1, 0, len(self.vbs) - 2)
        height = self.vbs[below + 1] - self.vbs[below]
        share = (vbs - self.vbs[below]) / height
        # on a plane the upper plane adds nothing but its value to the V_BS slope, so its slopes are left out
        on_plane = not np.any(share)
        first = patches(vgs, vds, below + offset, derivatives)
        second = patches(vgs, vds, below + offset + 1, derivatives and not on_plane)
        value = first[0] if on_plane else first[0] + share * (second[0] - first[0])
        if not derivatives:
            return value, None
        if on_plane:
            return value, [first[1], first[2], (second[0] - first[0]) / height]
        slopes = [first[at] + share * (second[at] - first[at]) for at in (1, 2)] + [(second[0] - first[0]) / height]
        return value, slopes

    def current(self, vgs, vds, vbs, derivatives=True, strict=True):
        """Channel current into the drain (magnitude for the PMOS) for V_DS ≥ 0, with dI/dV_GS, dI/dV_DS, dI/dV_BS.

        strict=False takes a bias outside the grid onto its edge instead of raising, for Newton iterates only."""
        vgs, vds, vbs = (np.asarray(value, float) for value in np.broadcast_arrays(vgs, vds, vbs))
        vgs, vds, vbs = self._check((vgs, vds, vbs), self.bounds, strict)
        shape = vgs.shape
        vgs, vds, vbs = vgs.ravel(), vds.ravel(), vbs.ravel()
        level, slopes = self._blend(self.patches("current"), vgs, vds, vbs, derivatives)
        conductance = FEMTOAMP * np.sinh(level)
        spread = -np.expm1(-vds / self.thermal)
        current = conductance * spread
        if not derivatives:
            return current.reshape(shape)
        scale = FEMTOAMP * np.cosh(level)
        gate = scale * slopes[0] * spread
        drain = scale * slopes[1] * spread + conductance * np.exp(-vds / self.thermal) / self.thermal
        body = scale * slopes[2] * spread
        return tuple(item.reshape(shape) for item in (current, gate, drain, body))

    def _cubic(self, patches, vgs, vds, vbs, derivatives, offset=0):
        """Cubic in V_GS and V_DS on each V_BS plane, and cubic through the four planes nearest V_BS."""
        first = np.clip(np.searchsorted(self.vbs, vbs, side="right") - 2, 0, len(self.vbs) - 4)
        weights, by_body = lagrange(self.vbs, first, vbs)
        value = np.zeros(vgs.shape)
        slopes = [np.zeros(vgs.shape) for _ in range(3)] if derivatives else None
        for at in range(4):
            found = patches(vgs, vds, first + at + offset, derivatives)
            value += weights[at] * found[0]
            if derivatives:
                slopes[0] += weights[at] * found[1]
                slopes[1] += weights[at] * found[2]
                slopes[2] += by_body[at] * found[0]
        return value, slopes

    def charges(self, vgs, vds, vbs, derivatives=False, strict=True):
        """Qg, Qd, Qs and Qb (signs of the NMOS, mirrored for the PMOS) for V_DS ≥ 0, shape (4, ...).

        With derivatives, also their slopes against V_GS, V_DS and V_BS, shape (4, 3, ...)."""
        vgs, vds, vbs = (np.asarray(value, float) for value in np.broadcast_arrays(vgs, vds, vbs))
        vgs, vds, vbs = self._check((vgs, vds, vbs), self.bounds, strict)
        shape = vgs.shape
        # the charges are one stack of planes, so all of them are looked up in one pass
        count = vgs.size
        offset = np.repeat(np.arange(LOOKED_UP) * len(self.vbs), count)
        value, slopes = self._cubic(self.patches("charges"), np.tile(vgs.ravel(), LOOKED_UP), np.tile(vds.ravel(), LOOKED_UP),
                                    np.tile(vbs.ravel(), LOOKED_UP), derivatives, offset)
        values = value.reshape((LOOKED_UP,) + shape)
        values = np.concatenate([values, -values.sum(axis=0, keepdims=True)])
        if not derivatives:
            return values
        slopes = np.stack([slope.reshape((LOOKED_UP,) + shape) for slope in slopes], axis=1)
        return values, np.concatenate([slopes, -slopes.sum(axis=0, keepdims=True)])

    def _capacitor(self, axis_key, value_key, voltage, strict=True):
        """Charge from 0 V and capacitance of one extrinsic capacitor; past its axis a strict lookup raises, and a loose
        one goes on along the end slope."""
        if self._extrinsic_splines is None:
            self._extrinsic_splines = {}
        if value_key not in self._extrinsic_splines:
            spline = CubicSpline(self.extrinsic[axis_key], self.extrinsic[value_key])
            self._extrinsic_splines[value_key] = (spline, float(spline(0.0)))
        spline, origin = self._extrinsic_splines[value_key]
        grid = self.extrinsic[axis_key]
        if strict:
            self._check((voltage,), [Bounds(value_key, grid[0], grid[-1])])
        inside = np.clip(voltage, grid[0], grid[-1])
        capacitance = spline(inside, 1)
        return spline(inside) - origin + capacitance * (voltage - inside), capacitance

    def total_charges(self, vgs, vds, vbs, derivatives=False, strict=True):
        """The channel charges with the gate overlap and the drain and source junctions added, as charges does."""
        if not self.extrinsic:
            raise CavminError(f"{self.name} table: no overlap and junction charges; run the tables stage again")
        vgs, vds, vbs = (np.asarray(value, float) for value in np.broadcast_arrays(vgs, vds, vbs))
        vgs, vds, vbs = self._check((vgs, vds, vbs), self.bounds, strict)
        values, slopes = self.charges(vgs, vds, vbs, derivatives=True, strict=strict)
        # the overlap capacitance is flat past its axis, where the junction's is not
        drain_side, drain_overlap = self._capacitor("overlap_v", "overlap_q", vgs - vds, False)
        source_side, source_overlap = self._capacitor("overlap_v", "overlap_q", vgs, False)
        drain_junction, drain_junction_c = self._capacitor("junction_v", "junction_q", vds - vbs, strict)
        source_junction, source_junction_c = self._capacitor("junction_v", "junction_q", -vbs, strict)
        values[0] += drain_side + source_side
        values[1] += drain_junction - drain_side
        values[2] += source_junction - source_side
        values[3] -= drain_junction + source_junction
        if not derivatives:
            return values
        slopes[0, 0] += drain_overlap + source_overlap
        slopes[0, 1] -= drain_overlap
        slopes[1, 0] -= drain_overlap
        slopes[1, 1] += drain_overlap + drain_junction_c
        slopes[1, 2] -= drain_junction_c
        slopes[2, 0] -= source_overlap
        slopes[2, 2] -= source_junction_c
        slopes[3, 1] -= drain_junction_c
        slopes[3, 2] += drain_junction_c + source_junction_c
        return values, slopes

    def junction(self, voltage, strict=True):
        """Current from body into a drain or source junction at body-to-terminal voltage V, with its derivative."""
        voltage = np.asarray(voltage, float)
        (voltage,) = self._check((voltage,), [Bounds("V_BD", self.vj[0], self.vj[-1])], strict)
        if self._junction is None:
            self._junction = CubicSpline(self.vj, np.arcsinh(self.junction_table / FEMTOAMP))
        level = self._junction(voltage)
        return FEMTOAMP * np.sinh(level), FEMTOAMP * np.cosh(level) * self._junction(voltage, 1)


def load(device, process, temp, build):
    """The table of one device, refused where it was made with another model deck or belongs to another case."""
    table = DeviceTable(paths(device, process, temp, build)[0], process, build)
    asked = {"device": device, "process": process, "temp": float(temp)}
    found = {"device": table.info["device"], "process": table.info.get("process"), "temp": float(table.info["temp"])}
    if found["temp"] != asked["temp"]:
        raise CavminError(f"the {device} table loaded for {asked['temp']:g} C was built at {found['temp']:g} C")
    if found != asked:
        raise CavminError(f"the table filed as {asked} holds {found}")
    return table
