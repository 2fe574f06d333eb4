import pytest

from vetsel import skew

NETLIST = """* array, extracted by Magic
.subckt array wl2 bl3 blb3 vdda vss
X0 vss xr2c3_qb xr2c3_q vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 xr2c3_qb xr2c3_q vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 bl3 wl2 xr2c3_q vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.18
C1 vdda xr2c3_q 2e-16
C2 xr2c3_qb vdda 1e-16
C3 bl3 xr2c3_q 5e-17
C4 blb3 xr2c3_qb 4e-17
C5 bl3 xr2c3_qb 1e-18
C6 xr2c3_q xr2c3_qb 1e-16
C7 xr1c3_q xr2c3_q 2e-17
C8 wl2 xr2c3_qb 3e-17
C9 bl4 xr2c3_q 2e-18
C10 vdda vss 1e-15
.ends
"""


def groups(rows):
    return {name: (q, qb) for name, q, qb in rows}


def test_farads():
    assert skew.farads("4.751e-17") == pytest.approx(4.751e-17)
    assert skew.farads("1.5f") == pytest.approx(1.5e-15)
    with pytest.raises(ValueError):
        skew.farads("abc")


def test_balance_groups_each_side():
    table = groups(skew.balance(NETLIST, 2, 3))
    assert table["vdda"] == pytest.approx((2e-16, 1e-16))
    assert table["own bitline"] == pytest.approx((5e-17, 4e-17))
    assert table["other bitline"] == pytest.approx((0.0, 1e-18))
    assert table["each other"] == pytest.approx((1e-16, 1e-16))
    assert table["neighbours' nodes"] == pytest.approx((2e-17, 0.0))
    assert table["own wordline"] == pytest.approx((0.0, 3e-17))
    assert table["other columns' bitlines"] == pytest.approx((2e-18, 0.0))
    assert table["total"] == pytest.approx((3.72e-16, 2.71e-16))


def test_balance_needs_the_cell():
    with pytest.raises(ValueError):
        skew.balance(NETLIST, 5, 5)
    with pytest.raises(ValueError):
        skew.balance(NETLIST.replace("2e-16", "2e-16x"), 2, 3)


def test_offset_on_the_q_pulldown_only():
    edited = skew.pulldown_offsets(NETLIST, {(2, 3): 0.0015})
    lines = edited.split("\n")
    assert "X0 vss xr2c3_qb_offset xr2c3_q vss" in edited
    assert "X1 xr2c3_qb xr2c3_q vss vss" in edited
    assert "X2 bl3 wl2 xr2c3_q vss" in edited
    source = lines.index("voffset_2_3 xr2c3_qb_offset xr2c3_qb dc 0.0015")
    assert lines[source - 1].startswith("X0 ")


def test_offset_needs_the_device():
    with pytest.raises(ValueError):
        skew.pulldown_offsets(NETLIST, {(4, 4): 0.001})
    with pytest.raises(ValueError):
        skew.pulldown_offsets(NETLIST.replace("w=0.84 l=0.15\nX1", "w=0.42 l=0.15\nX1"), {(2, 3): 0.001})


def test_states_and_failures():
    log = "vdda_read            =  8.012e-01\nd_1_1 = -7.9e-01\n"
    assert skew.states(log, ["vdda_read", "d_1_1"]) == pytest.approx({"vdda_read": 0.8012, "d_1_1": -0.79})
    with pytest.raises(ValueError):
        skew.states(log, ["d_1_2"])
    assert skew.spice_failed("Error: no such vector v(x)")
    assert skew.spice_failed("meas tran d_1_1 failed!")
    assert not skew.spice_failed(log)


def test_narrow():
    assert skew.narrow(-0.002, 0.002, 0.0, True) == (0.0, 0.002)
    assert skew.narrow(-0.002, 0.002, 0.0, False) == (-0.002, 0.0)
    assert skew.narrow(0.0, 0.001, 0.0005, True) == (0.0005, 0.001)
    with pytest.raises(ValueError):
        skew.narrow(0.0, 0.001, 0.002, True)
