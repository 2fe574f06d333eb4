* Written by benches/loop_state.py.
* A checkerboard, q high where row plus column is even and qb high elsewhere. Each source pushes
* its cell toward that state while the cell's split is under 80 % of VDDA, and carries no current
* and no small-signal gain in the held state. hold is 0 V or 1 V.
bhold_r0c0 xarr.xr0c0_qb xarr.xr0c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c0_q) + v(xarr.xr0c0_qb))
bhold_r0c1 xarr.xr0c1_q xarr.xr0c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c1_qb) + v(xarr.xr0c1_q))
bhold_r0c2 xarr.xr0c2_qb xarr.xr0c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c2_q) + v(xarr.xr0c2_qb))
bhold_r0c3 xarr.xr0c3_q xarr.xr0c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c3_qb) + v(xarr.xr0c3_q))
bhold_r0c4 xarr.xr0c4_qb xarr.xr0c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c4_q) + v(xarr.xr0c4_qb))
bhold_r0c5 xarr.xr0c5_q xarr.xr0c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c5_qb) + v(xarr.xr0c5_q))
bhold_r0c6 xarr.xr0c6_qb xarr.xr0c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c6_q) + v(xarr.xr0c6_qb))
bhold_r0c7 xarr.xr0c7_q xarr.xr0c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c7_qb) + v(xarr.xr0c7_q))
bhold_r0c8 xarr.xr0c8_qb xarr.xr0c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c8_q) + v(xarr.xr0c8_qb))
bhold_r0c9 xarr.xr0c9_q xarr.xr0c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c9_qb) + v(xarr.xr0c9_q))
bhold_r0c10 xarr.xr0c10_qb xarr.xr0c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c10_q) + v(xarr.xr0c10_qb))
bhold_r0c11 xarr.xr0c11_q xarr.xr0c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c11_qb) + v(xarr.xr0c11_q))
bhold_r0c12 xarr.xr0c12_qb xarr.xr0c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c12_q) + v(xarr.xr0c12_qb))
bhold_r0c13 xarr.xr0c13_q xarr.xr0c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c13_qb) + v(xarr.xr0c13_q))
bhold_r0c14 xarr.xr0c14_qb xarr.xr0c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c14_q) + v(xarr.xr0c14_qb))
bhold_r0c15 xarr.xr0c15_q xarr.xr0c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr0c15_qb) + v(xarr.xr0c15_q))
bhold_r1c0 xarr.xr1c0_q xarr.xr1c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c0_qb) + v(xarr.xr1c0_q))
bhold_r1c1 xarr.xr1c1_qb xarr.xr1c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c1_q) + v(xarr.xr1c1_qb))
bhold_r1c2 xarr.xr1c2_q xarr.xr1c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c2_qb) + v(xarr.xr1c2_q))
bhold_r1c3 xarr.xr1c3_qb xarr.xr1c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c3_q) + v(xarr.xr1c3_qb))
bhold_r1c4 xarr.xr1c4_q xarr.xr1c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c4_qb) + v(xarr.xr1c4_q))
bhold_r1c5 xarr.xr1c5_qb xarr.xr1c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c5_q) + v(xarr.xr1c5_qb))
bhold_r1c6 xarr.xr1c6_q xarr.xr1c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c6_qb) + v(xarr.xr1c6_q))
bhold_r1c7 xarr.xr1c7_qb xarr.xr1c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c7_q) + v(xarr.xr1c7_qb))
bhold_r1c8 xarr.xr1c8_q xarr.xr1c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c8_qb) + v(xarr.xr1c8_q))
bhold_r1c9 xarr.xr1c9_qb xarr.xr1c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c9_q) + v(xarr.xr1c9_qb))
bhold_r1c10 xarr.xr1c10_q xarr.xr1c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c10_qb) + v(xarr.xr1c10_q))
bhold_r1c11 xarr.xr1c11_qb xarr.xr1c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c11_q) + v(xarr.xr1c11_qb))
bhold_r1c12 xarr.xr1c12_q xarr.xr1c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c12_qb) + v(xarr.xr1c12_q))
bhold_r1c13 xarr.xr1c13_qb xarr.xr1c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c13_q) + v(xarr.xr1c13_qb))
bhold_r1c14 xarr.xr1c14_q xarr.xr1c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c14_qb) + v(xarr.xr1c14_q))
bhold_r1c15 xarr.xr1c15_qb xarr.xr1c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr1c15_q) + v(xarr.xr1c15_qb))
bhold_r2c0 xarr.xr2c0_qb xarr.xr2c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c0_q) + v(xarr.xr2c0_qb))
bhold_r2c1 xarr.xr2c1_q xarr.xr2c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c1_qb) + v(xarr.xr2c1_q))
bhold_r2c2 xarr.xr2c2_qb xarr.xr2c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c2_q) + v(xarr.xr2c2_qb))
bhold_r2c3 xarr.xr2c3_q xarr.xr2c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c3_qb) + v(xarr.xr2c3_q))
bhold_r2c4 xarr.xr2c4_qb xarr.xr2c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c4_q) + v(xarr.xr2c4_qb))
bhold_r2c5 xarr.xr2c5_q xarr.xr2c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c5_qb) + v(xarr.xr2c5_q))
bhold_r2c6 xarr.xr2c6_qb xarr.xr2c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c6_q) + v(xarr.xr2c6_qb))
bhold_r2c7 xarr.xr2c7_q xarr.xr2c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c7_qb) + v(xarr.xr2c7_q))
bhold_r2c8 xarr.xr2c8_qb xarr.xr2c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c8_q) + v(xarr.xr2c8_qb))
bhold_r2c9 xarr.xr2c9_q xarr.xr2c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c9_qb) + v(xarr.xr2c9_q))
bhold_r2c10 xarr.xr2c10_qb xarr.xr2c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c10_q) + v(xarr.xr2c10_qb))
bhold_r2c11 xarr.xr2c11_q xarr.xr2c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c11_qb) + v(xarr.xr2c11_q))
bhold_r2c12 xarr.xr2c12_qb xarr.xr2c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c12_q) + v(xarr.xr2c12_qb))
bhold_r2c13 xarr.xr2c13_q xarr.xr2c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c13_qb) + v(xarr.xr2c13_q))
bhold_r2c14 xarr.xr2c14_qb xarr.xr2c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c14_q) + v(xarr.xr2c14_qb))
bhold_r2c15 xarr.xr2c15_q xarr.xr2c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr2c15_qb) + v(xarr.xr2c15_q))
bhold_r3c0 xarr.xr3c0_q xarr.xr3c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c0_qb) + v(xarr.xr3c0_q))
bhold_r3c1 xarr.xr3c1_qb xarr.xr3c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c1_q) + v(xarr.xr3c1_qb))
bhold_r3c2 xarr.xr3c2_q xarr.xr3c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c2_qb) + v(xarr.xr3c2_q))
bhold_r3c3 xarr.xr3c3_qb xarr.xr3c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c3_q) + v(xarr.xr3c3_qb))
bhold_r3c4 xarr.xr3c4_q xarr.xr3c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c4_qb) + v(xarr.xr3c4_q))
bhold_r3c5 xarr.xr3c5_qb xarr.xr3c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c5_q) + v(xarr.xr3c5_qb))
bhold_r3c6 xarr.xr3c6_q xarr.xr3c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c6_qb) + v(xarr.xr3c6_q))
bhold_r3c7 xarr.xr3c7_qb xarr.xr3c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c7_q) + v(xarr.xr3c7_qb))
bhold_r3c8 xarr.xr3c8_q xarr.xr3c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c8_qb) + v(xarr.xr3c8_q))
bhold_r3c9 xarr.xr3c9_qb xarr.xr3c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c9_q) + v(xarr.xr3c9_qb))
bhold_r3c10 xarr.xr3c10_q xarr.xr3c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c10_qb) + v(xarr.xr3c10_q))
bhold_r3c11 xarr.xr3c11_qb xarr.xr3c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c11_q) + v(xarr.xr3c11_qb))
bhold_r3c12 xarr.xr3c12_q xarr.xr3c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c12_qb) + v(xarr.xr3c12_q))
bhold_r3c13 xarr.xr3c13_qb xarr.xr3c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c13_q) + v(xarr.xr3c13_qb))
bhold_r3c14 xarr.xr3c14_q xarr.xr3c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c14_qb) + v(xarr.xr3c14_q))
bhold_r3c15 xarr.xr3c15_qb xarr.xr3c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr3c15_q) + v(xarr.xr3c15_qb))
bhold_r4c0 xarr.xr4c0_qb xarr.xr4c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c0_q) + v(xarr.xr4c0_qb))
bhold_r4c1 xarr.xr4c1_q xarr.xr4c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c1_qb) + v(xarr.xr4c1_q))
bhold_r4c2 xarr.xr4c2_qb xarr.xr4c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c2_q) + v(xarr.xr4c2_qb))
bhold_r4c3 xarr.xr4c3_q xarr.xr4c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c3_qb) + v(xarr.xr4c3_q))
bhold_r4c4 xarr.xr4c4_qb xarr.xr4c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c4_q) + v(xarr.xr4c4_qb))
bhold_r4c5 xarr.xr4c5_q xarr.xr4c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c5_qb) + v(xarr.xr4c5_q))
bhold_r4c6 xarr.xr4c6_qb xarr.xr4c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c6_q) + v(xarr.xr4c6_qb))
bhold_r4c7 xarr.xr4c7_q xarr.xr4c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c7_qb) + v(xarr.xr4c7_q))
bhold_r4c8 xarr.xr4c8_qb xarr.xr4c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c8_q) + v(xarr.xr4c8_qb))
bhold_r4c9 xarr.xr4c9_q xarr.xr4c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c9_qb) + v(xarr.xr4c9_q))
bhold_r4c10 xarr.xr4c10_qb xarr.xr4c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c10_q) + v(xarr.xr4c10_qb))
bhold_r4c11 xarr.xr4c11_q xarr.xr4c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c11_qb) + v(xarr.xr4c11_q))
bhold_r4c12 xarr.xr4c12_qb xarr.xr4c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c12_q) + v(xarr.xr4c12_qb))
bhold_r4c13 xarr.xr4c13_q xarr.xr4c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c13_qb) + v(xarr.xr4c13_q))
bhold_r4c14 xarr.xr4c14_qb xarr.xr4c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c14_q) + v(xarr.xr4c14_qb))
bhold_r4c15 xarr.xr4c15_q xarr.xr4c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr4c15_qb) + v(xarr.xr4c15_q))
bhold_r5c0 xarr.xr5c0_q xarr.xr5c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c0_qb) + v(xarr.xr5c0_q))
bhold_r5c1 xarr.xr5c1_qb xarr.xr5c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c1_q) + v(xarr.xr5c1_qb))
bhold_r5c2 xarr.xr5c2_q xarr.xr5c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c2_qb) + v(xarr.xr5c2_q))
bhold_r5c3 xarr.xr5c3_qb xarr.xr5c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c3_q) + v(xarr.xr5c3_qb))
bhold_r5c4 xarr.xr5c4_q xarr.xr5c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c4_qb) + v(xarr.xr5c4_q))
bhold_r5c5 xarr.xr5c5_qb xarr.xr5c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c5_q) + v(xarr.xr5c5_qb))
bhold_r5c6 xarr.xr5c6_q xarr.xr5c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c6_qb) + v(xarr.xr5c6_q))
bhold_r5c7 xarr.xr5c7_qb xarr.xr5c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c7_q) + v(xarr.xr5c7_qb))
bhold_r5c8 xarr.xr5c8_q xarr.xr5c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c8_qb) + v(xarr.xr5c8_q))
bhold_r5c9 xarr.xr5c9_qb xarr.xr5c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c9_q) + v(xarr.xr5c9_qb))
bhold_r5c10 xarr.xr5c10_q xarr.xr5c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c10_qb) + v(xarr.xr5c10_q))
bhold_r5c11 xarr.xr5c11_qb xarr.xr5c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c11_q) + v(xarr.xr5c11_qb))
bhold_r5c12 xarr.xr5c12_q xarr.xr5c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c12_qb) + v(xarr.xr5c12_q))
bhold_r5c13 xarr.xr5c13_qb xarr.xr5c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c13_q) + v(xarr.xr5c13_qb))
bhold_r5c14 xarr.xr5c14_q xarr.xr5c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c14_qb) + v(xarr.xr5c14_q))
bhold_r5c15 xarr.xr5c15_qb xarr.xr5c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr5c15_q) + v(xarr.xr5c15_qb))
bhold_r6c0 xarr.xr6c0_qb xarr.xr6c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c0_q) + v(xarr.xr6c0_qb))
bhold_r6c1 xarr.xr6c1_q xarr.xr6c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c1_qb) + v(xarr.xr6c1_q))
bhold_r6c2 xarr.xr6c2_qb xarr.xr6c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c2_q) + v(xarr.xr6c2_qb))
bhold_r6c3 xarr.xr6c3_q xarr.xr6c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c3_qb) + v(xarr.xr6c3_q))
bhold_r6c4 xarr.xr6c4_qb xarr.xr6c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c4_q) + v(xarr.xr6c4_qb))
bhold_r6c5 xarr.xr6c5_q xarr.xr6c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c5_qb) + v(xarr.xr6c5_q))
bhold_r6c6 xarr.xr6c6_qb xarr.xr6c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c6_q) + v(xarr.xr6c6_qb))
bhold_r6c7 xarr.xr6c7_q xarr.xr6c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c7_qb) + v(xarr.xr6c7_q))
bhold_r6c8 xarr.xr6c8_qb xarr.xr6c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c8_q) + v(xarr.xr6c8_qb))
bhold_r6c9 xarr.xr6c9_q xarr.xr6c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c9_qb) + v(xarr.xr6c9_q))
bhold_r6c10 xarr.xr6c10_qb xarr.xr6c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c10_q) + v(xarr.xr6c10_qb))
bhold_r6c11 xarr.xr6c11_q xarr.xr6c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c11_qb) + v(xarr.xr6c11_q))
bhold_r6c12 xarr.xr6c12_qb xarr.xr6c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c12_q) + v(xarr.xr6c12_qb))
bhold_r6c13 xarr.xr6c13_q xarr.xr6c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c13_qb) + v(xarr.xr6c13_q))
bhold_r6c14 xarr.xr6c14_qb xarr.xr6c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c14_q) + v(xarr.xr6c14_qb))
bhold_r6c15 xarr.xr6c15_q xarr.xr6c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr6c15_qb) + v(xarr.xr6c15_q))
bhold_r7c0 xarr.xr7c0_q xarr.xr7c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c0_qb) + v(xarr.xr7c0_q))
bhold_r7c1 xarr.xr7c1_qb xarr.xr7c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c1_q) + v(xarr.xr7c1_qb))
bhold_r7c2 xarr.xr7c2_q xarr.xr7c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c2_qb) + v(xarr.xr7c2_q))
bhold_r7c3 xarr.xr7c3_qb xarr.xr7c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c3_q) + v(xarr.xr7c3_qb))
bhold_r7c4 xarr.xr7c4_q xarr.xr7c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c4_qb) + v(xarr.xr7c4_q))
bhold_r7c5 xarr.xr7c5_qb xarr.xr7c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c5_q) + v(xarr.xr7c5_qb))
bhold_r7c6 xarr.xr7c6_q xarr.xr7c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c6_qb) + v(xarr.xr7c6_q))
bhold_r7c7 xarr.xr7c7_qb xarr.xr7c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c7_q) + v(xarr.xr7c7_qb))
bhold_r7c8 xarr.xr7c8_q xarr.xr7c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c8_qb) + v(xarr.xr7c8_q))
bhold_r7c9 xarr.xr7c9_qb xarr.xr7c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c9_q) + v(xarr.xr7c9_qb))
bhold_r7c10 xarr.xr7c10_q xarr.xr7c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c10_qb) + v(xarr.xr7c10_q))
bhold_r7c11 xarr.xr7c11_qb xarr.xr7c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c11_q) + v(xarr.xr7c11_qb))
bhold_r7c12 xarr.xr7c12_q xarr.xr7c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c12_qb) + v(xarr.xr7c12_q))
bhold_r7c13 xarr.xr7c13_qb xarr.xr7c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c13_q) + v(xarr.xr7c13_qb))
bhold_r7c14 xarr.xr7c14_q xarr.xr7c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c14_qb) + v(xarr.xr7c14_q))
bhold_r7c15 xarr.xr7c15_qb xarr.xr7c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr7c15_q) + v(xarr.xr7c15_qb))
bhold_r8c0 xarr.xr8c0_qb xarr.xr8c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c0_q) + v(xarr.xr8c0_qb))
bhold_r8c1 xarr.xr8c1_q xarr.xr8c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c1_qb) + v(xarr.xr8c1_q))
bhold_r8c2 xarr.xr8c2_qb xarr.xr8c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c2_q) + v(xarr.xr8c2_qb))
bhold_r8c3 xarr.xr8c3_q xarr.xr8c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c3_qb) + v(xarr.xr8c3_q))
bhold_r8c4 xarr.xr8c4_qb xarr.xr8c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c4_q) + v(xarr.xr8c4_qb))
bhold_r8c5 xarr.xr8c5_q xarr.xr8c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c5_qb) + v(xarr.xr8c5_q))
bhold_r8c6 xarr.xr8c6_qb xarr.xr8c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c6_q) + v(xarr.xr8c6_qb))
bhold_r8c7 xarr.xr8c7_q xarr.xr8c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c7_qb) + v(xarr.xr8c7_q))
bhold_r8c8 xarr.xr8c8_qb xarr.xr8c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c8_q) + v(xarr.xr8c8_qb))
bhold_r8c9 xarr.xr8c9_q xarr.xr8c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c9_qb) + v(xarr.xr8c9_q))
bhold_r8c10 xarr.xr8c10_qb xarr.xr8c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c10_q) + v(xarr.xr8c10_qb))
bhold_r8c11 xarr.xr8c11_q xarr.xr8c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c11_qb) + v(xarr.xr8c11_q))
bhold_r8c12 xarr.xr8c12_qb xarr.xr8c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c12_q) + v(xarr.xr8c12_qb))
bhold_r8c13 xarr.xr8c13_q xarr.xr8c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c13_qb) + v(xarr.xr8c13_q))
bhold_r8c14 xarr.xr8c14_qb xarr.xr8c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c14_q) + v(xarr.xr8c14_qb))
bhold_r8c15 xarr.xr8c15_q xarr.xr8c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr8c15_qb) + v(xarr.xr8c15_q))
bhold_r9c0 xarr.xr9c0_q xarr.xr9c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c0_qb) + v(xarr.xr9c0_q))
bhold_r9c1 xarr.xr9c1_qb xarr.xr9c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c1_q) + v(xarr.xr9c1_qb))
bhold_r9c2 xarr.xr9c2_q xarr.xr9c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c2_qb) + v(xarr.xr9c2_q))
bhold_r9c3 xarr.xr9c3_qb xarr.xr9c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c3_q) + v(xarr.xr9c3_qb))
bhold_r9c4 xarr.xr9c4_q xarr.xr9c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c4_qb) + v(xarr.xr9c4_q))
bhold_r9c5 xarr.xr9c5_qb xarr.xr9c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c5_q) + v(xarr.xr9c5_qb))
bhold_r9c6 xarr.xr9c6_q xarr.xr9c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c6_qb) + v(xarr.xr9c6_q))
bhold_r9c7 xarr.xr9c7_qb xarr.xr9c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c7_q) + v(xarr.xr9c7_qb))
bhold_r9c8 xarr.xr9c8_q xarr.xr9c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c8_qb) + v(xarr.xr9c8_q))
bhold_r9c9 xarr.xr9c9_qb xarr.xr9c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c9_q) + v(xarr.xr9c9_qb))
bhold_r9c10 xarr.xr9c10_q xarr.xr9c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c10_qb) + v(xarr.xr9c10_q))
bhold_r9c11 xarr.xr9c11_qb xarr.xr9c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c11_q) + v(xarr.xr9c11_qb))
bhold_r9c12 xarr.xr9c12_q xarr.xr9c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c12_qb) + v(xarr.xr9c12_q))
bhold_r9c13 xarr.xr9c13_qb xarr.xr9c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c13_q) + v(xarr.xr9c13_qb))
bhold_r9c14 xarr.xr9c14_q xarr.xr9c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c14_qb) + v(xarr.xr9c14_q))
bhold_r9c15 xarr.xr9c15_qb xarr.xr9c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr9c15_q) + v(xarr.xr9c15_qb))
bhold_r10c0 xarr.xr10c0_qb xarr.xr10c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c0_q) + v(xarr.xr10c0_qb))
bhold_r10c1 xarr.xr10c1_q xarr.xr10c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c1_qb) + v(xarr.xr10c1_q))
bhold_r10c2 xarr.xr10c2_qb xarr.xr10c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c2_q) + v(xarr.xr10c2_qb))
bhold_r10c3 xarr.xr10c3_q xarr.xr10c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c3_qb) + v(xarr.xr10c3_q))
bhold_r10c4 xarr.xr10c4_qb xarr.xr10c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c4_q) + v(xarr.xr10c4_qb))
bhold_r10c5 xarr.xr10c5_q xarr.xr10c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c5_qb) + v(xarr.xr10c5_q))
bhold_r10c6 xarr.xr10c6_qb xarr.xr10c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c6_q) + v(xarr.xr10c6_qb))
bhold_r10c7 xarr.xr10c7_q xarr.xr10c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c7_qb) + v(xarr.xr10c7_q))
bhold_r10c8 xarr.xr10c8_qb xarr.xr10c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c8_q) + v(xarr.xr10c8_qb))
bhold_r10c9 xarr.xr10c9_q xarr.xr10c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c9_qb) + v(xarr.xr10c9_q))
bhold_r10c10 xarr.xr10c10_qb xarr.xr10c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c10_q) + v(xarr.xr10c10_qb))
bhold_r10c11 xarr.xr10c11_q xarr.xr10c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c11_qb) + v(xarr.xr10c11_q))
bhold_r10c12 xarr.xr10c12_qb xarr.xr10c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c12_q) + v(xarr.xr10c12_qb))
bhold_r10c13 xarr.xr10c13_q xarr.xr10c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c13_qb) + v(xarr.xr10c13_q))
bhold_r10c14 xarr.xr10c14_qb xarr.xr10c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c14_q) + v(xarr.xr10c14_qb))
bhold_r10c15 xarr.xr10c15_q xarr.xr10c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr10c15_qb) + v(xarr.xr10c15_q))
bhold_r11c0 xarr.xr11c0_q xarr.xr11c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c0_qb) + v(xarr.xr11c0_q))
bhold_r11c1 xarr.xr11c1_qb xarr.xr11c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c1_q) + v(xarr.xr11c1_qb))
bhold_r11c2 xarr.xr11c2_q xarr.xr11c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c2_qb) + v(xarr.xr11c2_q))
bhold_r11c3 xarr.xr11c3_qb xarr.xr11c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c3_q) + v(xarr.xr11c3_qb))
bhold_r11c4 xarr.xr11c4_q xarr.xr11c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c4_qb) + v(xarr.xr11c4_q))
bhold_r11c5 xarr.xr11c5_qb xarr.xr11c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c5_q) + v(xarr.xr11c5_qb))
bhold_r11c6 xarr.xr11c6_q xarr.xr11c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c6_qb) + v(xarr.xr11c6_q))
bhold_r11c7 xarr.xr11c7_qb xarr.xr11c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c7_q) + v(xarr.xr11c7_qb))
bhold_r11c8 xarr.xr11c8_q xarr.xr11c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c8_qb) + v(xarr.xr11c8_q))
bhold_r11c9 xarr.xr11c9_qb xarr.xr11c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c9_q) + v(xarr.xr11c9_qb))
bhold_r11c10 xarr.xr11c10_q xarr.xr11c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c10_qb) + v(xarr.xr11c10_q))
bhold_r11c11 xarr.xr11c11_qb xarr.xr11c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c11_q) + v(xarr.xr11c11_qb))
bhold_r11c12 xarr.xr11c12_q xarr.xr11c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c12_qb) + v(xarr.xr11c12_q))
bhold_r11c13 xarr.xr11c13_qb xarr.xr11c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c13_q) + v(xarr.xr11c13_qb))
bhold_r11c14 xarr.xr11c14_q xarr.xr11c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c14_qb) + v(xarr.xr11c14_q))
bhold_r11c15 xarr.xr11c15_qb xarr.xr11c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr11c15_q) + v(xarr.xr11c15_qb))
bhold_r12c0 xarr.xr12c0_qb xarr.xr12c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c0_q) + v(xarr.xr12c0_qb))
bhold_r12c1 xarr.xr12c1_q xarr.xr12c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c1_qb) + v(xarr.xr12c1_q))
bhold_r12c2 xarr.xr12c2_qb xarr.xr12c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c2_q) + v(xarr.xr12c2_qb))
bhold_r12c3 xarr.xr12c3_q xarr.xr12c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c3_qb) + v(xarr.xr12c3_q))
bhold_r12c4 xarr.xr12c4_qb xarr.xr12c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c4_q) + v(xarr.xr12c4_qb))
bhold_r12c5 xarr.xr12c5_q xarr.xr12c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c5_qb) + v(xarr.xr12c5_q))
bhold_r12c6 xarr.xr12c6_qb xarr.xr12c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c6_q) + v(xarr.xr12c6_qb))
bhold_r12c7 xarr.xr12c7_q xarr.xr12c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c7_qb) + v(xarr.xr12c7_q))
bhold_r12c8 xarr.xr12c8_qb xarr.xr12c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c8_q) + v(xarr.xr12c8_qb))
bhold_r12c9 xarr.xr12c9_q xarr.xr12c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c9_qb) + v(xarr.xr12c9_q))
bhold_r12c10 xarr.xr12c10_qb xarr.xr12c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c10_q) + v(xarr.xr12c10_qb))
bhold_r12c11 xarr.xr12c11_q xarr.xr12c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c11_qb) + v(xarr.xr12c11_q))
bhold_r12c12 xarr.xr12c12_qb xarr.xr12c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c12_q) + v(xarr.xr12c12_qb))
bhold_r12c13 xarr.xr12c13_q xarr.xr12c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c13_qb) + v(xarr.xr12c13_q))
bhold_r12c14 xarr.xr12c14_qb xarr.xr12c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c14_q) + v(xarr.xr12c14_qb))
bhold_r12c15 xarr.xr12c15_q xarr.xr12c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr12c15_qb) + v(xarr.xr12c15_q))
bhold_r13c0 xarr.xr13c0_q xarr.xr13c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c0_qb) + v(xarr.xr13c0_q))
bhold_r13c1 xarr.xr13c1_qb xarr.xr13c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c1_q) + v(xarr.xr13c1_qb))
bhold_r13c2 xarr.xr13c2_q xarr.xr13c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c2_qb) + v(xarr.xr13c2_q))
bhold_r13c3 xarr.xr13c3_qb xarr.xr13c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c3_q) + v(xarr.xr13c3_qb))
bhold_r13c4 xarr.xr13c4_q xarr.xr13c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c4_qb) + v(xarr.xr13c4_q))
bhold_r13c5 xarr.xr13c5_qb xarr.xr13c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c5_q) + v(xarr.xr13c5_qb))
bhold_r13c6 xarr.xr13c6_q xarr.xr13c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c6_qb) + v(xarr.xr13c6_q))
bhold_r13c7 xarr.xr13c7_qb xarr.xr13c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c7_q) + v(xarr.xr13c7_qb))
bhold_r13c8 xarr.xr13c8_q xarr.xr13c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c8_qb) + v(xarr.xr13c8_q))
bhold_r13c9 xarr.xr13c9_qb xarr.xr13c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c9_q) + v(xarr.xr13c9_qb))
bhold_r13c10 xarr.xr13c10_q xarr.xr13c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c10_qb) + v(xarr.xr13c10_q))
bhold_r13c11 xarr.xr13c11_qb xarr.xr13c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c11_q) + v(xarr.xr13c11_qb))
bhold_r13c12 xarr.xr13c12_q xarr.xr13c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c12_qb) + v(xarr.xr13c12_q))
bhold_r13c13 xarr.xr13c13_qb xarr.xr13c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c13_q) + v(xarr.xr13c13_qb))
bhold_r13c14 xarr.xr13c14_q xarr.xr13c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c14_qb) + v(xarr.xr13c14_q))
bhold_r13c15 xarr.xr13c15_qb xarr.xr13c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr13c15_q) + v(xarr.xr13c15_qb))
bhold_r14c0 xarr.xr14c0_qb xarr.xr14c0_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c0_q) + v(xarr.xr14c0_qb))
bhold_r14c1 xarr.xr14c1_q xarr.xr14c1_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c1_qb) + v(xarr.xr14c1_q))
bhold_r14c2 xarr.xr14c2_qb xarr.xr14c2_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c2_q) + v(xarr.xr14c2_qb))
bhold_r14c3 xarr.xr14c3_q xarr.xr14c3_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c3_qb) + v(xarr.xr14c3_q))
bhold_r14c4 xarr.xr14c4_qb xarr.xr14c4_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c4_q) + v(xarr.xr14c4_qb))
bhold_r14c5 xarr.xr14c5_q xarr.xr14c5_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c5_qb) + v(xarr.xr14c5_q))
bhold_r14c6 xarr.xr14c6_qb xarr.xr14c6_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c6_q) + v(xarr.xr14c6_qb))
bhold_r14c7 xarr.xr14c7_q xarr.xr14c7_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c7_qb) + v(xarr.xr14c7_q))
bhold_r14c8 xarr.xr14c8_qb xarr.xr14c8_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c8_q) + v(xarr.xr14c8_qb))
bhold_r14c9 xarr.xr14c9_q xarr.xr14c9_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c9_qb) + v(xarr.xr14c9_q))
bhold_r14c10 xarr.xr14c10_qb xarr.xr14c10_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c10_q) + v(xarr.xr14c10_qb))
bhold_r14c11 xarr.xr14c11_q xarr.xr14c11_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c11_qb) + v(xarr.xr14c11_q))
bhold_r14c12 xarr.xr14c12_qb xarr.xr14c12_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c12_q) + v(xarr.xr14c12_qb))
bhold_r14c13 xarr.xr14c13_q xarr.xr14c13_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c13_qb) + v(xarr.xr14c13_q))
bhold_r14c14 xarr.xr14c14_qb xarr.xr14c14_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c14_q) + v(xarr.xr14c14_qb))
bhold_r14c15 xarr.xr14c15_q xarr.xr14c15_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr14c15_qb) + v(xarr.xr14c15_q))
bhold_r15c0 xarr.xr15c0_q xarr.xr15c0_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c0_qb) + v(xarr.xr15c0_q))
bhold_r15c1 xarr.xr15c1_qb xarr.xr15c1_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c1_q) + v(xarr.xr15c1_qb))
bhold_r15c2 xarr.xr15c2_q xarr.xr15c2_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c2_qb) + v(xarr.xr15c2_q))
bhold_r15c3 xarr.xr15c3_qb xarr.xr15c3_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c3_q) + v(xarr.xr15c3_qb))
bhold_r15c4 xarr.xr15c4_q xarr.xr15c4_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c4_qb) + v(xarr.xr15c4_q))
bhold_r15c5 xarr.xr15c5_qb xarr.xr15c5_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c5_q) + v(xarr.xr15c5_qb))
bhold_r15c6 xarr.xr15c6_q xarr.xr15c6_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c6_qb) + v(xarr.xr15c6_q))
bhold_r15c7 xarr.xr15c7_qb xarr.xr15c7_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c7_q) + v(xarr.xr15c7_qb))
bhold_r15c8 xarr.xr15c8_q xarr.xr15c8_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c8_qb) + v(xarr.xr15c8_q))
bhold_r15c9 xarr.xr15c9_qb xarr.xr15c9_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c9_q) + v(xarr.xr15c9_qb))
bhold_r15c10 xarr.xr15c10_q xarr.xr15c10_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c10_qb) + v(xarr.xr15c10_q))
bhold_r15c11 xarr.xr15c11_qb xarr.xr15c11_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c11_q) + v(xarr.xr15c11_qb))
bhold_r15c12 xarr.xr15c12_q xarr.xr15c12_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c12_qb) + v(xarr.xr15c12_q))
bhold_r15c13 xarr.xr15c13_qb xarr.xr15c13_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c13_q) + v(xarr.xr15c13_qb))
bhold_r15c14 xarr.xr15c14_q xarr.xr15c14_qb i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c14_qb) + v(xarr.xr15c14_q))
bhold_r15c15 xarr.xr15c15_qb xarr.xr15c15_q i = 1e-4 * v(hold) * max(0, 0.8 * v(vdda) - v(xarr.xr15c15_q) + v(xarr.xr15c15_qb))
