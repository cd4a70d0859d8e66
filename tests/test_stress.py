import numpy as np
import pytest

from guasar import adc_post, measure, stress
from tests.test_measure import LSB, record

CASE = "tests/cases/stress_pair.spice"
TIME = np.linspace(0, 1e-6, 101)


def quiet():
    return {name: np.zeros_like(TIME) for name in ("a", "b", "c", "top", "bottom")}


def test_reads_the_devices_and_skips_the_capacitor():
    ports, devices = stress.read_subcircuit(CASE, "pair")
    assert ports == ["a", "b", "c", "top", "bottom"]
    assert [(item.name, item.drain, item.gate, item.source, item.body, item.pmos) for item in devices] == [
        ("xn", "a", "b", "c", "bottom", False), ("xp", "c", "a", "top", "top", True)]


def test_known_answer_for_each_pair():
    _, devices = stress.read_subcircuit(CASE, "pair")
    voltages = {"a": 1.0, "b": 2.5, "c": 0.2, "top": 1.9, "bottom": -0.1}
    nmos = stress.terminal_voltages(devices[0], voltages)
    assert nmos["ds"] == pytest.approx(0.8)
    assert nmos["gs"] == pytest.approx(2.3)
    assert nmos["gd"] == pytest.approx(1.5)
    # body against the lower channel terminal of the nmos
    assert nmos["bs"] == pytest.approx(-0.3)
    pmos = stress.terminal_voltages(devices[1], voltages)
    # body against the higher channel terminal of the pmos
    assert pmos["bs"] == pytest.approx(0.0)
    assert pmos["gd"] == pytest.approx(0.8)
    worst = stress.worst(devices, {name: np.full_like(TIME, value) for name, value in voltages.items()}, TIME)
    assert worst[:3] == (pytest.approx(2.3), "xn", "gs")


@pytest.mark.parametrize("index", [0, 37, 100])
def test_worst_found_wherever_it_sits(index):
    _, devices = stress.read_subcircuit(CASE, "pair")
    voltages = quiet()
    voltages["top"][:] = 1.8
    voltages["a"][index] = -0.4
    volts, device, pair, when = stress.worst(devices, voltages, TIME)
    # the pmos gate at -0.4 V against its source on top at 1.8 V
    assert (volts, device, pair, when) == (pytest.approx(2.2), "xp", "gs", pytest.approx(TIME[index]))


@pytest.mark.parametrize("first, second", [(2.1, 1.7), (1.7, 2.1)])
def test_unequal_values_either_way(first, second):
    _, devices = stress.read_subcircuit(CASE, "pair")
    voltages = quiet()
    voltages["a"][10] = first
    voltages["c"][60] = -second
    voltages["top"][:] = 0.0
    volts, _, _, when = stress.worst(devices, voltages, TIME)
    assert volts == pytest.approx(max(first, second))
    assert when == pytest.approx(TIME[10] if first > second else TIME[60])


def test_missing_node_fails():
    _, devices = stress.read_subcircuit(CASE, "pair")
    voltages = quiet()
    del voltages["top"]
    with pytest.raises(measure.MeasureError):
        stress.worst(devices, voltages, TIME)


def test_not_a_number_fails():
    _, devices = stress.read_subcircuit(CASE, "pair")
    voltages = quiet()
    voltages["b"][5] = np.nan
    with pytest.raises(measure.MeasureError):
        stress.worst(devices, voltages, TIME)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("xn a b c bottom", "xn a b"),
    lambda text: text.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__diode_pw2nd_05v5"),
    lambda text: text.replace(".ends pair", ""),
    lambda text: text.replace("+ ad=0.29", "ad=0.29"),
    lambda text: text.replace(".subckt pair", ".subckt other"),
])
def test_garbled_subcircuit_fails(tmp_path, damage):
    path = tmp_path / "pair.spice"
    path.write_text(damage(open(CASE).read()))
    with pytest.raises(measure.MeasureError):
        stress.read_subcircuit(path, "pair")


def test_adc_record_saves_every_switch_node():
    ports, devices = stress.read_subcircuit(adc_post.SWITCH, "bootstrap_switch")
    nodes = {node for item in devices for node in (item.drain, item.gate, item.source, item.body)}
    assert nodes - set(ports) == set(adc_post.SWITCH_NODES)


def test_adc_post_finds_a_spike_on_either_switch(tmp_path):
    for switch, base in (("xswp", 0.0), ("xswn", 0.3)):
        def spike(columns):
            time = columns["time"]
            columns["avdd"][:] = 1.8
            columns[f"{switch}.gate"][(time > 1.2e-6) & (time < 1.201e-6)] = 1.8 + 2.05 + base
        path = record(tmp_path / f"{switch}.txt", [512], [0.5 * LSB], tamper=spike)
        columns = measure.read_wrdata(path, adc_post.NAMES)
        volts, device, pair, when = adc_post.switch_stress(columns)
        # the boosted gate against a switch node sitting at 0 V
        assert volts == pytest.approx(3.85 + base)
        assert device.startswith(switch)
        assert 1.2e-6 < when < 1.201e-6
