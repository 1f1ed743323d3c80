import math
import re
from pathlib import Path

import numpy as np
import pytest

from cavmin import CavminError, kit, mismatch
from cavmin.spice import runner

NFET = kit.DEVICES[0]
SEED = 3
GATE = 0.35
DRAIN = 0.1
# A_VT of the tt_mm fit at 256 instances a size, with its residual at nfet 0.65/0.15
AVT_NFET = 10.47e-3
RESIDUAL_NFET_CELL = 0.033


def biased_deck(subcircuit, seed, models, shifts):
    """The instances of a draws deck in the same order, each at |V_GS| = GATE and |V_DS| = DRAIN behind its own gate source.

    The gate sources are placed as in the transfer netlist, so a positive shift weakens either kind."""
    devices = subcircuit.devices
    lines = [f"* {subcircuit.name}: {np.size(shifts)} biased instances, seed {seed}", f'.include "{Path(models).resolve()}"',
             f".option seed={seed}", f".option gmin={kit.GMIN:g}", ".temp 25", f"vgn gn 0 {GATE}", f"vgp gp 0 {-GATE}"]
    for at, shift in enumerate(np.ravel(shifts)):
        device = devices[at % len(devices)]
        sign = kit.polarity(device.model)
        ends = ("gn", f"g{at}") if sign > 0 else (f"g{at}", "gp")
        lines += [f"vshift{at} {ends[0]} {ends[1]} {float(shift)!r}", f"vd{at} d{at} 0 {sign * DRAIN}",
                  f"x{at} d{at} g{at} 0 0 {device.model} w={device.width:.12g} l={device.length:.12g}"]
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print {mismatch.delvto(at, devices[at % len(devices)])}" for at in range(np.size(shifts))]
    lines += [f"print i(vd{at})" for at in range(np.size(shifts))]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def currents(log, count):
    found = [runner.printed(log, f"i(vd{at})") for at in range(count)]
    assert all(len(values) == 1 for values in found)
    return np.array([values[0] for values in found])


def fake_log(subcircuit, values):
    return "\n".join(f"{mismatch.delvto(at, subcircuit.devices[at % len(subcircuit.devices)])} = {value}"
                     for at, value in enumerate(values)) + "\n"


@pytest.fixture(scope="module")
def biased(tmp_path_factory):
    """Read-back shifts of one inv_2 pair and the drain currents of the same instances in three biased decks."""
    folder = tmp_path_factory.mktemp("biased")
    subcircuit = kit.read_cell("inv_2")
    shifts = mismatch.kit_draws("inv_2", 1, SEED, folder / "kit")
    runs = []
    for name, process, applied in (("sampled", "tt_mm", 0 * shifts), ("shifted", "tt", shifts), ("typical", "tt", 0 * shifts)):
        models, _ = kit.model_deck(process, folder / "models")
        runs.append(runner.Run(folder / name, biased_deck(subcircuit, SEED, models, applied)))
    logs = dict(zip(("sampled", "shifted", "typical"), runner.run_all(runs)))
    return subcircuit, shifts, logs, (folder / "kit" / "draws" / "run.log").read_text()


# deck

def test_draws_deck_orders_instances_by_sample_pair_and_transistor(tmp_path):
    subcircuit = kit.read_cell("inv_2")
    lines = mismatch.draws_deck(subcircuit, 2, 17, "tt_mm", tmp_path / "tt_mm.spice").splitlines()
    assert ".option seed=17" in lines and f".option gmin={kit.GMIN:g}" in lines and ".temp 25" in lines
    assert not any("MC_MM_SWITCH" in line for line in lines)
    instances = [line.split() for line in lines if line.startswith("x")]
    assert [words[0] for words in instances] == [f"x{at}" for at in range(16)]
    assert [words[5] for words in instances] == [device.model for device in subcircuit.devices] * 4
    assert instances[5][6:] == ["w=1", "l=0.15"]
    assert sum(line.startswith("print @m.") for line in lines) == 16
    assert "reset" not in lines


def test_draws_deck_sets_the_switch_only_when_asked(tmp_path):
    lines = mismatch.draws_deck(kit.read_cell("inv_2"), 1, 17, "tt_mm", tmp_path / "tt_mm.spice", switch=0).splitlines()
    assert lines.index(".param MC_MM_SWITCH=0") == lines.index(next(line for line in lines if line.startswith(".include"))) + 1


# sign rule

def test_shift_is_delvto_less_tt_and_negated_for_the_pfet(tmp_path, monkeypatch):
    subcircuit = kit.read_cell("inv_2")
    drawn = [0.020, -0.004, -0.030, -0.025]
    typical = [0.0, -0.014, 0.0, -0.014]
    logs = [fake_log(subcircuit, drawn + drawn[::-1]), fake_log(subcircuit, typical + typical)]
    monkeypatch.setattr(runner, "run_all", lambda runs: logs)
    shifts = mismatch.kit_draws("inv_2", 1, SEED, tmp_path)
    assert shifts.shape == (1, 2, 4)
    assert shifts[0, 0] == pytest.approx([0.020, -0.010, -0.030, 0.011], abs=1e-15)
    assert shifts[0, 1] == pytest.approx([-0.025, 0.016, -0.004, -0.034], abs=1e-15)


def test_one_tt_pair_serves_every_sample(tmp_path, monkeypatch):
    subcircuit = kit.read_cell("inv_2")
    drawn = [0.020, -0.004, -0.030, -0.025, 0.001, -0.016, 0.003, -0.012]
    typical = [0.0, -0.014, 0.0, -0.014]
    logs = [fake_log(subcircuit, drawn + drawn[::-1]), fake_log(subcircuit, typical + typical)]
    decks = []
    monkeypatch.setattr(runner, "run_all", lambda runs: decks.extend(run.deck for run in runs) or logs)
    shifts = mismatch.kit_draws("inv_2", 2, SEED, tmp_path)
    assert shifts.shape == (2, 2, 4)
    assert shifts[0, 1] == pytest.approx([0.001, 0.002, 0.003, -0.002], abs=1e-15)
    assert shifts[1, 1] == pytest.approx([-0.025, 0.016, -0.004, -0.034], abs=1e-15)
    assert [deck.count("print @m.") for deck in decks] == [16, 8]


# ngspice read-back

def test_switched_off_mismatch_reads_back_zero_shifts(tmp_path):
    shifts = mismatch.kit_draws("inv_2", 2, SEED, tmp_path, switch=0)
    assert shifts.shape == (2, 2, 4) and not np.any(shifts)
    raw = mismatch.read_draws((tmp_path / "draws" / "run.log").read_text(), kit.read_cell("inv_2"), 2, "switched off")
    assert np.all(raw[..., [0, 2]] == 0)
    assert raw[..., [1, 3]] == pytest.approx(np.full((2, 2, 2), -0.014), abs=1e-12)


def test_read_back_shift_gives_the_drain_current_of_the_sample(biased):
    subcircuit, shifts, logs, _ = biased
    sampled, shifted, typical = (currents(logs[name], shifts.size) for name in ("sampled", "shifted", "typical"))
    assert np.all(np.abs(shifts) > 1e-4)

    # the share of the sample's change in log|I_D| that the gate source leaves unmatched, below threshold at |V_DS| = 0.1 V.
    # At seed 3 it was at most 0.84 % for the nfet and 4.3 % for the pfet, whose delvto moves the current a little less than
    # a gate source does. A swapped sign left 199 to 204 % and a shift taken twice 98 to 109 %.
    missed = np.log(shifted / sampled) / np.log(typical / sampled)
    nfet = np.array([device.model == NFET for device in subcircuit.devices] * 2)
    assert np.abs(missed[nfet]).max() < 0.02
    assert np.abs(missed[~nfet]).max() < 0.10


def test_same_seed_gives_the_same_delvto_in_another_deck_shape(biased, tmp_path):
    subcircuit, shifts, logs, draws_log = biased
    drawn = mismatch.read_draws(draws_log, subcircuit, 1, "draws deck")
    assert np.array_equal(mismatch.read_draws(logs["sampled"], subcircuit, 1, "biased deck"), drawn)
    assert len(np.unique(drawn[..., [0, 2]])) == 4

    again = mismatch.kit_draws("inv_2", 2, SEED, tmp_path / "longer")
    assert np.array_equal(again[:1], shifts)
    other = mismatch.kit_draws("inv_2", 1, SEED + 1, tmp_path / "other")
    assert not np.any(other == shifts)


def test_nfet_sigma_lies_near_the_fit(tmp_path):
    shifts = mismatch.kit_draws("inv_2", 128, 1, tmp_path)
    nfet = [at for at, device in enumerate(kit.read_cell("inv_2").devices) if device.model == NFET]
    values = shifts[..., nfet].ravel()
    assert values.size == 512

    # 512 draws give sigma a relative standard error of 1/sqrt(2 * 511) = 3.1 %, so the fit's residual plus three
    # standard errors (13 %) holds a fair draw and refuses a factor of 2. At seed 1 it was 32.7 mV against 33.5 mV.
    expected = mismatch.sigma(NFET, 0.65, 0.15, AVT_NFET)
    bound = RESIDUAL_NFET_CELL + 3 / math.sqrt(2 * 511)
    assert values.std(ddof=1) / expected == pytest.approx(1, abs=bound)
    assert abs(values.mean()) < 3 * expected / math.sqrt(values.size)


# bad input

def test_log_missing_a_delvto_raises():
    subcircuit = kit.read_cell("inv_2")
    lines = fake_log(subcircuit, [0.001 * at for at in range(8)]).splitlines()
    with pytest.raises(CavminError, match=r"run here: @m\.x5\.msky130_fd_pr__pfet_01v8_hvt\[delvto\] is printed 0 times"):
        mismatch.read_draws("\n".join(lines[:5] + lines[6:]), subcircuit, 1, "run here")


def test_log_with_a_delvto_twice_raises():
    subcircuit = kit.read_cell("inv_2")
    lines = fake_log(subcircuit, [0.001 * at for at in range(8)]).splitlines()
    with pytest.raises(CavminError, match=r"x2\..*printed 2 times"):
        mismatch.read_draws("\n".join(lines + [lines[2]]), subcircuit, 1, "run here")


@pytest.mark.parametrize("text, message", [("4.1e-0x2", "is no number"), ("", "is no number"), ("nan", "not finite")])
def test_log_with_a_garbled_delvto_raises(text, message):
    subcircuit = kit.read_cell("inv_2")
    values = [0.001 * at for at in range(8)]
    values[3] = text
    with pytest.raises(CavminError, match=rf"run here: .*x3\..*{message}"):
        mismatch.read_draws(fake_log(subcircuit, values), subcircuit, 1, "run here")


def test_log_of_a_failed_run_names_the_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "run_all", lambda runs: ["", ""])
    with pytest.raises(CavminError, match=re.escape(f"run {tmp_path / 'draws'}: ") + ".*printed 0 times"):
        mismatch.kit_draws("inv_2", 1, SEED, tmp_path)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_bad_count_raises(tmp_path, count):
    with pytest.raises(CavminError, match="count .* must be a whole number of at least 1"):
        mismatch.kit_draws("inv_2", count, SEED, tmp_path)


@pytest.mark.parametrize("seed", [0, 2.0, None])
def test_bad_seed_raises(tmp_path, seed):
    with pytest.raises(CavminError, match="seed .* must be a whole number"):
        mismatch.kit_draws("inv_2", 1, seed, tmp_path)


def test_unknown_cell_or_process_raises(tmp_path):
    with pytest.raises(CavminError, match="unknown cell 'nokit'"):
        mismatch.kit_draws("nokit", 1, SEED, tmp_path)
    with pytest.raises(CavminError, match="no section 'nokit'"):
        mismatch.kit_draws("inv_2", 1, SEED, tmp_path, process="nokit")
