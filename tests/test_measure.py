import math

import numpy as np
import pytest

from vetsel import measure
from vetsel.measure import MeasureError


# EDGES

def ramp_wave():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.clip((time - 2e-9) / 1e-9, 0, 1) - np.clip((time - 6e-9) / 1e-9, 0, 1)
    return time, 1.8 * wave


def test_crossings_known_edges():
    time, wave = ramp_wave()
    assert measure.crossings(time, wave, 0.9, "rise") == pytest.approx([2.5e-9], abs=1e-12)
    assert measure.crossings(time, wave, 0.9, "fall") == pytest.approx([6.5e-9], abs=1e-12)


def test_crossings_rejects_unknown_edge():
    time, wave = ramp_wave()
    with pytest.raises(MeasureError):
        measure.crossings(time, wave, 0.9, "both")


def test_access_time_takes_worst_in_either_order():
    time = np.linspace(0, 20e-9, 2001)
    clock = 1.8 * np.clip((time - 1e-9) / 0.1e-9, 0, 1)
    fast = 1.8 * np.clip((time - 3e-9) / 0.1e-9, 0, 1)
    slow = 1.8 - 1.8 * np.clip((time - 5e-9) / 0.1e-9, 0, 1)
    outputs = {"dout0": fast, "dout1": slow}
    edges = [(0.0, "dout0", "rise"), (0.0, "dout1", "fall")]
    assert measure.access_time(time, clock, outputs, 1.8, edges) == pytest.approx(4.0e-9, abs=2e-12)
    assert measure.access_time(time, clock, outputs, 1.8, edges[::-1]) == pytest.approx(4.0e-9, abs=2e-12)


def test_access_time_fails_on_wrong_edge():
    time = np.linspace(0, 20e-9, 2001)
    clock = 1.8 * np.clip((time - 1e-9) / 0.1e-9, 0, 1)
    rising = 1.8 * np.clip((time - 3e-9) / 0.1e-9, 0, 1)
    with pytest.raises(MeasureError):
        measure.access_time(time, clock, {"dout0": rising}, 1.8, [(0.0, "dout0", "fall")])


def test_access_time_fails_on_missing_output():
    time, wave = ramp_wave()
    with pytest.raises(MeasureError):
        measure.access_time(time, wave, {}, 1.8, [(0.0, "dout0", "rise")])


# SUPPLY

def test_energy_of_constant_power():
    time = np.linspace(0, 10e-6, 101)
    assert measure.energy(time, np.full(101, 1.8), np.full(101, 2e-6)) == pytest.approx(36e-12)


def test_energy_rejects_unequal_arrays():
    with pytest.raises(MeasureError):
        measure.energy([0, 1, 2], [1, 1], [1, 1, 1])


def test_value_at_interpolates():
    time = np.array([0.0, 1e-6, 2e-6])
    assert measure.value_at(time, np.array([0.0, 10.0, 30.0]), 1.5e-6) == pytest.approx(20.0)


def test_value_at_fails_outside_the_record():
    with pytest.raises(MeasureError):
        measure.value_at(np.array([0.0, 1e-6]), np.array([0.0, 1.0]), 2e-6)


def ramp_with_step(step_at):
    # 0.18 V/us ramp from 0 to 10 us with a 0.5 V step over 30 ns
    time = np.linspace(0, 10e-6, 2001)
    wave = 0.18e6 * time + 0.5 * np.clip((time - step_at) / 30e-9, 0, 1)
    return time, wave


def test_steepest_rise_of_a_plain_ramp():
    time = np.linspace(0, 10e-6, 501)
    rise = measure.steepest_rise(time, 0.18e6 * time, 0, 10e-6, 200e-9)
    assert rise == pytest.approx(0.036, rel=1e-6)


def test_steepest_rise_finds_a_step():
    time, wave = ramp_with_step(3e-6)
    assert measure.steepest_rise(time, wave, 0, 10e-6, 200e-9) == pytest.approx(0.536, rel=1e-3)


def test_steepest_rise_ignores_a_fall_and_what_lies_outside():
    time, wave = ramp_with_step(3e-6)
    assert measure.steepest_rise(time, -wave, 0, 10e-6, 200e-9) < 0
    assert measure.steepest_rise(time, wave, 4e-6, 10e-6, 200e-9) == pytest.approx(0.036, rel=1e-3)


def test_steepest_rise_rejects_a_window_outside_the_record():
    time, wave = ramp_with_step(3e-6)
    with pytest.raises(MeasureError):
        measure.steepest_rise(time, wave, 0, 12e-6, 200e-9)


def test_first_crossing_after_takes_the_edge_after_start():
    time, wave = ramp_wave()
    assert measure.first_crossing_after(time, wave, 0.9, "rise", 0) == pytest.approx(2.5e-9, abs=1e-12)
    assert measure.first_crossing_after(time, wave, 0.9, "fall", 0) == pytest.approx(6.5e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.first_crossing_after(time, wave, 0.9, "rise", 3e-9)


def ready_record(early_at, late_at):
    # VDDA ramps 0 to 1.8 V over 0 to 10 us; RDY pulses for 4 ns at early_at and rises for good at
    # late_at
    time = np.linspace(0, 20e-6, 20001)
    vdda = 1.8 * np.clip(time / 10e-6, 0, 1)
    rdy = np.zeros_like(time)
    rdy[(time >= early_at) & (time < early_at + 4e-9)] = 1.8
    rdy[time >= late_at] = 1.8
    return time, rdy, vdda


def test_early_rises_counts_only_the_rise_under_the_level():
    time, rdy, vdda = ready_record(0.16e-6, 10.5e-6)
    assert measure.early_rises(time, rdy, vdda, 0.9, 0.9 * 1.8) == 1
    # the same pulse at 9.8 us finds VDDA at 98 % of 1.8 V and does not count
    time, rdy, vdda = ready_record(9.8e-6, 10.5e-6)
    assert measure.early_rises(time, rdy, vdda, 0.9, 0.9 * 1.8) == 0


def test_early_rises_counts_each_pulse_and_ignores_falls():
    time, rdy, vdda = ready_record(1e-6, 10.5e-6)
    rdy[(time >= 2e-6) & (time < 2.004e-6)] = 1.8
    assert measure.early_rises(time, rdy, vdda, 0.9, 0.9 * 1.8) == 2
    assert measure.early_rises(time, 1.8 - rdy, vdda, 0.9, 0.9 * 1.8) == 2
    assert measure.early_rises(time, rdy, np.full_like(time, 1.8), 0.9, 0.9 * 1.8) == 0


def test_early_rises_rejects_garbled_input():
    time, rdy, vdda = ready_record(1e-6, 10.5e-6)
    with pytest.raises(MeasureError):
        measure.early_rises(time, rdy, vdda[:-1], 0.9, 1.62)
    vdda[5] = np.nan
    with pytest.raises(MeasureError):
        measure.early_rises(time, rdy, vdda, 0.9, 1.62)
    with pytest.raises(MeasureError):
        measure.early_rises(time[::-1], rdy, vdda, 0.9, 1.62)


def test_settle_time_of_a_step_response():
    time = np.linspace(0, 10e-6, 10001)
    wave = 0.5 + 0.1 * np.exp(-time / 1e-6)
    expected = 1e-6 * math.log(0.1 / 0.008)
    assert measure.settle_time(time, wave, 0.5, 0.008) == pytest.approx(expected, rel=1e-2)


def test_settle_time_fails_when_never_settled():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.linspace(0, 1, 11), 0.0, 0.01)


# BUTTERFLY

def step_inverter(vdd, threshold, x):
    return np.where(x < threshold, vdd, 0.0)


def test_noise_margin_of_ideal_inverters_is_half_the_supply():
    sweep = np.linspace(0, 1.0, 1001)
    curve = step_inverter(1.0, 0.5, sweep)
    lobe1, lobe0 = measure.butterfly_lobes(sweep, curve, sweep, curve)
    assert lobe1 == pytest.approx(0.5, abs=0.01)
    assert lobe0 == pytest.approx(0.5, abs=0.01)


def test_skewed_inverters_give_unequal_lobes_in_both_orders():
    sweep = np.linspace(0, 1.0, 1001)
    # qb = f(q) switches at 0.3, q = g(qb) at 0.5: the state q high keeps the larger eye
    lobe1, lobe0 = measure.butterfly_lobes(sweep, step_inverter(1.0, 0.3, sweep), sweep,
                                           step_inverter(1.0, 0.5, sweep))
    assert lobe1 == pytest.approx(0.5, abs=0.01)
    assert lobe0 == pytest.approx(0.3, abs=0.01)
    lobe1, lobe0 = measure.butterfly_lobes(sweep, step_inverter(1.0, 0.5, sweep), sweep,
                                           step_inverter(1.0, 0.3, sweep))
    assert lobe1 == pytest.approx(0.3, abs=0.01)
    assert lobe0 == pytest.approx(0.5, abs=0.01)
    assert measure.static_noise_margin(sweep, step_inverter(1.0, 0.5, sweep), sweep,
                                       step_inverter(1.0, 0.3, sweep)) == pytest.approx(0.3, abs=0.01)


def test_butterfly_rejects_short_curves():
    with pytest.raises(MeasureError):
        measure.butterfly_lobes([0, 1], [1, 0], [0, 1], [1, 0])


def test_retention_voltage_interpolates_the_closing_lobe():
    supplies = [0.10, 0.15, 0.20, 0.25]
    lobes = [-0.02, -0.01, 0.01, 0.03]
    assert measure.retention_voltage(supplies, lobes) == pytest.approx(0.175)
    assert measure.retention_voltage(supplies[::-1], lobes[::-1]) == pytest.approx(0.175)


def test_retention_voltage_at_the_floor_when_always_open():
    assert measure.retention_voltage([0.1, 0.2], [0.01, 0.02]) == pytest.approx(0.1)


def test_retention_voltage_fails_when_never_open():
    with pytest.raises(MeasureError):
        measure.retention_voltage([0.1, 0.2], [-0.01, -0.02])


# TABLES

def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 2.0\n")
    table = measure.read_table(path)
    assert list(table["v(a)"]) == [1.0, 2.0]


def test_read_table_garbled(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_read_table_short_row(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0.0\n")
    with pytest.raises(MeasureError):
        measure.read_table(path)
