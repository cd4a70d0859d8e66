import numpy as np
import pytest

from guasar import dac_linearity
from guasar.dac_linearity import GROUPS, WEIGHTS, LinearityError

UNIT = 133e-15
VREF = 1.2


def ideal():
    return dict(zip(GROUPS, [weight * UNIT for weight in WEIGHTS * 2]))


def shifted(group, units):
    caps = ideal()
    caps[group] += units * UNIT
    return caps


def write(path, side_p, side_n, skip=None, extra=""):
    lines = [f"{side} {group} {caps[group] * 1e15:.6f}" for side, caps in (("p", side_p), ("n", side_n))
             for group in GROUPS if (side, group) != skip]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_ideal_arrays_give_the_floor_transfer():
    lsb = 2 * VREF / 1024
    vd = (np.arange(-512, 512) + 0.5) * lsb
    assert np.array_equal(dac_linearity.convert(vd, ideal(), ideal(), VREF), np.arange(1024))
    dnl, inl = dac_linearity.linearity(ideal(), ideal(), VREF)
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("units", [0.5, -0.5])
def test_half_unit_on_the_largest_group(side, units):
    # the 64-unit group of one side steps by vref/2, so half a unit too much is half an LSB at its code edges
    caps = {"p": ideal(), "n": ideal()}
    caps[side] = shifted("h1", units)
    dnl, _ = dac_linearity.linearity(caps["p"], caps["n"], VREF)
    assert abs(dac_linearity.worst(dnl)) == pytest.approx(0.5, abs=0.02)


def test_parasitic_sets_no_dnl():
    dnl, inl = dac_linearity.linearity(ideal(), ideal(), VREF, parasitic=300e-15)
    assert np.max(np.abs(dnl)) < 0.01
    assert np.max(np.abs(inl)) < 0.01


def test_group_errors_against_their_share():
    errors = dac_linearity.group_errors(shifted("l3", 1.0))
    unit = 257 / 256
    assert errors["l3"] == pytest.approx((17 - 16 * unit) / unit)
    assert errors["h1"] == pytest.approx((64 - 64 * unit) / unit)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_in_both_orders(values, expected):
    assert dac_linearity.worst(values) == expected


def test_reads_both_sides(tmp_path):
    caps = dac_linearity.read_caps(write(tmp_path / "caps.txt", shifted("h2", 0.25), ideal()))
    assert caps["p"]["h2"] == pytest.approx(32.25 * UNIT * 1e15)
    assert caps["n"]["l8"] == pytest.approx(UNIT * 1e15)


@pytest.mark.parametrize("skip, extra", [(("n", "l5"), ""), (None, "p h1 8512.0\n"), (None, "p h9 100\n"),
                                         (None, "p h3 nan\n"), (None, "p h3 two\n"), (None, "p h3\n")])
def test_bad_inputs_fail(tmp_path, skip, extra):
    path = write(tmp_path / "caps.txt", ideal(), ideal(), skip=skip, extra=extra)
    with pytest.raises(LinearityError):
        dac_linearity.read_caps(path)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert dac_linearity.main() == 1


def test_missing_reference_fails(tmp_path, monkeypatch):
    write(tmp_path / "caps.txt", ideal(), ideal())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    assert dac_linearity.main() == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "caps.txt", shifted("h1", 0.5), ideal())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    assert dac_linearity.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["dnl_lsb"]) == pytest.approx(0.5, abs=0.02)
    assert len(figures) == 18
