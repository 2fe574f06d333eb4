import numpy as np
import pytest

from vetsel.measure import MeasureError
from vetsel.sense import least_split, offset_from_sweep


def sweep(offset, step=2e-3, count=101):
    splits = (np.arange(count) - (count - 1) / 2) * step
    return splits, (splits > offset).astype(float)


def test_offset_known_answer():
    splits, decisions = sweep(0.0131)
    assert offset_from_sweep(splits, decisions) == pytest.approx(0.013, abs=1e-9)


def test_offset_sign():
    splits, decisions = sweep(-0.0251)
    assert offset_from_sweep(splits, decisions) == pytest.approx(-0.025, abs=1e-9)


def test_offset_scale():
    splits, decisions = sweep(0.0401)
    assert offset_from_sweep(splits, decisions) == pytest.approx(0.041, abs=1.5e-3)


def test_offset_reversed_decisions_fail():
    splits, decisions = sweep(0.01)
    with pytest.raises(MeasureError):
        offset_from_sweep(splits, 1 - decisions)


def test_offset_two_turns_fail():
    splits, decisions = sweep(0.01)
    decisions[10] = 1
    with pytest.raises(MeasureError):
        offset_from_sweep(splits, decisions)


def test_offset_outside_sweep_fails():
    splits, decisions = sweep(0.5)
    with pytest.raises(MeasureError):
        offset_from_sweep(splits, decisions)


def test_offset_garbled_input_fails():
    splits, decisions = sweep(0.01)
    decisions[3] = 0.5
    with pytest.raises(MeasureError):
        offset_from_sweep(splits, decisions)
    with pytest.raises(MeasureError):
        offset_from_sweep(splits[::-1], decisions)
    with pytest.raises(MeasureError):
        offset_from_sweep(splits[:-1], decisions)


# SPLIT AT THE SENSE ENABLE

def strobe_and_lines():
    time = np.linspace(0, 20e-9, 2001)
    strobe = 1.8 * (np.clip((time - 4e-9) / 0.2e-9, 0, 1) - np.clip((time - 8e-9) / 0.2e-9, 0, 1)
                    + np.clip((time - 14e-9) / 0.2e-9, 0, 1))
    falling = 1.8 - 0.05e9 * np.clip(time - 2e-9, 0, None)
    steady = np.full_like(time, 1.8)
    return time, strobe, falling, steady


def test_least_split_known_answer():
    time, strobe, falling, steady = strobe_and_lines()
    # strobe crosses 0.9 V at 4.1 ns: 2.1 ns of a 50 mV/ns fall is 105 mV
    split = least_split(time, strobe, 0.9, [0.0], [(steady, falling)])
    assert split == pytest.approx(0.105, abs=1e-3)


def test_least_split_takes_least_in_either_order():
    time, strobe, falling, steady = strobe_and_lines()
    half = 1.8 - 0.5 * (1.8 - falling)
    forward = least_split(time, strobe, 0.9, [0.0], [(steady, falling), (half, steady)])
    backward = least_split(time, strobe, 0.9, [0.0], [(steady, half), (falling, steady)])
    assert forward == pytest.approx(0.0525, abs=1e-3)
    assert backward == pytest.approx(forward)


def test_least_split_uses_first_rise_after_each_start():
    time, strobe, falling, steady = strobe_and_lines()
    # the second rise, at 14.1 ns, sees 605 mV
    split = least_split(time, strobe, 0.9, [10e-9], [(steady, falling)])
    assert split == pytest.approx(0.605, abs=1e-3)


def test_least_split_bad_input_fails():
    time, strobe, falling, steady = strobe_and_lines()
    with pytest.raises(MeasureError):
        least_split(time, strobe, 0.9, [15e-9], [(steady, falling)])
    with pytest.raises(MeasureError):
        least_split(time, strobe, 0.9, [], [(steady, falling)])
    with pytest.raises(MeasureError):
        least_split(time, strobe, 0.9, [0.0], [(steady[:-1], falling)])
