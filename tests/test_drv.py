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
    for _, _, written, hold, restore, sample in samples:
        assert written < hold
        assert restore - hold == pytest.approx(24e-6)
        assert sample - restore == pytest.approx(17e-6)
    assert first_check < samples[0][2]


def test_schedule_waits_for_the_slowest_ramp_allowed():
    _, first_check, samples = drv.schedule({1: [5], 0: [3]}, 1.8)
    assert first_check - drv.PD_FALL > drv.RAMP_LIMIT
    assert drv.TIMEOUT > drv.RAMP_LIMIT
    assert samples[0][5] - samples[0][4] > drv.TIMEOUT


def test_schedule_reads_the_row_back_between_the_write_and_ret():
    waves, _, samples = drv.schedule({1: [5], 0: [2]}, 1.8)
    clock_falls = [time for time, level in waves["vclk"].corners if level == 0.0]
    we_falls = [time for time, level in waves["vwe"].corners[1:] if level == 0.0]
    for index, (_, _, written, hold, _, _) in enumerate(samples):
        last_fall = max(time for time in clock_falls if time < hold)
        assert last_fall < we_falls[2 * index + 1] < written < hold


def test_schedule_sets_the_code_with_we_before_ret_rises():
    waves, _, samples = drv.schedule({1: [5], 0: [2]}, 1.8)
    ret = waves["vret"].corners
    code0 = waves["vcode0"].corners
    code1 = waves["vcode1"].corners
    we = waves["vwe"].corners
    # code 5 sets bit 0 and code 2 clears it, each before its own RET edge
    assert code0[1][0] < samples[0][3] and code0[2][1] == pytest.approx(1.8)
    assert code1[1][0] < samples[1][3] and code1[-1][1] == pytest.approx(1.8)
    assert code0[1][0] == pytest.approx(we[3][0])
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


def test_pwl_lines_fill_a_vector_one_element_a_line():
    wave = drv.Wave(0.0)
    wave.step(1e-6, 1.8)
    assert drv.pwl_lines("vret", wave) == ["let wave = vector(6)", "let wave[0] = 0", "let wave[1] = 0",
                                           "let wave[2] = 1e-06", "let wave[3] = 0", "let wave[4] = 1.001e-06",
                                           "let wave[5] = 1.8", "alter @vret[pwl] = wave"]


def test_pwl_lines_take_a_clock_longer_than_alter_accepts():
    # 600 corners: alter given them as a list refuses the line and keeps the old wave
    wave = drv.Wave(0.0)
    for index in range(300):
        wave.step(1e-8 * (index + 1), 1.8 * (index % 2 == 0))
    lines = drv.pwl_lines("vclk", wave)
    assert len(lines) == 2 * len(wave.corners) + 2
    assert max(len(line.split()) for line in lines) < 10
    assert lines[-2] == f"let wave[{2 * len(wave.corners) - 1}] = 0"


# LOG OF A RUN

def wait_log(first="after 9.1e-06 vdda 1.76", exits=(("1", "5", "after 8.2e-06 vdda 1.77", "1.8"),)):
    lines = [f"rdy first ramp {first} vdd 1.8"]
    for pattern, code, ending, read in exits:
        lines += [f"rdy pattern {pattern} code {code} {ending} vdd 1.8",
                  f"read pattern {pattern} code {code} vdda {read} vdd 1.8"]
    return "\n".join(lines) + "\n"


def test_rdy_waits_read_delays_and_levels():
    log = wait_log(exits=(("1", "5", "after 8.2e-06 vdda 1.77", "1.8"), ("0", "4", "time-out", "1.79")))
    assert drv.rdy_waits(log) == [("first ramp", pytest.approx(9.1e-6), pytest.approx(1.76), pytest.approx(1.8)),
                                  ("pattern 1 code 5", pytest.approx(8.2e-6), pytest.approx(1.77), pytest.approx(1.8)),
                                  ("pattern 0 code 4", None, None, pytest.approx(1.8))]


def test_rdy_waits_reject_missing_waits():
    with pytest.raises(MeasureError):
        drv.rdy_waits("")
    log = wait_log()
    with pytest.raises(MeasureError):
        drv.rdy_waits(log.replace("rdy pattern 1 code 5 after 8.2e-06 vdda 1.77 vdd 1.8\n", ""))
    with pytest.raises(MeasureError):
        drv.rdy_waits(log.replace("rdy first ramp", "rdy first rump"))


def rdy_wave(rises):
    """RDY low, then a 50 ns pulse at each (time, vdda) of rises; VDDA at 1.8 V elsewhere."""
    time = [0.0]
    rdy = [0.0]
    vdda = [1.8]
    for start, level in rises:
        time += [start - 1e-9, start, start + 1e-9, start + 50e-9, start + 51e-9]
        rdy += [0.0, 0.9, 1.8, 1.8, 0.0]
        vdda += [level] * 5
    time.append(time[-1] + 1e-6)
    rdy.append(0.0)
    vdda.append(1.8)
    return np.array(time), np.array(rdy), np.array(vdda)


def test_rdy_rises_count_rises_with_vdda_low():
    # 0.62 V lies far under the detector's trip near 95 % of VDD, 1.63 V (90.6 %) just over 90 %
    rises = [(1e-6, 0.62), (2e-6, 1.77), (3e-6, 1.63), (4e-6, 1.55)]
    assert drv.rdy_rises(*rdy_wave(rises), 1.8) == 2
    levels = [level for _, level in rises]
    assert drv.rdy_rises(*rdy_wave(list(zip([start for start, _ in rises], levels[::-1]))), 1.8) == 2
    assert drv.rdy_rises(*rdy_wave(rises[1:3]), 1.8) == 0
    # a pulse of one time point still counts
    time, rdy, vdda = np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 1.8, 0.0]), np.array([0.3, 0.3, 0.3])
    assert drv.rdy_rises(time, rdy, vdda, 1.8) == 1
    # a falling RDY is not a rise
    assert drv.rdy_rises(time[1:], rdy[1:], vdda[1:], 1.8) == 0


def test_rdy_rises_reject_garbled_waves():
    time, rdy, vdda = rdy_wave([(1e-6, 0.62)])
    with pytest.raises(MeasureError):
        drv.rdy_rises(time, rdy, vdda[:-1], 1.8)
    with pytest.raises(MeasureError):
        drv.rdy_rises(time, rdy, vdda, 0.0)
    with pytest.raises(MeasureError):
        drv.rdy_rises(time[:1], rdy[:1], vdda[:1], 1.8)
    with pytest.raises(MeasureError):
        drv.rdy_rises(time[::-1], rdy, vdda, 1.8)


def test_rdy_dips_take_the_largest_fall_after_a_rise():
    time = np.array([0.0, 1e-6, 1.01e-6, 1.5e-6, 2e-6, 5e-6, 5.01e-6, 5.5e-6, 9e-6, 9.5e-6])
    rdy = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 1.8, 1.8, 1.8, 1.8])
    # 100 mV after the first rise, 240 mV after the second, and a later fall out of the window
    vdda = np.array([1.7, 1.75, 1.75, 1.65, 1.78, 1.76, 1.76, 1.52, 1.78, 1.0])
    assert drv.rdy_dips(time, rdy, vdda, 1.8) == pytest.approx(240.0, abs=1.0)
    swapped = np.array([1.7, 1.75, 1.75, 1.51, 1.78, 1.76, 1.76, 1.66, 1.78, 1.0])
    assert drv.rdy_dips(time, rdy, swapped, 1.8) == pytest.approx(240.0, abs=1.0)
    assert drv.rdy_dips(time, np.zeros(time.size), vdda, 1.8) == 0.0
    with pytest.raises(MeasureError):
        drv.rdy_dips(time, rdy, vdda[:-1], 1.8)


def test_early_rdys_add_rdy_high_in_the_hold():
    log = wait_log()
    waves = rdy_wave([(1e-6, 0.62), (2e-6, 1.77)])
    assert drv.early_rdys(log, *waves) == 1
    assert drv.early_rdys(log + "pattern 1 code 5: RDY high in the hold\n", *waves) == 2
    with pytest.raises(MeasureError):
        drv.early_rdys("pattern 1 code 5: RDY high in the hold\n", *waves)


def row_log(wrote="65535", held="65535", read="1.8", pattern="1", code="5"):
    return (f"wrote pattern {pattern} code {code} mask {wrote}\n"
            f"read pattern {pattern} code {code} vdda {read} vdd 1.8\n"
            f"drv pattern {pattern} code {code} held {held} hold 1e-05 restore 3.4e-05\n")


def test_row_states_read_each_column():
    states = drv.row_states(row_log(held="65533") + row_log(pattern="0", code="3", held="32768"))
    assert states[1][5] == [True, False] + [True] * 14
    assert states[0][3] == [False] * 15 + [True]


def test_row_states_leave_unwritten_cells_and_sagging_reads_unknown():
    # column 2 kept the power-up state through the write
    states = drv.row_states(row_log(wrote="65531", held="65535"))
    assert states[1][5][2] is None and states[1][5][3] is True
    # cells parked between their states load VDDA to 1.5 V
    assert drv.row_states(row_log(read="1.5"))[1][5] == [None] * 16


def test_row_states_reject_a_missing_write_or_read_and_garbled_masks():
    with pytest.raises(MeasureError):
        drv.row_states(row_log().split("\n", 1)[1])
    with pytest.raises(MeasureError):
        drv.row_states(row_log().replace("read pattern", "raed pattern"))
    with pytest.raises(MeasureError):
        drv.row_states(row_log(held="70000"))


def test_transient_drv_reads_past_unknown_codes_under_the_first_loss():
    assert drv.transient_drv({10: True, 9: False, 8: None}) == 100 + 16 * 10
    with pytest.raises(MeasureError):
        drv.transient_drv({10: True, 9: None, 8: False})
    with pytest.raises(MeasureError):
        drv.transient_drv({10: None, 9: True})


# POST OF A RUN

def run_folder(tmp_path, early=False, unwritten=None):
    """A drv run of 16 cells: DRV1 150 mV (code 4 in the tester's terms), DRV0 at the floor."""
    (tmp_path / "drv_butterfly.txt").write_text(
        "column drv1_mv drv0_mv\n" + "".join(f"{column} 150.0 90.0\n" for column in range(16)))
    quiet = "".join(f" {value}" for value in [1.8] * 16)
    times = np.linspace(0, 4e-4, 41)
    # RDY high but for one point, which has VDDA at 0.5 V in the early run
    rdy = np.where(np.arange(times.size) == 20, 0.0, 1.8)
    vdda = np.where((np.arange(times.size) == 21) & early, 0.5, 1.8)
    (tmp_path / "drv_q.txt").write_text(
        " time v(xm.vdda) v(rdy)" + "".join(f" v(xm.xarr.xr15c{column}.q)" for column in range(16)) + "\n"
        + "".join(f" {time:.3e} {level} {ready}{quiet}\n" for time, level, ready in zip(times, vdda, rdy)))
    lines = ["rdy first ramp after 1.1e-05 vdda 1.76 vdd 1.8"]
    start = 2e-5
    for pattern, codes in ((1, [6, 5, 4, 3, 2]), (0, [3, 2, 1, 0])):
        for code in codes:
            written = 65535 if (pattern, code) != unwritten else 65534
            held = 65535 if pattern == 0 or code >= 4 else 0
            exit_ = "after 4.5e-07 vdda 0.5" if early and (pattern, code) == (1, 5) else "after 8.8e-06 vdda 1.75"
            lines += [f"wrote pattern {pattern} code {code} mask {written}",
                      f"rdy pattern {pattern} code {code} {exit_} vdd 1.8",
                      f"read pattern {pattern} code {code} vdda 1.79997 vdd 1.8",
                      f"drv pattern {pattern} code {code} held {held} hold {start:.6g} restore {start + 2.4e-5:.6g}"]
            start += 4.2e-5
    (tmp_path / "run.log").write_text("\n".join(lines + ["rdy_timeouts = 0"]) + "\n")
    return tmp_path


def run_post(folder):
    import os
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    return subprocess.run([sys.executable, str(root / "benches" / "drv_post.py")], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, cwd=root)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def test_post_prints_the_agreement(tmp_path):
    result = run_post(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # every cell holds down to code 4 (164 mV) against a butterfly DRV1 of 150 mV
    assert found["err_steps"] == pytest.approx(14 / 16, abs=1e-3)
    assert found["rdy_early"] == 0
    assert found["rdy_dip_mv"] == pytest.approx(0.0)


def test_post_counts_an_early_rdy_and_still_prints_the_agreement(tmp_path):
    result = run_post(run_folder(tmp_path, early=True))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["rdy_early"] == 1
    assert found["err_steps"] == pytest.approx(14 / 16, abs=1e-3)
    assert found["rdy_vdda_min_v"] == pytest.approx(0.5)


def test_post_fails_when_a_write_leaves_a_drv_open(tmp_path):
    # column 0 was not written at code 5, above its first loss at code 3
    result = run_post(run_folder(tmp_path, unwritten=(1, 5)))
    assert result.returncode != 0 and "err_steps" not in result.stdout
    # under the first loss the missing write changes nothing
    result = run_post(run_folder(tmp_path, unwritten=(1, 2)))
    assert result.returncode == 0, result.stderr


def test_post_fails_without_its_waves(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "drv_q.txt").unlink()
    assert run_post(folder).returncode != 0


def test_max_step_follows_the_hold_within_its_bounds():
    assert drv.max_step(20e-6) == pytest.approx(2e-6)
    assert drv.max_step(50e-6) == pytest.approx(5e-6)
    assert drv.max_step(20e-3) == pytest.approx(10e-6)
    with pytest.raises(MeasureError):
        drv.max_step(0.0)
