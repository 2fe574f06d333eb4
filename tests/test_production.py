import pytest

from vetsel import production
from vetsel.production import Record, StreamError


def full_stream(lost):
    """Records for codes 31..0 of both patterns; lost maps (pattern, cell) to the highest lost code."""
    records = []
    for pattern in (1, 0):
        for code in range(31, -1, -1):
            for row in range(16):
                bits = 0
                for column in range(16):
                    cell = 16 * row + column
                    value = pattern
                    if code <= lost.get((pattern, cell), -1):
                        value = 1 - pattern
                    bits |= value << column
                records.append(Record(pattern, code, row, bits))
    return records


def test_drv_codes_known_cells():
    drv1, drv0 = production.drv_codes(full_stream({(1, 5): 6, (0, 17): 2}))
    assert drv1[5] == 7
    assert drv0[5] == 0
    assert drv0[17] == 3
    assert drv1[17] == 0
    assert sum(drv1) == 7 and sum(drv0) == 3


def test_drv_code_above_a_code_that_lost_among_held_ones():
    records = full_stream({})
    # a cell that lost its 1 at code 4 only still counts from code 5 up
    records = [Record(r.pattern, r.code, r.row, r.bits & ~1) if (r.pattern, r.code, r.row) == (1, 4, 0)
               else r for r in records]
    drv1, _ = production.drv_codes(records)
    assert drv1[0] == 5


def test_drv_codes_missing_row_fails():
    records = full_stream({})[:-1]
    with pytest.raises(StreamError):
        production.drv_codes(records)


def test_drv_codes_repeated_record_fails():
    records = full_stream({})
    with pytest.raises(StreamError):
        production.drv_codes(records + records[:1])


def test_drv_codes_garbled_record_fails():
    with pytest.raises(StreamError):
        production.drv_codes(full_stream({}) + [Record(2, 0, 0, 0)])


def test_tester_code_rounds_up_to_the_next_code():
    assert production.tester_code(45) == 0
    assert production.tester_code(100) == 0
    assert production.tester_code(101) == 1
    assert production.tester_code(116) == 1
    assert production.tester_code(117) == 2
    assert production.code_mv(production.tester_code(270)) == 276


def test_select_ranks_floor_cells_by_difference_in_either_order():
    drv1 = [0] * 256
    drv0 = [0] * 256
    drv1[3], drv0[3] = 0, 9  # floor, difference 9
    drv1[4], drv0[4] = 12, 0  # floor, difference 12
    drv1[5], drv0[5] = 1, 20  # not at the floor, difference 19
    mask, unbiased = production.select(drv1, drv0, count=2)
    assert [cell for cell in range(256) if mask[cell]] == [3, 4]
    assert unbiased == 0
    drv1[3], drv0[3], drv1[4], drv0[4] = 12, 0, 0, 9
    mask, _ = production.select(drv1, drv0, count=1)
    assert mask[3] == 1 and mask[4] == 0


def test_select_puts_cells_with_no_measured_difference_last():
    drv1 = [0] * 256
    drv0 = [0] * 256
    drv1[7], drv0[7] = 1, 13  # the 116/300 mV cell of the second review
    mask, unbiased = production.select(drv1, drv0, count=1)
    assert mask[7] == 1 and unbiased == 0
    mask, unbiased = production.select(drv1, drv0, count=2)
    assert unbiased == 1


def test_select_rejects_short_lists():
    with pytest.raises(StreamError):
        production.select([0] * 10, [0] * 10)
