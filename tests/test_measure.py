import math

import numpy as np
import pytest

from guasar import adc_post, measure

VDD = 1.8
VREF = 1.2
LSB = 2 * VREF / 1024


def record(path, codes, vds, shift=0.0, release=0.3e-6, tamper=None):
    """A synthetic adc record: one conversion a microsecond, codes on dout at each dvalid pulse."""
    time = np.arange(0, 0.3e-6 + len(codes) * 1e-6 + 1e-6, 1e-9)
    columns = {name: np.zeros_like(time) for name in adc_post.NAMES}
    columns["time"] = time
    columns["pd"] = np.where(time < release, VDD, 0.0)
    columns["vrefs"][:] = VREF
    columns["topp"][:] = columns["topn"][:] = VREF / 2
    for index, (code, vd) in enumerate(zip(codes, vds)):
        begin = 0.5e-6 + index * 1e-6
        tracking = (time >= begin) & (time < begin + 0.3e-6)
        columns["smp"][tracking] = VDD
        window = (time >= begin - 0.2e-6) & (time < begin + 0.4e-6)
        columns["sinp"][window] = VREF / 2 + vd / 2
        columns["sinn"][window] = VREF / 2 - vd / 2
        for step in range(10):
            edge = begin + 0.3e-6 + 31e-9 + step * 62.5e-9
            columns["clkc"][(time >= edge) & (time < edge + 31e-9)] = VDD
            moved = (time >= edge - 20e-9) & (time < begin + 1e-6)
            columns["topp"][moved] = VREF / 2 + shift * (step + 1) / 10
        valid = begin + 0.95e-6
        columns["dvalid"][(time >= valid) & (time < valid + 62.5e-9)] = VDD
        for bit in range(10):
            columns[f"dout{bit}"][time >= valid] = VDD * ((code >> bit) & 1)
    columns["iavdd"][:] = -100e-6
    columns["ivref"][:] = -20e-6
    if tamper:
        tamper(columns)
    data = np.column_stack([column for name in adc_post.NAMES for column in (time, columns[name])])
    np.savetxt(path, data)
    return path


def test_ideal_code_floor_and_clip():
    assert measure.ideal_code(0.5 * LSB, VREF) == 512
    assert measure.ideal_code(-0.5 * LSB, VREF) == 511
    assert measure.ideal_code(-486.5 * LSB, VREF) == 25
    assert measure.ideal_code(486.5 * LSB, VREF) == 998
    assert measure.ideal_code(2 * VREF, VREF) == 1023
    assert measure.ideal_code(-2 * VREF, VREF) == 0


def test_codes_and_error_from_a_known_record(tmp_path):
    vds = [-486.5 * LSB, 51.5 * LSB, 486.5 * LSB]
    ideal = [measure.ideal_code(vd, VREF) for vd in vds]
    path = record(tmp_path / "adc.txt", [ideal[0], ideal[1] + 3, ideal[2] - 1], vds)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    found = measure.conversions(columns, VDD, VREF)
    assert [item["code"] for item in found] == [ideal[0], ideal[1] + 3, ideal[2] - 1]
    assert [item["ideal"] for item in found] == ideal
    assert measure.code_error(found) == 3


def test_wake_time_skips_a_bad_first_code(tmp_path):
    vds = [-486.5 * LSB, 51.5 * LSB]
    ideal = [measure.ideal_code(vd, VREF) for vd in vds]
    path = record(tmp_path / "adc.txt", [ideal[0] + 5, ideal[1]], vds, release=0.3e-6)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    found = measure.conversions(columns, VDD, VREF)
    # first dvalid at 1.45 us is 5 LSB off, the second at 2.45 us is good
    assert measure.wake_time(columns, found, VDD) == pytest.approx(2.45e-6 - 0.3e-6, abs=2e-9)


def test_common_mode_shift_reads_ninth_evaluation(tmp_path):
    vds = [0.5 * LSB]
    path = record(tmp_path / "adc.txt", [512], vds, shift=4e-3)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    # the common mode is half the topp move; the ninth evaluation sees 9/10 of 4 mV on topp
    assert measure.common_mode_shift(columns, VDD) == pytest.approx(0.5 * 0.9 * 4e-3, rel=1e-3)


def test_common_mode_shift_takes_the_worst_sign_either_way(tmp_path):
    for shift in (3e-3, -3e-3):
        path = record(tmp_path / f"adc{shift}.txt", [512], [0.5 * LSB], shift=shift)
        columns = measure.read_wrdata(path, adc_post.NAMES)
        assert measure.common_mode_shift(columns, VDD) == pytest.approx(1.35e-3, rel=1e-3)


def evaluation(index, step):
    return 0.5e-6 + index * 1e-6 + 0.3e-6 + 31e-9 + step * 62.5e-9


def test_top_settling_reads_a_ramp_inside_an_evaluation(tmp_path):
    for size in (2e-3, -2e-3):
        def ramp(columns):
            time = columns["time"]
            edge = evaluation(0, 3)
            inside = (time >= edge) & (time < edge + 31e-9)
            columns["topp"][inside] += size * (time[inside] - edge) / 31e-9
        path = record(tmp_path / f"adc{size}.txt", [512], [0.5 * LSB], tamper=ramp)
        columns = measure.read_wrdata(path, adc_post.NAMES)
        # the ramp starts at the rising edge and is read 1 ns before the falling one, 30 ns on
        assert measure.top_settling(columns, VDD) == pytest.approx(2e-3 * 30 / 31, abs=2e-5)


def test_top_settling_catches_a_late_step_on_the_other_plate(tmp_path):
    def late(columns):
        time = columns["time"]
        edge = evaluation(1, 5)
        columns["topn"][(time >= edge + 10e-9) & (time < edge + 40e-9)] += 3e-3
    path = record(tmp_path / "adc.txt", [512, 512], [0.5 * LSB, 0.5 * LSB], tamper=late)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    assert measure.top_settling(columns, VDD) == pytest.approx(3e-3, rel=1e-3)


def test_top_settling_skips_the_edge_kick_but_not_a_late_step(tmp_path):
    def kick(columns):
        time = columns["time"]
        edge = evaluation(0, 4)
        columns["topp"][(time >= edge - 0.2e-9) & (time < edge + 0.3e-9)] += 1e-3
    path = record(tmp_path / "kick.txt", [512], [0.5 * LSB], tamper=kick)
    assert measure.top_settling(measure.read_wrdata(path, adc_post.NAMES), VDD) == 0

    def settling(columns):
        time = columns["time"]
        edge = evaluation(0, 4)
        columns["topn"][(time >= edge - 5e-9) & (time < edge + 2e-9)] -= 1e-3
    path = record(tmp_path / "settling.txt", [512], [0.5 * LSB], tamper=settling)
    assert measure.top_settling(measure.read_wrdata(path, adc_post.NAMES), VDD) == pytest.approx(1e-3, rel=1e-3)


def test_top_settling_needs_ten_evaluations(tmp_path):
    def silent(columns):
        columns["clkc"][:] = 0
    path = record(tmp_path / "adc.txt", [512], [0.5 * LSB], tamper=silent)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    assert measure.top_settling(measure.read_wrdata(record(tmp_path / "good.txt", [512], [0.5 * LSB]), adc_post.NAMES), VDD) == 0
    with pytest.raises(measure.MeasureError):
        measure.top_settling(columns, VDD)


def test_average_current_sign_and_window():
    time = np.linspace(0, 2e-6, 2001)
    current = np.where(time < 1e-6, -10e-6, -30e-6)
    assert measure.average_current(time, current, 1e-6, 2e-6) == pytest.approx(30e-6, rel=1e-3)
    assert measure.average_current(time, current, 0.5e-6, 1.5e-6) == pytest.approx(20e-6, rel=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.average_current(time, current, 1e-6, 3e-6)


def test_crossings_follow_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(measure.crossings(time, values, 0.5)) == [0.5, 2.5]
    assert list(measure.crossings(time, values, 0.5, rising=False)) == [1.5]


def test_a_bit_between_the_rails_fails(tmp_path):
    def half(columns):
        columns["dout3"][:] = VDD / 2
    path = record(tmp_path / "adc.txt", [512], [0.5 * LSB], tamper=half)
    columns = measure.read_wrdata(path, adc_post.NAMES)
    with pytest.raises(measure.MeasureError):
        measure.conversions(columns, VDD, VREF)


def test_truncated_and_missing_records_fail(tmp_path):
    path = record(tmp_path / "adc.txt", [512], [0.5 * LSB])
    lines = path.read_text().splitlines()
    (tmp_path / "cut.txt").write_text("\n".join(lines[:100] + [lines[100][: len(lines[100]) // 2]]))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "cut.txt", adc_post.NAMES)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", adc_post.NAMES)
    (tmp_path / "word.txt").write_text(lines[0].replace(lines[0].split()[3], "nan") + "\n" + lines[1] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "word.txt", adc_post.NAMES)


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    vds = [-486.5, -306.5, -101.5, 51.5, 256.5, 486.5]
    vds = [value * LSB for value in vds]
    ideal = [measure.ideal_code(vd, VREF) for vd in vds]
    record(tmp_path / "adc.txt", ideal, vds)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    (tmp_path / "power.txt").write_text("total_power_w = 9e-06\nvdd_v = 1.8\ncurrent_ua = 5.0\n")
    monkeypatch.setattr(adc_post, "SEQUENCER_POWER", tmp_path / "power.txt")
    adc_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code_error_lsb"] == "0"
    assert float(printed["wake_us"]) == pytest.approx(1.15, abs=0.01)
    assert float(printed["settling_lsb"]) == 0
    assert float(printed["iavg_analog_ua"]) == pytest.approx(120, rel=1e-3)
    assert math.isclose(float(printed["iavdd_ua"]), 100, rel_tol=1e-3)
    assert float(printed["iavg_ua"]) == pytest.approx(125, rel=1e-3)


def test_post_script_fails_without_the_sequencer_power_report(tmp_path, monkeypatch):
    vds = [value * LSB for value in [-486.5, -306.5, -101.5, 51.5, 256.5, 486.5]]
    record(tmp_path / "adc.txt", [measure.ideal_code(vd, VREF) for vd in vds], vds)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(adc_post, "SEQUENCER_POWER", tmp_path / "absent.txt")
    with pytest.raises(measure.MeasureError):
        adc_post.main()


def test_read_figures_takes_named_numbers(tmp_path):
    path = tmp_path / "report.txt"
    path.write_text("# flow\ncurrent_ua = 4.25\nvdd_v = 1.8\n")
    assert measure.read_figures(path, ["vdd_v", "current_ua"]) == {"vdd_v": 1.8, "current_ua": 4.25}


@pytest.mark.parametrize("text", ["vdd_v = 1.8\n", "current_ua = 4\ncurrent_ua = 5\n", "current_ua = four\n",
                                  "current_ua 4\n", "current_ua = nan\n"])
def test_read_figures_fails_on_a_missing_twice_given_or_garbled_figure(tmp_path, text):
    path = tmp_path / "report.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_figures(path, ["current_ua"])


def test_post_script_fails_on_too_few_conversions(tmp_path, monkeypatch):
    record(tmp_path / "adc.txt", [512, 512], [0.5 * LSB, 0.5 * LSB])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(measure.MeasureError):
        adc_post.main()
