"""Bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")
    return path


# settling time

def test_settle_of_a_first_order_step():
    time = np.linspace(0, 20e-6, 20001)
    tau = 1e-6
    value = 1.2 * (1 - np.exp(-time / tau))
    # 2% band is reached at tau ln(50)
    assert measure.settle_time(time, value, 0, 1.2, 0.02) == pytest.approx(tau * np.log(50), rel=1e-3)


def test_settle_counts_from_the_start_given():
    time = np.linspace(0, 20e-6, 20001)
    value = np.where(time < 5e-6, 0.0, 1.2 * (1 - np.exp(-(time - 5e-6) / 1e-6)))
    assert measure.settle_time(time, value, 5e-6, 1.2, 0.01) == pytest.approx(1e-6 * np.log(100), rel=1e-3)


def test_settle_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 10e-6, 10001)
    early = np.where((time > 1e-6) & (time < 2e-6), 1.0, 1.2)
    early[time < 0.5e-6] = 0
    late = early.copy()
    late[(time > 6e-6) & (time < 7e-6)] = 1.4
    assert measure.settle_time(time, early, 0, 1.2, 0.02) == pytest.approx(2e-6, abs=2e-9)
    assert measure.settle_time(time, late, 0, 1.2, 0.02) == pytest.approx(7e-6, abs=2e-9)


def test_settle_is_none_when_never_inside():
    time = np.linspace(0, 10e-6, 101)
    value = np.full_like(time, 1.0)
    assert measure.settle_time(time, value, 0, 1.2, 0.02) is None


def test_settle_against_a_dead_final_value_fails():
    assert measure.main(["settle", "unused", "--start", "0", "--final-table", "unused", "--window", "1", "2",
                         "--tolerance", "0.02", "--name", "x"]) == 1


def test_settle_cli_reports_microseconds(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 2001)
    value = 1.2 * (1 - np.exp(-time / 2e-6))
    table = write(tmp_path / "v.txt", zip(time, value))
    final = write(tmp_path / "f.txt", [(1.2, 1.2)])
    assert measure.main(["settle", str(table), "--start", "0", "--final-table", str(final), "--window", "1.1", "1.3",
                         "--tolerance", "0.02", "--name", "settle_us"]) == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    assert figure == pytest.approx(2 * np.log(50), rel=2e-3)


def test_settle_cli_refuses_a_final_value_outside_its_window(tmp_path):
    table = write(tmp_path / "v.txt", [(0, 0), (1e-6, 0)])
    final = write(tmp_path / "f.txt", [(0.0, 0.0)])
    assert measure.main(["settle", str(table), "--start", "0", "--final-table", str(final), "--window", "1.1", "1.3",
                         "--tolerance", "0.02", "--name", "settle_us"]) == 1


def test_settle_cli_checks_each_required_value(tmp_path):
    table = write(tmp_path / "v.txt", [(0, 1.2), (1e-6, 1.2)])
    final = write(tmp_path / "f.txt", [(1.2, 1.2)])
    stuck = write(tmp_path / "s.txt", [(1.5, 1.5)])
    assert measure.main(["settle", str(table), "--start", "0", "--final-table", str(final), "--window", "1.1", "1.3",
                         "--tolerance", "0.02", "--require", str(stuck), "0", "0.2", "--name", "settle_us"]) == 1


def test_settle_cli_reports_a_large_figure_when_never_settled(tmp_path, capsys):
    table = write(tmp_path / "v.txt", [(0, 0), (30e-6, 0.5)])
    final = write(tmp_path / "f.txt", [(1.2, 1.2)])
    assert measure.main(["settle", str(table), "--start", "0", "--final-table", str(final), "--window", "1.1", "1.3",
                         "--tolerance", "0.02", "--name", "settle_us"]) == 0
    assert float(capsys.readouterr().out.splitlines()[-1].split("=")[1]) > 30


# undershoot

def test_undershoot_of_a_known_dip():
    time = np.linspace(0, 40e-6, 40001)
    value = 1.2 - 0.1 * np.exp(-((time - 21e-6) / 0.3e-6) ** 2)
    assert measure.undershoot(time, value, 20e-6, 10e-6) == pytest.approx(0.1, rel=1e-3)


def test_undershoot_ignores_an_overshoot_and_a_dip_before_the_step():
    time = np.linspace(0, 40e-6, 40001)
    value = 1.2 + 0.2 * np.exp(-((time - 21e-6) / 0.3e-6) ** 2) - 0.3 * np.exp(-((time - 10e-6) / 0.3e-6) ** 2)
    assert measure.undershoot(time, value, 20e-6, 10e-6) == pytest.approx(0.0, abs=1e-6)


def test_undershoot_picks_the_deeper_of_two_dips_in_either_order():
    time = np.linspace(0, 40e-6, 40001)
    first = 1.2 - 0.05 * np.exp(-((time - 21e-6) / 0.2e-6) ** 2) - 0.12 * np.exp(-((time - 25e-6) / 0.2e-6) ** 2)
    second = 1.2 - 0.12 * np.exp(-((time - 21e-6) / 0.2e-6) ** 2) - 0.05 * np.exp(-((time - 25e-6) / 0.2e-6) ** 2)
    assert measure.undershoot(time, first, 20e-6, 10e-6) == pytest.approx(0.12, rel=1e-3)
    assert measure.undershoot(time, second, 20e-6, 10e-6) == pytest.approx(0.12, rel=1e-3)


def test_undershoot_needs_the_step_inside_the_run():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.undershoot(time, np.ones_like(time), 20e-6, 5e-6)


# overshoot on the rising step and on release

def bump(time, at, height, width=0.2e-6):
    return height * np.exp(-((time - at) / width) ** 2)


def test_overshoot_of_a_known_rise():
    time = np.linspace(0, 60e-6, 60001)
    value = 1.2 + bump(time, 20.8e-6, 0.139)
    assert measure.overshoot(time, value, 20e-6, 2e-6) == pytest.approx(0.139, rel=1e-3)


def test_overshoot_ignores_a_dip_and_rises_outside_its_window():
    time = np.linspace(0, 60e-6, 60001)
    value = (1.2 - bump(time, 20.8e-6, 0.1) + bump(time, 10e-6, 0.3) + bump(time, 23e-6, 0.3)
             + bump(time, 40.5e-6, 0.3))
    assert measure.overshoot(time, value, 20e-6, 2e-6) == pytest.approx(0.0, abs=1e-6)


def test_overshoot_picks_the_higher_of_two_rises_in_either_order():
    time = np.linspace(0, 60e-6, 60001)
    first = 1.2 + bump(time, 20.8e-6, 0.05) + bump(time, 21.6e-6, 0.12)
    second = 1.2 + bump(time, 20.8e-6, 0.12) + bump(time, 21.6e-6, 0.05)
    assert measure.overshoot(time, first, 20e-6, 2e-6) == pytest.approx(0.12, rel=1e-3)
    assert measure.overshoot(time, second, 20e-6, 2e-6) == pytest.approx(0.12, rel=1e-3)


def test_release_peak_is_taken_from_the_final_level():
    time = np.linspace(0, 60e-6, 60001)
    value = np.where(time < 40e-6, 1.19, 1.21) + bump(time, 41e-6, 0.13) + bump(time, 21e-6, 0.3)
    assert measure.release_peak(time, value, 40e-6) == pytest.approx(0.13, rel=1e-3)


def test_release_peak_picks_the_higher_of_two_rises_in_either_order():
    time = np.linspace(0, 60e-6, 60001)
    first = 1.2 + bump(time, 41e-6, 0.04) + bump(time, 45e-6, 0.11)
    second = 1.2 + bump(time, 41e-6, 0.11) + bump(time, 45e-6, 0.04)
    assert measure.release_peak(time, first, 40e-6) == pytest.approx(0.11, rel=1e-3)
    assert measure.release_peak(time, second, 40e-6) == pytest.approx(0.11, rel=1e-3)


def test_overshoot_needs_the_step_inside_the_run():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.overshoot(time, np.ones_like(time), 20e-6, 2e-6)


@pytest.mark.parametrize("release", [70e-6, 59.5e-6, -1e-6])
def test_release_peak_needs_a_settled_end_after_the_release(release):
    time = np.linspace(0, 60e-6, 601)
    with pytest.raises(measure.MeasureError, match="no settled end"):
        measure.release_peak(time, np.ones_like(time), release)


def test_overshoot_cli_reports_both_figures_in_millivolts(tmp_path, capsys):
    time = np.linspace(0, 60e-6, 30001)
    value = np.where(time < 40e-6, 1.2, 1.205) + bump(time, 20.8e-6, 0.139) + bump(time, 40.6e-6, 0.137)
    table = write(tmp_path / "vout.txt", zip(time, value))
    assert measure.main(["overshoot", str(table), "--step", "20e-6", "--window", "2e-6",
                         "--name", "overshoot_mv"]) == 0
    assert measure.main(["release", str(table), "--release", "40e-6", "--name", "release_mv"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("overshoot_mv = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(139.0, abs=0.2)
    assert lines[1].startswith("release_mv = ")
    assert float(lines[1].split("=")[1]) == pytest.approx(137.0, abs=0.2)


@pytest.mark.parametrize("command", [["overshoot", "--step", "20e-6", "--window", "2e-6"], ["release", "--release", "40e-6"]])
def test_overshoot_cli_fails_on_a_missing_or_garbled_table(tmp_path, command):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2\n20e-6 1.2\n20.5e-6 overflow\n")
    for table in (tmp_path / "absent.txt", garbled):
        assert measure.main([command[0], str(table), *command[1:], "--name", "x"]) == 1


# peak above a DC value, and lowest value in a window

def test_peak_above_a_final_value_from_elsewhere():
    time = np.linspace(0, 100e-6, 100001)
    value = 0.9 + 0.3 * (time > 70e-6) + bump(time, 72e-6, 0.025) + bump(time, 40e-6, 0.2)
    assert measure.peak_above(time, value, 70e-6, 1.2) == pytest.approx(0.025, rel=1e-3)


def test_peak_above_picks_the_higher_of_two_rises_in_either_order():
    time = np.linspace(0, 100e-6, 100001)
    first = 1.2 + bump(time, 72e-6, 0.01) + bump(time, 80e-6, 0.03)
    second = 1.2 + bump(time, 72e-6, 0.03) + bump(time, 80e-6, 0.01)
    assert measure.peak_above(time, first, 70e-6, 1.2) == pytest.approx(0.03, rel=1e-3)
    assert measure.peak_above(time, second, 70e-6, 1.2) == pytest.approx(0.03, rel=1e-3)


def test_peak_above_is_zero_for_an_output_that_stays_below():
    time = np.linspace(0, 100e-6, 1001)
    assert measure.peak_above(time, 1.1 + 0 * time, 70e-6, 1.2) == 0.0


def test_lowest_of_a_known_dip_in_its_window():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.2 - 0.3 * ((time > 30e-6) & (time < 70e-6)) - bump(time, 31e-6, 0.04) - bump(time, 10e-6, 0.5)
    assert measure.lowest(time, value, 30e-6, 70e-6) == pytest.approx(0.86, rel=1e-3)


@pytest.mark.parametrize("window", [(30e-6, 120e-6), (-1e-6, 10e-6), (50e-6, 40e-6)])
def test_lowest_needs_its_window_inside_the_run(window):
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.lowest(time, np.ones_like(time), *window)


def test_peak_and_lowest_cli(tmp_path, capsys):
    time = np.linspace(0, 100e-6, 50001)
    value = 1.2 - 0.3 * ((time > 30e-6) & (time < 70e-6)) + bump(time, 75e-6, 0.021)
    table = write(tmp_path / "vout.txt", zip(time, value))
    final = write(tmp_path / "final.txt", [(0, 1.2)])
    assert measure.main(["peak", str(table), "--start", "70e-6", "--final-table", str(final),
                         "--window", "1.08", "1.32", "--name", "overshoot_mv"]) == 0
    assert measure.main(["lowest", str(table), "--from", "30e-6", "--to", "70e-6", "--name", "entry_min_v"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert float(lines[0].split("=")[1]) == pytest.approx(21.0, abs=0.1)
    assert float(lines[1].split("=")[1]) == pytest.approx(0.9, abs=1e-4)


def test_undershoot_cli_checks_each_required_flag(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    table = write(tmp_path / "vout.txt", zip(time, 0.9 + 0 * time))
    entered = write(tmp_path / "entered.txt", [(0, 1)])
    missed = write(tmp_path / "missed.txt", [(0, 0)])
    command = ["undershoot", str(table), "--step", "60e-6", "--window", "20e-6", "--name", "x"]
    assert measure.main(command + ["--require", str(entered), "0.5", "1.5"]) == 0
    assert measure.main(command + ["--require", str(missed), "0.5", "1.5"]) == 1
    assert measure.main(command + ["--require", str(tmp_path / "absent.txt"), "0.5", "1.5"]) == 1


def test_peak_cli_fails_on_a_final_value_outside_its_window_or_a_garbled_table(tmp_path):
    time = np.linspace(0, 100e-6, 101)
    table = write(tmp_path / "vout.txt", zip(time, 1.2 + 0 * time))
    dead = write(tmp_path / "dead.txt", [(0, 0.02)])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1.2\n50e-6 nan-ish\n")
    assert measure.main(["peak", str(table), "--start", "70e-6", "--final-table", str(dead),
                         "--window", "1.08", "1.32", "--name", "x"]) == 1
    assert measure.main(["lowest", str(garbled), "--from", "0", "--to", "50e-6", "--name", "x"]) == 1


# phase margin

def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 1601)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6)
    margin, crossing = measure.phase_margin(frequency, loop)
    # Closed-form crossing of a two-pole loop, from |T| = 1
    first, second, gain = 100.0, 1e6, 1e4
    squares = first**2 + second**2
    exact = np.sqrt((-squares + np.sqrt(squares**2 + 4 * (gain**2 - 1) * first**2 * second**2)) / 2)
    assert crossing == pytest.approx(exact, rel=5e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(exact / 100) + np.arctan(exact / 1e6)), abs=0.3)


def test_phase_margin_sees_a_third_pole():
    frequency = np.logspace(1, 9, 1601)
    loop = two_pole_loop(frequency, 1e4, 100.0, 1e6) / (1 + 1j * frequency / 1e6)
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 45


def test_phase_margin_refuses_an_inverted_loop():
    frequency = np.logspace(1, 9, 801)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -two_pole_loop(frequency, 1e4, 100.0, 1e6))


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(1, 3, 201)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1e4, 1e6, 1e7))


# supply rejection and drift

def test_rejection_of_a_known_ratio():
    frequency = np.logspace(2, 7, 501)
    ratio = 0.01 * (1 + 1j * frequency / 1e5)
    assert measure.rejection_db(frequency, ratio, 1e4) == pytest.approx(40 - 10 * np.log10(1.01), abs=0.01)


def test_drift_box_method():
    temperature = np.arange(-40, 86, 5.0)
    value = 1.2 * (1 + 50e-6 * (temperature - 27))
    assert measure.drift_ppm(temperature, value) == pytest.approx(50, rel=2e-3)
    assert measure.drift_ppm(temperature, value[::-1]) == pytest.approx(50, rel=2e-3)


def test_drift_of_a_curved_output_uses_its_extremes():
    temperature = np.arange(-40, 86, 5.0)
    value = 0.6 + 1e-6 * (temperature - 20) ** 2
    expected = (value.max() - value.min()) / (value.mean() * 125) * 1e6
    assert measure.drift_ppm(temperature, value) == pytest.approx(expected)


# input tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such table"):
        measure.read_table(tmp_path / "absent.txt", [0, 1])


@pytest.mark.parametrize("text, columns, message", [
    ("0 1.2\n1e-6 nonsense\n", [0, 1], "not a row of numbers"),
    ("0 1.2 3\n1e-6 1.2\n", [0, 2], "columns"),
    ("", [0, 1], "fewer than"),
    ("0 1.2\n1e-6 nan\n", [0, 1], "not finite"),
])
def test_garbled_table_fails(tmp_path, text, columns, message):
    table = tmp_path / "table.txt"
    table.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(table, columns)


def test_loop_cli_fails_on_a_missing_table(tmp_path):
    assert measure.main(["loop", str(tmp_path / "absent.txt")]) == 1
