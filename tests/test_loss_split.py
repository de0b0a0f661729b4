import numpy as np
import pytest

from tools import loss_split

CORE = """.subckt hyaquad_core en drv0 ph0
+ trim3_0 trim3_1 trim3_2 trim3_3 vdd vss
xbias en vbn vbp vdd vss hyaquad_bias
xdrv0 ph1 drv0 en hold vbn vbp vdd vss hyaquad_driver
xclamp0 ph0 ph2 vdd vss hyaquad_clamp
xbank0 ph0 a b c d vdd vss hyaquad_bank
.ends hyaquad_core
"""


def test_split_core_moves_each_class_to_its_supply():
    text = loss_split.split_core(CORE).splitlines()
    assert text[1].endswith("vdd vss vdd_driver vdd_clamp vdd_bias")
    assert "vdd_bias vss hyaquad_bias" in text[2]
    assert "vdd_driver vss hyaquad_driver" in text[3]
    assert "vdd_clamp vss hyaquad_clamp" in text[4]
    # banks stay on the main supply
    assert text[5].endswith("vdd vss hyaquad_bank")


def test_split_core_fails_on_an_unexpected_pin_order():
    with pytest.raises(ValueError):
        loss_split.split_core(CORE.replace("vbp vdd vss hyaquad_driver", "vbp vss vdd hyaquad_driver"))


def synthetic(vdd=1.2, freq=7e6, amplitude=0.6, current=0.4e-3, cycles=30):
    t = np.linspace(0, cycles / freq, cycles * 400 + 1)
    data = {"time": t}
    for k in range(4):
        angle = 2 * np.pi * freq * t - k * np.pi / 2
        data[f"v(ph{k})"] = vdd / 2 + amplitude * np.sin(angle)
        data[f"v(drv{k})"] = np.full(t.size, vdd / 2)
        data[f"i(l.xboard{k}.lind)"] = current * np.sin(angle)
    # supplies deliver: drivers 500 uW, clamps return 100 uW, bias 10 uW, rest 2 uW
    for name, watts in {"vdd_driver": 500e-6, "vdd_clamp": -100e-6, "vdd_bias": 10e-6}.items():
        data[f"i(v{name})"] = np.full(t.size, -watts / vdd)
    data["i(vdd)"] = np.full(t.size, -2e-6 / vdd)
    data["i(vmid)"] = np.zeros(t.size)
    return data


def test_split_of_known_powers():
    rows, freq = loss_split.split(synthetic(), 1.2, 50.0)
    assert freq == pytest.approx(7e6, rel=1e-4)
    # four sines of 0.6 V into 5 kOhm: 36 uW each
    assert rows["load"] == pytest.approx(4 * 0.36 / 2 / 5000, rel=1e-3)
    # 0.4 mA peak in 50 Ohm: 4 uW each
    assert rows["inductor series resistance"] == pytest.approx(4 * 50 * 0.4e-3 ** 2 / 2, rel=1e-3)
    # drain at mid-rail: 0.6 V times a sine averages to zero into the tank
    assert rows["drivers: channel, crossover and drain switching"] == pytest.approx(500e-6, rel=1e-3)
    assert rows["bias reference"] == pytest.approx(10e-6, rel=1e-6)
    assert rows["total from the supplies"] == pytest.approx(412e-6, rel=1e-6)
    assert rows["efficiency %"] == pytest.approx(100 * 144e-6 / 412e-6, rel=1e-3)


def test_split_fails_on_a_missing_column():
    data = synthetic()
    del data["i(vvdd_bias)"]
    with pytest.raises(KeyError):
        loss_split.split(data, 1.2, 50.0)
