import csv
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import norm, qmc

from cavmin import CavminError, kit
from cavmin.spice import runner

PROCESS = "tt_mm"
SIZES = ((0.42, 0.15), (0.65, 0.15), (1.0, 0.15), (2.0, 0.15), (1.0, 0.5), (2.0, 1.0), (5.0, 1.0))
INSTANCES = 256
SUPPLY = 1.8
DRAIN = 0.05
# amperes per square (W/L) at the threshold
LEVEL = 100e-9
# with log|I_D| interpolated across 2 mV, the thresholds of 64 instances of either device at 0.42/0.15 to 5/1 lie
# within 2.2 uV of those from a 0.5 mV sweep, against up to 56 uV at a 10 mV step
STEP = 0.002
FIT_COLUMNS = ("device", "w_um", "l_um", "instances", "seed", "mean_threshold_v", "sigma_mv", "fitted_sigma_mv", "residual_pct")
AVT_COLUMNS = ("device", "avt_mv_um")
SOBOL_SEED = 1


@dataclass(frozen=True)
class Sample:
    device: str
    width: float
    length: float
    instances: int
    seed: int

    @property
    def name(self):
        return f"{self.device.split('__')[-1]}_w{self.width:g}_l{self.length:g}_seed{self.seed}"


def checked_size(device, width, length):
    if device not in kit.DEVICES:
        raise CavminError(f"unknown device {device!r}; the devices are {', '.join(kit.DEVICES)}")
    for name, value in (("width", width), ("length", length)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise CavminError(f"{device}: {name} {value!r} um must be a positive number")


def sigma(device, width, length, avt):
    """Threshold spread A_VT/sqrt(W*L) of one transistor; width and length in um, avt in V*um gives volts."""
    checked_size(device, width, length)
    if not isinstance(avt, numbers.Real) or not math.isfinite(avt) or avt <= 0:
        raise CavminError(f"{device}: A_VT {avt!r} must be a positive number")
    return avt / math.sqrt(width * length)


def checked_count(count):
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 2 or count & (count - 1):
        raise CavminError(f"a Sobol set needs a power of two of at least 2 points, not {count!r}")
    return int(count)


def level_scale(level, count):
    """k/q_N, which takes the worst of N Gaussian draws out to level sigma: q_N = Phi^-1(1 - 1/(2N))."""
    checked_count(count)
    if not level > 0:
        raise CavminError(f"level {level!r} must be positive")
    return level / norm.ppf(1 - 1 / (2 * count))


def sobol(devices, avts, count, level=None, seed=SOBOL_SEED):
    """Threshold shifts in volts of a loop pair, shape (count, 2, transistors), from a scrambled Sobol set.

    devices are the cell's transistors (kit.Device); each instance of the pair draws its own coordinates, and each
    coordinate u becomes z = Phi^-1(u) scaled by sigma and, for a level, by k/q_N. Without a level the shifts are
    plain Gaussian draws, as the per-sample distributions and the comparison of schemes take them."""
    if missing := sorted({device.model for device in devices} - set(avts)):
        raise CavminError(f"no A_VT for {', '.join(missing)}")
    sigmas = np.array([sigma(device.model, device.width, device.length, avts[device.model]) for device in devices])
    scale = 1.0 if level is None else level_scale(level, count)
    points = qmc.Sobol(2 * len(devices), scramble=True, seed=seed).random(checked_count(count))
    return norm.ppf(points).reshape(count, 2, len(devices)) * sigmas * scale


def seed(device, size_index):
    """Fixed seed of one fit deck: 101 to 107 for the nfet sizes, 201 to 207 for the pfet."""
    return 100 * (kit.DEVICES.index(device) + 1) + size_index + 1


def fit_samples(instances=INSTANCES):
    return [Sample(device, width, length, instances, seed(device, at))
            for device in kit.DEVICES for at, (width, length) in enumerate(SIZES)]


# decks

def deck(sample, process, models):
    checked_size(sample.device, sample.width, sample.length)
    if not isinstance(sample.instances, int) or sample.instances < 2:
        raise CavminError(f"{sample.name}: a spread needs two instances or more, not {sample.instances!r}")
    sign = kit.polarity(sample.device)
    instances = []
    for at in range(sample.instances):
        instances += [f"vd{at} d{at} d 0", f"x{at} d{at} g s s {sample.device} w={sample.width:g} l={sample.length:g}"]
    return runner.fill(runner.template("pelgrom.sp"), device=sample.device, width=f"{sample.width:g}", length=f"{sample.length:g}",
                       count=sample.instances, process=process, seed=sample.seed, models=Path(models).resolve(),
                       gmin=f"{kit.GMIN:g}", supply=f"{SUPPLY if sign < 0 else 0:g}", drain=f"{sign * DRAIN:g}",
                       instances="\n".join(instances), end=f"{sign * SUPPLY:g}", step=f"{sign * STEP:g}",
                       vectors=" ".join(f"i(vd{at})" for at in range(sample.instances)))


def threshold(gate, current, level, where):
    """|V_GS| at which |I_D| first reaches level, with log|I_D| interpolated linearly between sweep points."""
    gate, current = np.abs(np.asarray(gate, float)), np.abs(np.asarray(current, float))
    if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 2:
        raise CavminError(f"{where}: a gate sweep needs matching gate and current vectors of two points or more")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(current))):
        raise CavminError(f"{where}: the gate sweep holds a value that is not finite")
    if np.any(np.diff(gate) <= 0):
        raise CavminError(f"{where}: |V_GS| does not rise at every step of the sweep")
    if not math.isfinite(level) or level <= 0:
        raise CavminError(f"{where}: current level {level!r} must be positive")

    above = np.flatnonzero(current >= level)
    if not above.size:
        raise CavminError(f"{where}: |I_D| never reaches {level:.4g} A up to |V_GS| = {gate[-1]:.4g} V")
    at = above[0]
    if at == 0:
        raise CavminError(f"{where}: |I_D| is already at {level:.4g} A at the sweep's start, |V_GS| = {gate[0]:.4g} V")
    if current[at - 1] <= 0:
        raise CavminError(f"{where}: |I_D| is zero at |V_GS| = {gate[at - 1]:.4g} V, so its log has no value")
    share = math.log(level / current[at - 1]) / math.log(current[at] / current[at - 1])
    return float(gate[at - 1] + share * (gate[at] - gate[at - 1]))


def read_thresholds(path, sample, where):
    sweep, *currents = runner.waveform(path, sample.instances)
    level = LEVEL * sample.width / sample.length
    return np.array([threshold(sweep, current, level, f"{where} instance x{at}") for at, current in enumerate(currents)])


def sample_thresholds(samples, folder, process=PROCESS, models_folder=None):
    """Thresholds of every instance of every sample, one deck and run folder each under folder, through the runner's pool.

    The model deck of process is written to models_folder, by default folder/models."""
    samples, folder = list(samples), Path(folder)
    if len({sample.name for sample in samples}) != len(samples):
        raise CavminError("two samples share a device, size and seed, so they would share a run folder")
    models, _ = kit.model_deck(process, models_folder or folder / "models")
    runs = [runner.Run(folder / sample.name, deck(sample, process, models), ("currents.txt",)) for sample in samples]
    runner.run_all(runs)
    return [read_thresholds(run.folder / "currents.txt", sample, f"deck {run.folder / 'deck.sp'}")
            for run, sample in zip(runs, samples)]


# fit

def sigma_rows(samples, found):
    """Mean threshold and sample sigma (ddof=1) of each sample's instances."""
    samples, found = list(samples), list(found)
    if len(samples) != len(found):
        raise CavminError(f"{len(samples)} samples but {len(found)} sets of thresholds")
    rows = []
    for sample, values in zip(samples, found):
        values = np.asarray(values, float)
        if values.shape != (sample.instances,) or not np.all(np.isfinite(values)):
            raise CavminError(f"{sample.name}: expected {sample.instances} finite thresholds, found {values.size}")
        # every subcircuit instance draws its own AGAUSS, so a single value means the mismatch was never sampled
        if np.ptp(values) == 0:
            raise CavminError(f"{sample.name}: all {sample.instances} instances share the threshold {values[0]:.6g} V")
        rows.append((sample.device, sample.width, sample.length, sample.instances, sample.seed, float(values.mean()),
                     1e3 * float(values.std(ddof=1))))
    return pd.DataFrame(rows, columns=FIT_COLUMNS[:6] + ("sigma_mv",))


def fit(table):
    """A_VT per device as the slope of sigma over 1/sqrt(W*L) through the origin, with fitted sigma and residual per row.

    sigma_mv in mV gives A_VT in mV*um."""
    if missing := [column for column in ("device", "w_um", "l_um", "sigma_mv") if column not in table.columns]:
        raise CavminError(f"sigma rows lack {', '.join(missing)}")
    if table.empty:
        raise CavminError("no sigma rows to fit")
    for row in table.itertuples():
        checked_size(row.device, row.w_um, row.l_um)
        if not isinstance(row.sigma_mv, numbers.Real) or not math.isfinite(row.sigma_mv) or row.sigma_mv <= 0:
            raise CavminError(f"{row.device} {row.w_um:g}/{row.l_um:g}: sigma {row.sigma_mv!r} must be a positive number")
    if table.duplicated(["device", "w_um", "l_um"]).any():
        raise CavminError("a device and size appear twice")

    inverse = 1 / np.sqrt(table["w_um"].astype(float) * table["l_um"].astype(float))
    avts = {}
    for device in table["device"].drop_duplicates():
        mine = table["device"] == device
        avts[device] = float((table["sigma_mv"][mine] * inverse[mine]).sum() / (inverse[mine] ** 2).sum())
    fitted = table["device"].map(avts) * inverse
    return avts, table.assign(fitted_sigma_mv=fitted, residual_pct=100 * (table["sigma_mv"] - fitted) / table["sigma_mv"])


def fit_stage(build="build"):
    """Runs the tt_mm mismatch decks of both devices at every fit size and writes build/pelgrom/fit.csv and avt.csv."""
    build = Path(build)
    samples = fit_samples()
    found = sample_thresholds(samples, build / "runs" / "pelgrom", PROCESS, build / "models")
    avts, table = fit(sigma_rows(samples, found))

    out = build / "pelgrom"
    out.mkdir(parents=True, exist_ok=True)
    fit_path, avt_path = out / "fit.csv", out / "avt.csv"
    fit_path.write_text(table[list(FIT_COLUMNS)].to_csv(index=False, float_format="%.6g"))
    avt_path.write_text(pd.DataFrame(list(avts.items()), columns=AVT_COLUMNS).to_csv(index=False, float_format="%.6g"))
    return fit_path, avt_path


def avt(build="build"):
    """A_VT in V*um of every device, read back from build/pelgrom/avt.csv."""
    path = Path(build) / "pelgrom" / "avt.csv"
    if not path.is_file():
        raise CavminError(f"no {path}; run the Pelgrom fit first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != AVT_COLUMNS:
        raise CavminError(f"{path}: the header must be {','.join(AVT_COLUMNS)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise CavminError(f"{path}:{number}: expected a device and a number, found {row}")
        device, text = row
        if device not in kit.DEVICES:
            raise CavminError(f"{path}:{number}: unknown device {device!r}")
        if device in found:
            raise CavminError(f"{path}:{number}: {device} appears twice")
        try:
            value = float(text)
        except ValueError:
            raise CavminError(f"{path}:{number}: A_VT {text!r} is no number") from None
        if not math.isfinite(value) or value <= 0:
            raise CavminError(f"{path}:{number}: A_VT {text!r} must be a positive number")
        found[device] = value / 1e3
    if missing := [device for device in kit.DEVICES if device not in found]:
        raise CavminError(f"{path}: no A_VT for {', '.join(missing)}")
    return found


# kit scheme

DELVTO = re.compile(r"^(@m\.\S+\[delvto\])\s*=(.*)$", re.M)


def whole(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise CavminError(f"{name} {value!r} must be a whole number of at least 1")
    return int(value)


def delvto(at, device):
    return f"@m.x{at}.m{device.model}[delvto]"


def draws_deck(subcircuit, count, seed, process, models, switch=None):
    """A deck that prints the delvto of every transistor of count loop pairs, in the order sample, pair, transistor."""
    devices = subcircuit.devices
    lines, prints = [], []
    for at in range(2 * whole("count", count) * len(devices)):
        device = devices[at % len(devices)]
        lines.append(f"x{at} 0 0 0 0 {device.model} w={device.width:.12g} l={device.length:.12g}")
        prints.append(f"print {delvto(at, device)}")
    return runner.fill(runner.template("draws.sp"), cell=subcircuit.name, count=count, instances=len(lines), process=process,
                       seed=whole("seed", seed), models=Path(models).resolve(), gmin=f"{kit.GMIN:g}",
                       switch="" if switch is None else f".param MC_MM_SWITCH={switch:g}", lines="\n".join(lines),
                       prints="\n".join(prints))


def read_draws(log, subcircuit, count, where):
    """delvto in volts of every instance of a draws deck, shape (count, 2, transistors)."""
    found = {}
    for match in DELVTO.finditer(log):
        found.setdefault(match[1], []).append(match[2].strip())
    devices = subcircuit.devices
    values = []
    for at in range(2 * count * len(devices)):
        name = delvto(at, devices[at % len(devices)])
        texts = found.get(name, [])
        if len(texts) != 1:
            raise CavminError(f"{where}: {name} is printed {len(texts)} times, not once")
        try:
            value = float(texts[0])
        except ValueError:
            raise CavminError(f"{where}: {name} = {texts[0]!r} is no number") from None
        if not math.isfinite(value):
            raise CavminError(f"{where}: {name} is not finite")
        values.append(value)
    return np.array(values).reshape(count, 2, len(devices))


def kit_draws(cell, count, seed, folder, process=PROCESS, switch=None):
    """Threshold shifts in volts of count loop pairs of a cell, shape (count, 2, transistors), from the kit's own draws.

    ngspice draws every instance's AGAUSS in deck order from .option seed alone, so the same seed repeats them in a
    deck of another shape. delvto also holds a size term that the tables already contain, and a positive delvto
    strengthens a PMOS, so the shift is delvto less that of the same sizes in tt, negated for the PMOS. tt draws
    nothing, so one pair of the tt deck serves every sample. switch sets MC_MM_SWITCH in the sampled deck."""
    subcircuit = kit.read_cell(cell)
    count, seed, folder = whole("count", count), whole("seed", seed), Path(folder)
    runs = []
    for name, models, override, pairs in (("draws", process, switch, count), ("tt", "tt", None, 1)):
        path, _ = kit.model_deck(models, folder / "models")
        runs.append(runner.Run(folder / name, draws_deck(subcircuit, pairs, seed, models, path, override)))
    logs = runner.run_all(runs)
    drawn, typical = (read_draws(log, subcircuit, pairs, f"run {run.folder}") for run, log, pairs in zip(runs, logs, (count, 1)))
    signs = np.array([kit.polarity(device.model) for device in subcircuit.devices])
    return signs * (drawn - typical)
