from dataclasses import replace

import numpy as np
import pytest

from cavmin import CavminError, kit, measure
from cavmin.arcs import ArcState, cell_states
from cavmin.liberty.characterise import RAMP_STEPS, Characteriser
from cavmin.spice import ramps, runner

VDD = 0.70
LOAD = 5e-15
GOOD = ramps.Ramp(VDD, (0.0,) * 4, LOAD, "rise", 1e-9, 3e-9, 30e-9, 3e-11)


def state_of(cell, pin="A"):
    return next(state for state in cell_states(kit.FUNCTIONS[cell], kit.read_cell(cell).inputs) if state.pin == pin)


def pwl_points(line):
    values = [float(word) for word in line.split("= [", 1)[1].rstrip(" ]").split()]
    return list(zip(values[0::2], values[1::2]))


def falling_delay(waveform):
    time, volts_in, volts_out = waveform
    thresholds = measure.Thresholds.from_header(kit.read_header())
    return measure.edge(time, volts_in, volts_out, True, False, 0, VDD, thresholds)[0]


def nmos_shifts(shift):
    return tuple(shift if kit.polarity(device.model) > 0 else 0.0 for device in kit.read_cell("inv_2").devices)


# deck

def test_deck_runs_each_ramp_on_its_own():
    subcircuit = kit.read_cell("nor3_1")
    count = len(subcircuit.devices)
    rise = ramps.Ramp(VDD, tuple(0.01 * (at + 1) for at in range(count)), LOAD, "rise",
                      1.234567891234e-9, 3.456789123456e-9, 40e-9, 2e-11)
    fall = ramps.Ramp(0.55, tuple(-0.02 * (at + 1) for at in range(count)), 2 * LOAD, "fall", 0.0, 2e-9, 300e-9, 1e-10)
    deck = ramps.deck(subcircuit, state_of("nor3_1"), [rise, fall], "tt.spice")
    lines = deck.splitlines()

    assert lines[0].startswith("* sky130_fd_sc_hd__nor3_1 A to Y with B=0 C=0: 2 ")
    assert [line.split()[0] for line in lines if line.split()[:1] in (["tran"], ["wrdata"])] == ["tran", "wrdata"] * 2
    assert lines.count("destroy all") == 2
    assert "tran 2e-11 4e-08 0 2e-11" in lines and "wrdata case1.txt v(n_A) v(n_Y)" in lines
    for ramp in (rise, fall):
        assert f"alter vsupply dc={ramp.vdd!r}" in lines and f"alter cload = {ramp.load!r}" in lines
        for device, shift in zip(subcircuit.devices, ramp.shifts):
            assert f"alter vshift_{device.name.lower()} dc={shift!r}" in lines
    assert lines.count("alter vside_b dc=0.0") == lines.count("alter vside_c dc=0.0") == 2

    # corners exactly at start and end, rails by edge and vdd
    rising, falling = (pwl_points(line) for line in lines if line.startswith("alter @vin[pwl]"))
    assert rising[:2] == [(0.0, 0.0), (rise.start, 0.0)] and rising[-1] == (rise.end, VDD)
    assert falling[0] == (0.0, 0.55) and falling[-1] == (fall.end, 0.0)
    assert len(rising) == RAMP_STEPS + 2 and len(falling) == RAMP_STEPS + 1
    for points in (rising, falling):
        times, volts = np.array(points).T
        assert np.all(np.diff(times) > 0)
        np.testing.assert_allclose(np.diff(volts[-RAMP_STEPS - 1:]), np.diff(volts[-RAMP_STEPS - 1:])[0], rtol=1e-9)


# refusals before a run

@pytest.mark.parametrize("change", [
    {"start": GOOD.end}, {"end": GOOD.stop}, {"start": -1e-12}, {"load": 0.0}, {"step": 0.0}, {"vdd": 0.0},
    {"shifts": (0.0,) * 3}, {"shifts": (0.0,) * 5}, {"shifts": (0.0, 0.0, float("nan"), 0.0)}, {"edge": "up"},
    {"stop": float("inf")}, {"load": "abc"},
], ids=lambda change: "-".join(f"{name}={value}" for name, value in change.items()))
def test_a_bad_field_raises(tmp_path, change):
    with pytest.raises(CavminError, match="ramp 1"):
        ramps.run("inv_2", state_of("inv_2"), [GOOD, replace(GOOD, **change)], tmp_path)
    assert not list(tmp_path.iterdir())


def test_limits_themselves_pass():
    checked = ramps.checked_ramps(kit.read_cell("inv_2"), [replace(GOOD, start=0, shifts=[0, 0.05, -0.05, 0])])
    assert checked == [replace(GOOD, start=0.0, shifts=(0.0, 0.05, -0.05, 0.0))]


@pytest.mark.parametrize("given", [[], [(VDD, {})]], ids=["none", "not a ramp"])
def test_no_ramp_raises(given):
    with pytest.raises(CavminError, match="ramp"):
        ramps.checked_ramps(kit.read_cell("inv_2"), given)


def test_an_unknown_state_pin_raises(tmp_path):
    with pytest.raises(CavminError, match="no input B"):
        ramps.run("inv_2", ArcState("B", "Y", "negative_unate", ()), [GOOD], tmp_path)
    assert not list(tmp_path.iterdir())


# wrdata files

def waveform_text(time, volts_in, volts_out):
    return "".join(f" {t:.8e} {a:.8e} {y:.8e} \n" for t, a, y in zip(time, volts_in, volts_out))


def test_a_whole_file_reads(tmp_path):
    time = np.linspace(0, GOOD.stop, 11)
    path = tmp_path / "case0.txt"
    path.write_text(waveform_text(time, np.clip(time / GOOD.end, 0, 1) * VDD, VDD - np.clip(time / GOOD.end, 0, 1) * VDD))
    read_time, volts_in, _ = ramps.read(path, GOOD)
    np.testing.assert_allclose(read_time, time, rtol=1e-8)
    assert volts_in[0] == 0 and volts_in[-1] == VDD


@pytest.mark.parametrize("damage", [
    lambda time, volts: waveform_text(time, volts, volts).replace("0.00000000e+00", "zero", 1),
    lambda time, volts: waveform_text(time, volts, volts).replace("\n", " 1.0\n", 1),
    lambda time, volts: "".join(f" {t:.8e} {a:.8e} \n" for t, a in zip(time, volts)),
    lambda time, volts: waveform_text(time, volts, np.where(time > GOOD.end, np.nan, volts)),
    lambda time, volts: waveform_text(time[::-1], volts, volts),
    lambda time, volts: waveform_text(time[:-1], volts[:-1], volts[:-1]),
    lambda time, volts: waveform_text(time, VDD - volts, volts),
    lambda time, volts: waveform_text(time[:1], volts[:1], volts[:1]),
    lambda time, volts: "",
], ids=["word", "ragged", "columns", "nan", "backwards", "short", "other edge", "one row", "empty"])
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_a_garbled_file_raises(tmp_path, damage):
    time = np.linspace(0, GOOD.stop, 11)
    path = tmp_path / "case0.txt"
    path.write_text(damage(time, np.clip(time / GOOD.end, 0, 1) * VDD))
    with pytest.raises(CavminError):
        ramps.read(path, GOOD)


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(runner.RunFailed, match="no waveform"):
        ramps.read(tmp_path / "case0.txt", GOOD)


# ngspice

@pytest.fixture(scope="module")
def shifted(tmp_path_factory):
    """inv_2 at 0.70 V, A rising over 2 ns into 5 fF, with the NMOS at 0, +50 and -50 mV, beside the kit's own deck."""
    folder = tmp_path_factory.mktemp("ramps")
    cell = Characteriser("inv_2", "ntv", folder / "kit")
    thresholds = cell.thresholds
    slew = 2e-9 * (thresholds.upper_rise - thresholds.lower_rise) / thresholds.derate
    # windows long enough for either edge to settle at 5 fF
    cell.paces[LOAD, "rise"], cell.paces[LOAD, "fall"] = 3e-9, 35e-9
    for edge in ("rise", "fall"):
        cell.windows[LOAD, edge] = 6 * cell.paces[LOAD, edge]
    start, end, stop = cell.schedule(slew, "rise", cell.windows[LOAD, "rise"])
    step = max(cell.paces[LOAD, "rise"], (end - start) / 2) / 100
    runner.run_one(runner.Run(folder / "kit" / "run", cell.deck(cell.states[0], [(slew, LOAD)]), ("p0rise.txt",)))
    found = cell.read(folder / "kit" / "run", 0, cell.states[0], slew, LOAD, "rise")
    assert found is not None

    ramp = ramps.Ramp(VDD, nmos_shifts(0.0), LOAD, "rise", start, end, stop, step)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("CAVMIN_JOBS", "2")
        shifted_ramps = [replace(ramp, shifts=nmos_shifts(shift)) for shift in (0.0, 0.05, -0.05)]
        waveforms = ramps.run("inv_2", state_of("inv_2"), shifted_ramps, folder / "flat")
    return found[0], [falling_delay(waveform) for waveform in waveforms], end - start


def test_zero_shifts_give_the_kit_subcircuit_delay(shifted):
    kit_delay, delays, ramp = shifted
    assert ramp == pytest.approx(2e-9, rel=1e-9)
    assert delays[0] == pytest.approx(kit_delay, rel=0.005)


def test_a_positive_nmos_shift_slows_the_falling_output(shifted):
    _, (base, weaker, stronger), _ = shifted
    assert weaker > 1.02 * base
    assert stronger < base / 1.02


def test_ramps_run_without_compatibility_and_keep_its_waveforms(tmp_path):
    # ngspice's HSPICE compatibility costs time on these decks and must not change a waveform
    (plain,) = ramps.run("inv_2", state_of("inv_2"), [GOOD], tmp_path / "plain")
    assert "ngbehavior" not in (tmp_path / "plain" / "part0" / ".spiceinit").read_text()
    deck = (tmp_path / "plain" / "part0" / "deck.sp").read_text()
    runner.run_one(runner.Run(tmp_path / "compatible", deck, ("case0.txt",), compatible=True))
    assert "ngbehavior=hsa" in (tmp_path / "compatible" / ".spiceinit").read_text()
    compatible = ramps.read(tmp_path / "compatible" / "case0.txt", GOOD)
    for mine, theirs in zip(plain, compatible):
        np.testing.assert_allclose(mine, theirs, rtol=1e-6, atol=1e-12)


def test_a_file_with_cell_nets_reads_them_in_order(tmp_path):
    time = np.linspace(0, GOOD.stop, 11)
    volts_in = np.clip(time / GOOD.end, 0, 1) * VDD
    nets = np.stack([VDD - volts_in, 0.5 * volts_in + 0.01])
    path = tmp_path / "case0.txt"
    path.write_text("".join(f" {t:.8e} {a:.8e} {y:.8e} {b:.8e} {c:.8e} \n" for t, a, y, b, c in zip(time, volts_in, nets[0], *nets)))
    read_time, read_in, read_out, others = ramps.read(path, GOOD, 2)
    assert others.shape == (2, len(time))
    np.testing.assert_allclose(others, nets, rtol=1e-8, atol=1e-12)
    np.testing.assert_allclose(read_out, nets[0], rtol=1e-8, atol=1e-12)
    with pytest.raises(CavminError, match="expected 6 columns"):
        ramps.read(path, GOOD, 3)
    with pytest.raises(CavminError, match="expected 3 columns"):
        ramps.read(path, GOOD)


def test_deck_writes_the_cell_nets_after_the_output():
    subcircuit = kit.read_cell("nor3_1")
    ramp = ramps.Ramp(VDD, (0.0,) * len(subcircuit.devices), LOAD, "rise", 1e-9, 3e-9, 40e-9, 2e-11)
    deck = ramps.deck(subcircuit, state_of("nor3_1"), [ramp], "tt.spice", nets=["Y", "a_109_297#", "a_193_297#"])
    assert "wrdata case0.txt v(n_A) v(n_Y) v(n_Y) v(n_a_109_297#) v(n_a_193_297#)" in deck.splitlines()
