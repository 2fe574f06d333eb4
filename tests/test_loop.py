import pytest

from vetsel.loop import balanced_cells, most_balanced, read_states
from vetsel.measure import MeasureError


def state_lines(code, load, vdda, balanced=0, flip=False):
    """A checkerboard at vdda with the first cells balanced at mid-level."""
    lines = []
    for index in range(256):
        row, col = divmod(index, 16)
        if index < balanced:
            q = qb = vdda / 2
        elif ((row + col) % 2 == 0) != flip:
            q, qb = vdda, 0.0
        else:
            q, qb = 0.0, vdda
        lines.append(f"state code {code} load {load} row {row} col {col} q {q:g} qb {qb:g} vdda {vdda:g}")
    return lines


def log(*cases):
    return "\n".join(["case code 0 load 0 pm 64.1 gm 35.7"] + [line for case in cases for line in case])


def test_held_checkerboard_has_no_balanced_cell():
    cases = read_states(log(state_lines(31, 0, 0.596)))
    assert balanced_cells(cases[(31, 0.0)]) == 0


def test_known_count():
    cases = read_states(log(state_lines(31, 0, 0.596, balanced=37)))
    assert balanced_cells(cases[(31, 0.0)]) == 37


def test_threshold_is_half_of_vdda():
    lines = state_lines(31, 0, 0.6)
    lines[0] = "state code 31 load 0 row 0 col 0 q 0.31 qb 0.0 vdda 0.6"
    lines[1] = "state code 31 load 0 row 0 col 1 q 0.0 qb 0.29 vdda 0.6"
    cases = read_states(log(lines))
    assert balanced_cells(cases[(31, 0.0)]) == 1


def test_most_balanced_in_both_orders():
    few, many = state_lines(31, 0, 0.596, balanced=3), state_lines(31, "1e-6", 0.596, balanced=200)
    assert most_balanced(read_states(log(few, many)), 31) == 200
    assert most_balanced(read_states(log(many, few)), 31) == 200


def test_most_balanced_takes_only_its_code():
    cases = read_states(log(state_lines(0, 0, 0.1, balanced=256), state_lines(31, 0, 0.596, balanced=5)))
    assert most_balanced(cases, 31) == 5
    assert most_balanced(cases, 0) == 256
    with pytest.raises(MeasureError):
        most_balanced(cases, 15)


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        read_states(log(state_lines(31, 0, 0.596)[:-1]))


def test_repeated_cell_fails():
    lines = state_lines(31, 0, 0.596)
    lines[5] = lines[4]
    with pytest.raises(MeasureError):
        read_states(log(lines))


def test_garbled_line_fails():
    lines = state_lines(31, 0, 0.596)
    lines[7] = lines[7].replace(" qb ", " qb= ")
    with pytest.raises(MeasureError):
        read_states(log(lines))


def test_unparsed_number_fails():
    lines = state_lines(31, 0, 0.596)
    lines[9] = lines[9].replace("vdda 0.596", "vdda nan")
    with pytest.raises(MeasureError):
        read_states(log(lines))


def test_no_states_fails():
    with pytest.raises(MeasureError):
        read_states("case code 0 load 0 pm 64.1 gm 35.7\nphase_margin_deg = 64.1")
