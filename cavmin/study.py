from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import ks_2samp

from cavmin import CavminError, kit, mismatch
from cavmin.checks import vmin as vmin_check
from cavmin.spice import runner

QUANTILES = (0.05, 0.25, 0.50, 0.75, 0.95, 1.00)
COUNT = 256
KIT_SEED = 1
SCHEME_COLUMNS = (("cell", "scheme", "samples", "mean_mv", "std_mv") + tuple(f"q{round(q * 100):02d}_mv" for q in QUANTILES)
                  + ("nfet_sigma_mv", "pfet_sigma_mv", "ks_statistic", "ks_p_value"))


def distribution(vmins):
    """Mean, standard deviation and QUANTILES of per-sample Vmin, in mV."""
    vmins = np.asarray(vmins, float)
    if vmins.ndim != 1 or len(vmins) < 2 or not np.all(np.isfinite(vmins)):
        raise CavminError("a distribution needs at least two finite per-sample Vmin values")
    return [1e3 * vmins.mean(), 1e3 * vmins.std(ddof=1)] + [1e3 * value for value in np.quantile(vmins, QUANTILES)]


def spreads(cell, pairs):
    """Sample sigma in mV of the shifts of each device kind over every instance of a set of pairs."""
    devices = kit.read_cell(cell).devices
    found = []
    for device in kit.DEVICES:
        columns = [at for at, member in enumerate(devices) if member.model == device]
        found.append(1e3 * float(np.std(pairs[:, :, columns], ddof=1)) if columns else np.nan)
    return found


def schemes(cell, process, temp, build, count=COUNT, seed=KIT_SEED):
    """Per-sample solver Vmin of the plain Sobol set against the kit's own draws, as one row a scheme."""
    cell = kit.short_name(cell)
    sobol = mismatch.sobol(kit.read_cell(cell).devices, mismatch.avt(build), count)
    drawn = mismatch.kit_draws(cell, count, seed, Path(build) / "runs" / "draws" / cell)
    workers = max(1, min(runner.workers(), count))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        found = {name: vmin_check.solver_per_sample(cell, process, temp, build, pairs, pool, workers)[0]
                 for name, pairs in (("sobol", sobol), ("kit", drawn))}
    test = ks_2samp(found["sobol"], found["kit"])
    rows = [[cell, name, count] + distribution(found[name]) + spreads(cell, pairs) + [float(test.statistic), float(test.pvalue)]
            for name, pairs in (("sobol", sobol), ("kit", drawn))]
    return pd.DataFrame(rows, columns=SCHEME_COLUMNS), found
