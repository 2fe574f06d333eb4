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


# DRV MACRO WRAPPER

def load_generator():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "drv_macro.py"
    spec = importlib.util.spec_from_file_location("drv_macro", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_drv_macro_follows_the_top():
    generator = load_generator()
    assert generator.TARGET.read_text() == generator.generate(), "run python3 benches/drv_macro.py"


def test_drv_macro_swaps_only_the_array():
    generator = load_generator()
    top = ".subckt vetsel_macro a b\nxdec a b row_decoder\nxarr a b array\n.ends\n"
    assert generator.wrapper(top) == ".subckt drv_macro a b\nxdec a b row_decoder\nxarr a b critical_row\n.ends\n"


def test_drv_macro_rejects_a_top_without_its_array():
    generator = load_generator()
    with pytest.raises(ValueError):
        generator.wrapper(".subckt vetsel_macro a b\nxdec a b row_decoder\n.ends\n")


# TRANSIENT SCHEDULE

def test_schedule_orders_patterns_and_codes():
    waves, first_check, samples = drv.schedule({1: [5, 4], 0: [3]}, 1.8)
    assert [(pattern, code) for pattern, code, *_ in samples] == [(1, 5), (1, 4), (0, 3)]
    for _, _, hold, restore, sample in samples:
        assert restore - hold == pytest.approx(24e-6)
        assert sample - restore == pytest.approx(17e-6)
    assert first_check < samples[0][2]


def test_schedule_sets_the_code_before_ret_rises():
    waves, _, samples = drv.schedule({1: [5], 0: [2]}, 1.8)
    ret = waves["vret"].corners
    code0 = waves["vcode0"].corners
    code1 = waves["vcode1"].corners
    # code 5 sets bit 0 and code 2 clears it, each before its own RET edge
    assert code0[1][0] < samples[0][2] and code0[2][1] == pytest.approx(1.8)
    assert code1[1][0] < samples[1][2] and code1[-1][1] == pytest.approx(1.8)
    assert [level for _, level in ret] == [0.0, 0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0]


def test_schedule_writes_each_pattern_in_four_cycles():
    waves, _, _ = drv.schedule({1: [5], 0: [2]}, 1.8)
    rises = [time for time, level in waves["vclk"].corners[1:] if level == pytest.approx(1.8)]
    assert len(rises) == 16  # two corners per rising edge, four cycles, two codes
    assert waves["vdin0"].corners[-1][1] == 0.0 and waves["vdin0"].corners[2][1] == pytest.approx(1.8)


def test_schedule_rejects_missing_codes_and_backward_steps():
    with pytest.raises(MeasureError):
        drv.schedule({1: [5]}, 1.8)
    with pytest.raises(MeasureError):
        drv.schedule({1: [40], 0: [2]}, 1.8)
    wave = drv.Wave(0.0)
    wave.step(1e-6, 1.0)
    with pytest.raises(MeasureError):
        wave.step(0.5e-6, 0.0)


# WAITS FOR RDY

def wait_log(first="after 9.1e-06 vdda 1.76", exits=(("1", "5", "after 8.2e-06 vdda 1.77", "1.8"),)):
    lines = [f"rdy first ramp {first} vdd 1.8"]
    for pattern, code, ending, read in exits:
        lines += [f"rdy pattern {pattern} code {code} {ending} vdd 1.8",
                  f"read pattern {pattern} code {code} vdda {read} vdd 1.8"]
    return "\n".join(lines) + "\n"


def test_rdy_waits_read_delays_and_levels():
    log = wait_log(exits=(("1", "5", "after 8.2e-06 vdda 1.77", "1.8"), ("0", "4", "time-out", "1.79")))
    assert drv.rdy_waits(log) == [("first ramp", pytest.approx(9.1e-6), pytest.approx(1.76)),
                                  ("pattern 1 code 5", pytest.approx(8.2e-6), pytest.approx(1.77)),
                                  ("pattern 0 code 4", None, None)]


def test_rdy_waits_reject_rdy_far_below_vdd():
    # RDY with VDDA at 0.62 V lies far below the detector's trip near 95 % of VDD
    with pytest.raises(MeasureError):
        drv.rdy_waits(wait_log(exits=(("1", "5", "after 4.4e-07 vdda 0.62", "1.8"),)))
    with pytest.raises(MeasureError):
        drv.rdy_waits(wait_log(first="after 4.4e-07 vdda 0.9"))


def test_rdy_waits_reject_a_sagging_read():
    # cells parked between their states load VDDA to 1.5 V
    with pytest.raises(MeasureError):
        drv.rdy_waits(wait_log(exits=(("1", "5", "after 8.2e-06 vdda 1.77", "1.5"),)))


def test_rdy_waits_reject_missing_or_stuck_waits():
    with pytest.raises(MeasureError):
        drv.rdy_waits("")
    log = wait_log()
    with pytest.raises(MeasureError):
        drv.rdy_waits(log.replace("rdy pattern 1 code 5 after 8.2e-06 vdda 1.77 vdd 1.8\n", ""))
    with pytest.raises(MeasureError):
        drv.rdy_waits(log + "pattern 1 code 5: RDY high in the hold\n")
