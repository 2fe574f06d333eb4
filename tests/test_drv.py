import numpy as np
import pytest

from vetsel import drv
from vetsel.measure import MeasureError


def test_stepped_codes_span_both_sides_of_each_cell():
    codes = drv.stepped_codes([50.0, 270.0])
    # the floor cell takes codes 0..7, the 270 mV cell codes 7..14 around code 10.6
    assert codes == list(range(14, -1, -1))
    assert drv.stepped_codes([270.0, 50.0]) == codes


def test_stepped_codes_need_cells():
    with pytest.raises(MeasureError):
        drv.stepped_codes([])


def test_transient_drv_lowest_code_held_from_the_top():
    held = {10: True, 9: True, 8: False, 7: True, 6: False}
    assert drv.transient_drv(held) == 100 + 16 * 9


def test_transient_drv_lost_at_the_top_is_above_the_range():
    assert drv.transient_drv({5: False, 4: True}) == 100 + 16 * 6


def test_error_steps_counts_codes_and_the_floor():
    assert drv.error_steps(244.0, 228.0) == pytest.approx(1.0)
    assert drv.error_steps(228.0, 244.0) == pytest.approx(1.0)
    assert drv.error_steps(100.0, 40.0) == pytest.approx(0.0)


def test_bracketed():
    assert drv.bracketed([3, 4, 5], 150.0)
    assert not drv.bracketed([3, 4, 5], 250.0)


def test_butterfly_drv_of_cells_whose_lobes_close_at_known_levels():
    levels = [100, 150, 200, 250]
    sweep = np.linspace(0, 1000, 1001)

    def curves(level, high_threshold, low_threshold):
        # step inverters: qb = f(q) switches at one threshold, q = g(qb) at the other
        f = np.where(sweep < high_threshold, level, 0.0)
        g = np.where(sweep < low_threshold, level, 0.0)
        keep = sweep <= level
        return sweep[keep], f[keep], sweep[keep], g[keep]

    # the state q high closes below 150 mV (threshold above the supply), q low never
    table = {level: curves(level, min(level + 10, 140), level / 2) for level in levels}
    drv1, drv0 = drv.butterfly_drv(levels, table)
    assert 100 < drv1 <= 150
    assert drv0 == pytest.approx(100)


def step_curves(level, q_threshold, qb_threshold):
    # step inverters: qb = f(q) switches at q_threshold, q = g(qb) at qb_threshold
    sweep = np.linspace(0, level, 201)
    return sweep, np.where(sweep < q_threshold, level, 0.0), sweep, np.where(sweep < qb_threshold, level, 0.0)


def test_bistable_lobes_of_a_symmetric_cell_are_equal():
    lobe1, lobe0 = drv.bistable_lobes(*step_curves(200.0, 100.0, 100.0))
    assert lobe1 == pytest.approx(lobe0, rel=0.02)
    assert lobe1 > 50


def test_bistable_lobes_of_a_monostable_cell_hold_one_state():
    # f never switches, so qb stays high and only q low is a state
    lobe1, lobe0 = drv.bistable_lobes(*step_curves(200.0, 250.0, 100.0))
    assert lobe1 == 0.0
    assert lobe0 > 1.0
