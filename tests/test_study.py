import math

import numpy as np
import pytest

from cavmin import CavminError, kit, study


def test_distribution_by_hand():
    found = study.distribution([0.1, 0.2, 0.3, 0.4, 0.5])
    # mean 300 mV, sample sigma sqrt(0.025) V; numpy's linear quantiles of five points step 25 % at a time
    assert found[:2] == pytest.approx([300.0, 1e3 * math.sqrt(0.025)])
    assert found[2:] == pytest.approx([120.0, 200.0, 300.0, 400.0, 480.0, 500.0])


@pytest.mark.parametrize("values", [[0.1], [0.1, math.nan], [[0.1, 0.2]], []])
def test_a_garbled_distribution_raises(values):
    with pytest.raises(CavminError):
        study.distribution(values)


def test_spreads_take_each_device_kind_apart():
    devices = kit.read_cell("inv_2").devices
    pairs = np.zeros((4, 2, len(devices)))
    kinds = np.array([kit.DEVICES.index(device.model) for device in devices])
    pairs[:, :, kinds == 0] = np.array([1.0, -1.0, 1.0, -1.0])[:, None, None] * 0.01
    pairs[:, :, kinds == 1] = np.array([2.0, -2.0, 2.0, -2.0])[:, None, None] * 0.01
    nfet, pfet = study.spreads("inv_2", pairs)
    count = pairs[:, :, kinds == 0].size
    assert nfet == pytest.approx(10.0 * math.sqrt(count / (count - 1)))
    assert pfet == pytest.approx(20.0 * math.sqrt(count / (count - 1)))
