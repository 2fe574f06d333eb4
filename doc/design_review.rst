Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and a second time later from the same documents. Each row is a failing case that they showed, its
severity, the fix carried into the design, and the test or run that covers it with its result so far.
Results name the run and say whether they come from the schematic, the extracted array or the model.
The rows V1 to V8 come from a review of the first transistor cut, made by reading its netlists and its
benches' waveforms, and the rows X1 on from a review of the later changes to the retention entry.
The rows Z1 to Z7 come from a review of the mode control (PD, CLR, RET, the regulator's enable, the
exit's one-shot and the entry latch) by a reviewer who had only the requirements and the netlists
and worked pin sequences through them in scratch simulations of the schematic array without
mismatch. The repairs' own before and after runs used the extracted array, also without mismatch.
The rows Z8 to Z12 come from a second review of the repairs and of the datasheet's sequencing
rules, made by reading the netlists and by hand analysis only. The rows T1 to T13 come from a review
of the whole run of commit 08303d2 with the extracted bitcell's netlist and review decks of the drv
case, and U3 and U4 from a review of the plan's changes that followed. The row E1 was found while
repairing them, and D1 and L1 by setting the documents and the loop bench against the project's own
runs.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 34

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and result so far
   * - R1
     - Idle clocking of the input latches and precharge gates adds 225 to 330 pJ to a key read.
     - Serious
     - The controller gates CLK outside access cycles, the macro toggles nothing in idle cycles, and
       the energy window starts from an active array entering power-down.
     - The macro bench prints the clear, ramp and read-out energies apart. Whole signoff run on
       commit d4ad9f8, tt: clear 28.6 to 31.0 pJ, ramp 120.9 to 127.2 pJ, read-out 89.7 to 90.6 pJ,
       241.6 to 246.4 pJ in all against 200 pJ. The ramp's steady 5 uA is open (pending list).
   * - R2
     - A header gate starting from VDD drags VDDA below ground at PD low, or below the code leaving
       retention.
     - Serious
     - The header gate is pre-biased at threshold through a replica PMOS during clear; leaving
       retention keeps the regulator on until RDY; the bitlines stay clamped until RDY.
     - Row ramp_vdda_min (ramp bench): -14.2 mV at worst (fs_hot), limit -50 mV, same run. The exit
       from retention is open: in the drv bench, outside CI, RDY rose with VDDA at 1.12 to 1.18 V
       after a retention exit (pending list).
   * - R3
     - Retention entry through the bleeder alone is too slow, and the header's turn-off kicks VDDA
       above VDD.
     - Serious
     - A switched 5 uA sink pulls VDDA to about 48 mV above the code, then the regulator and bleeder
       hold it; the header turns off on a slew-limited edge of about 1.5 uA.
     - Rows retention_settle and retention_undershoot (ret_entry bench, the header stood in by 6 pF
       to VDD): 3.27 us and -5.1 mV at worst, limits 4 us and -8 mV. Row ramp_turnoff_max: VDDA never
       above VDD at turn-off. Same run. The entry with the real header runs only in the drv bench.
   * - R4
     - A fixed ramp wait ends before the ramp at ss_cold.
     - Serious
     - The macro gives RDY (VDDA above 95 % of VDD), and the controller waits for it.
     - The macro bench counts every bit as an error when RDY is low at the first access. Same run:
       0 errors at every corner, t_rdy_us 8.8 (sf_cold) to 12.1 (ss_cold).
   * - R5
     - One read cannot time every output edge.
     - Serious
     - The read bench writes complementary rows 15 and 14 and reads 15, 14, 15.
     - The read bench's measurement fails unless it finds all 32 edges (tests/test_measure.py covers
       the missing-edge case). Same run: 3.02 to 3.11 ns at ss_cold, 3 samples, all edges found.
   * - R6
     - One window of eight codes cannot bracket a whole row's DRVs.
     - Serious
     - Each pattern steps the union of the eight codes nearest each cell's butterfly DRV.
     - vetsel.drv.stepped_codes and its test; the drv bench fails a cell whose butterfly DRV lies
       outside its stepped codes. The drv bench has not completed a run yet.
   * - R7
     - The CI time was miscounted.
     - Serious
     - Shorter macro and drv decks, the drv bench may simulate the critical row alone.
     - CPU time per run is logged against the plan's table in the closing notes; the drv bench is
       not yet within its budget and is left out of CI.
   * - R8
     - The retention error budget had no margin.
     - Minor
     - OTA 5 mV (pair 250 um a side) and string 1 mV in quadrature, 8.1 mV in all.
     - The retention bench prints tap and OTA errors apart (tap_err_*, ota_err_*).
   * - R9
     - The SNM target was a median against a 160-cell minimum.
     - Minor
     - Target: least lobe over 30 samples at fs_hot at least 130 mV.
     - make snm-fs, outside CI, as recorded in the crossings note: least lobe 326.4 mV over 30
       samples at fs_hot (schematic bitcell).
   * - R10
     - A write that matches the power-up state proves nothing.
     - Minor
     - The macro bench writes the complement of what it read and counts read-back errors against
       the written bits; a planted weak write driver must raise errors.
     - Fault weak_write_driver against main_tt (tests/faults); the periph bench with the patch
       applied loses both writes (run outside signoff).
   * - R11
     - The hold's flip time was misstated.
     - Minor
     - The drv bench prints the flip time one and two steps under the butterfly DRV.
     - Not run yet (drv bench).
   * - S1
     - A 1 us clear can end before the header is off, so VDDA is never discharged and the key comes
       from the wordlines falling; nothing checks remanence.
     - Serious
     - The VDDA clamp turns on with PD and the pre-bias pulls the header gate up at once, so VDDA is
       discharged within the clear; the macro bench raises PD and CLR together from an active array.
     - Macro bench (PD and CLR together, 1.2 us clear). The remanence check (the same draw powered
       up after all 0 and all 1) belongs to the model bench, which is not built; it is on the
       pending list.
   * - S2
     - Read SNM judged at full VDDA, while the key is read with VDDA at 95 % of VDD under
       full-swing wordlines and bitlines.
     - Serious
     - The snm bench holds VDDA at 95 % of VDD with wordline and bitlines at VDD.
     - Row read_snm (snm bench), same run: least 261.1 mV at sf_cold over 10 samples at every corner.
   * - S3
     - The fhd bench could rank cells on butterfly DRV differences that the tester cannot measure,
       and a 100/100 cell is ranked ahead of a 116/300 cell.
     - Serious
     - Butterfly DRVs are turned into tester codes (16 mV steps, 100 mV floor) before selection;
       cells with no measured difference rank last and the selection reports how many it used.
     - vetsel.production.tester_code and select, with tests; the fhd bench is not built.
   * - V1
     - The regulator's enable latch had set and reset both asserted in power-down and clear, and it set
       when PD fell, so VDDA stepped from 0.1 to 0.6 V in 20 to 40 ns at every key power-up and the
       cells decided on that step.
     - Serious
     - reg_on is set by RET with PD low and reset by PD or by RDY with RET low, and the set is gated
       by the reset (Z6).
     - Row ramp_shape (macro bench, steepest VDDA rise in any 200 ns from PD falling to RDY, at most
       100 mV, every corner, 2 samples). Block runs: 49.2 and 55.9 mV at tt, 53.9 and 60.5 mV at
       ss_cold, reg_on at most 1 mV through the key read. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): 47.1 to 69.6 mV at every corner (worst ff_hot), 0 errors in all 11 macro runs.
   * - V2
     - The retention block ran at half its bias in the macro, because its mirrors were ratioed to a 2/4
       diode of its own benches and the macro's diode was 4/4.
     - Serious
     - One bias cell (bias) is the only source of nbias; the macro and every block bench instantiate
       it, and every mirror says its current against its diode.
     - The retention rows and retention_settle, rerun with the bias cell. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): retention errors +5.07 and -3.29 mV at worst, settle 2.64 to 3.43 us.
   * - V3
     - The OTA's offset was set by its folding resistors and load mirror, not its pair (sigma 4.9 mV
       at fs_hot against 1.7 mV planned).
     - Serious
     - The pair carries 2 uA of each 3 uA folding sink, the cascodes and load mirror 1 uA, and the
       pair is 400 um a side.
     - Rows retention_error_high and _low (30 samples, every corner). Block runs: +5.07 and -3.29 mV
       at worst (fs_hot and ff_hot), output minus tap sigma 1.22 to 1.26 mV, tap minus code 0.16 to
       0.17 mV. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): +5.07 mV (fs_hot) and -3.29 mV (ff_hot), met at every corner.
   * - V4
     - The drv bench's figure was a solver artefact: one trapezoidal step across RDY's edge, a lumped
       load that became a crowbar, and a wait that logged its time-out as RDY.
     - Serious
     - Gear, PWL pins and a 200 ns step limit, off devices for the other 15 rows' load, and a wait that
       counts its time-outs; the bench is in the configuration.
     - Rows drv_agreement and drv_timeouts (every corner, 2 samples). A block run at tt without
       mismatch gave one time-out and 3.69 steps, so the exit is still wrong. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): 11 to 18 steps at tt, ss_cold, sf_cold and ff_hot, 6 and 9 time-outs at ff_hot, and both fs_hot runs stopped with a fatal ngspice error. Open, on the pending list. Later scratch runs found the drv
       bench's hot-corner writes lost to a refused PWL alter (now loaded through a vector), the early
       RDY of Y1 a solver step (now paced), and the transient DRV out of reach with a 20 us hold at tt
       and the cold corners, where cells one step under their butterfly DRV hold for 0.1 to over
       1 ms. On the pending list, with an out_of_reach entry asked for drv_agreement.
   * - V5
     - Leaving retention took 15 to 16 us to RDY at tt, because the header gate fell from VDD for about
       5 us before VDDA moved.
     - Serious
     - A one-shot of about 0.35 us after RET falls pre-biases the header's gate through the replica,
       with the regulator on until RDY.
     - Row retention_exit (ramp bench, RET low to RDY after a hold at code 0, at most 16 us, ss_cold).
       The ramp bench at ss_cold showed RDY rising with VDDA at 55 % of VDD after the clear and at
       20 % after the exit, so its figure is not valid and the RDY detector is open. With the extracted array (424 fF on VDDA) the early RDY did not recur: Whole signoff run on a clean clone of commit ce0fa37 (extracted array): RET low to RDY 8.5 to 10.8 us, RDY at 96.7 to 97.6 % of VDD after the clear and after the exit at every corner (rows rdy_level and rdy_level_exit, added after that run, judged on ramp bench runs of the same netlist).
   * - V6
     - A macro run used 2.8 GB and 18 to 20 CPU minutes, and eight side by side ran the machine out
       of memory.
     - Serious
     - PWL pins, gear with a 10 ns step limit, only the read nodes saved on a 1 ns grid, energy from an
       in-circuit integrator; the parallel runs of signoff are bounded by memory in the Makefile.
     - Not met. The kit's transistors cost about 1 MB each in ngspice and their subcircuit expansion
       grows with the square of the device count, so every bench with the whole array holds 1.3 to
       2.9 GB. A macro run takes 14 to 17 CPU minutes (plan 5), about 10 of them in its 96 clocked
       cycles. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): about 66 minutes for the spec rows and about 25 more for the fault on 8 cores; on the pending list. The
       quadratic set-up came from gates sized by parameter, whose transistors keep all 48 model bins;
       fixed-size gate cells cut the macro's set-up from 66 to 14 s and its size from 2.91 to 2.70 GB
       (scratch runs, nominal figures unchanged). A kit transistor still costs 0.77 MB pruned to one
       bin, and the array alone holds 1.22 GB, so 1 GB a run cannot be reached with the whole array
       at transistor level in this simulator, and the macro's transient alone takes about 17 CPU
       minutes. Whole signoff run on a clean clone of commit 08303d2: 88 minutes on 8 cores and 587
       CPU minutes, peak 2.71 GB a run.
   * - V7
     - Benches stood in for neighbours: a behavioural entry sink in the ramp bench and 6 pF to VDD
       for the header in the loop bench.
     - Minor
     - The ramp bench has the real control, bias, retention, decoder and array; the loop bench the
       header with its Miller capacitor and the array; ret_entry the control block as well.
     - Rows of the ramp, loop and ret_entry benches. Block runs: phase margin at least 68.7 deg and gain
       margin 15.3 dB, settle 2.57 to 3.42 us with VDDA never below the code. Whole signoff run on a clean clone of commit ce0fa37 (extracted array): phase margin at least 65.6 deg (ff_hot), gain margin 17.0 dB (ss_cold), settle at most 3.43 us, VDDA at least 0.21 mV above the code.
   * - V8
     - The retention block's enables included PD, so the bleeder, comparator and entry sink were on
       through the clear.
     - Minor
     - ret_s is RET with PD low.
     - The macro bench's clear energy: 26 pJ at ss_cold (block run). Whole signoff run on a clean clone of commit ce0fa37 (extracted array): clear energy 24.5 to 27.2 pJ at ss_cold and sf_cold; at tt, ff_hot and fs_hot a steady periphery current that is not yet found adds 132 to 1054 pJ (pending list).
   * - W1
     - A header gate resting at threshold in retention would fight the entry sink.
     - Minor
     - The gate goes to VDD on entry and stays there. Its edge takes 1.8 to 2.4 us and kicks VDDA up
       by 100 to 190 mV, so the entry timer holds VDDA at the comparator's tap until it has passed.
     - Rows retention_settle and retention_undershoot (ret_entry bench with the real header).
   * - X1
     - The retention entry timer runs out before the header's turn-off has finished (ff_hot: timer
       1.79 us, VDDA at the tap 2.08 us, header done 2.17 us; fs at 1.98 V, 0 C, res and cap high:
       timer 2.60 us, header done 3.57 us), so the settle tracks the timer and keeps about 0.35 us
       of margin (3.65 us at ss, 1.98 V, 0 C, res and cap high; 3.83 us at ff, 1.98 V, 70 C, res and cap
       high in make crossings).
     - Minor
     - The timer is gone. A detector in array_supply raises hdr_off once the header's gate is
       within about n Vt ln 10 of VDD (a 1/2 PMOS with its gate on the release diode and its source
       on the header's gate, against a 0.05 uA sink), and the entry holds VDDA at the tap until
       both the entry latch and hdr_off are set. A detector that trips about 200 mV lower (8/0.5)
       was tried in a scratch run and gained only 0.03 us.
     - Rows retention_settle and retention_undershoot (ret_entry bench). Runs of this change,
       extracted array, no mismatch: settle 3.29 us (tt), 3.30 us (ff_hot), 3.54 us (ss_cold),
       3.85 us at ff_hot_rc_high and 3.94 us at ss, 1.98 V, 0 C, res and cap high (a scratch
       corner). The hold now always outlasts the header's swing, but the margin at those two
       crossings is 0.06 to 0.15 us, set by the gate's last rise after VDDA reaches the tap
       (about 0.5 us) and the reference's decay to the code (about 0.8 us). It stays listed.
   * - Y1
     - In the drv bench with the solver held near 20 ns steps, RDY rose 0.45 to 0.49 us after RET
       fell with VDDA at 0.43 to 0.55 V in 2 of 57 retention exits at tt, and at 87 % of VDD in one
       exit at ff_hot. An early RDY releases the bitline clamps and starts precharge onto cells held
       at a few hundred millivolts.
     - Serious if it were the circuit
     - The solver, not the circuit. A replay of tt sample 2 with the same history reproduced the
       early RDY with the bench's steps (0.476 us, VDDA 0.514 V), where one 6 ns step at the end of
       the exit's pre-bias flipped the ready latch with SET low, and with 2 ns steps over that edge
       RDY came after 8.80 us at 1.749 V. The drv bench now holds the step near 2 ns while exit_n
       rises, and counts every RDY with VDDA under 90 % of VDD.
     - Row drv_rdy_early (drv bench, every corner, 2 samples). Scratch runs: 0 at tt and sf_cold.
       Whole signoff run on a clean clone of commit 08303d2 (extracted bitcells): 2 at tt sample 2
       (the first ramp at 86 % of VDD, an exit at 0.30 V) and 1 at fs_hot sample 2, so the ready
       latch still flips on long solver steps elsewhere; open, on the pending list.
   * - Z1
     - In power-down with any access pin high (the last address of a read-out is 15), the pin fed
       its input latch's transmission gate, whose PMOS sits in the gated periphery's well, and drove
       that supply up to about 1 V: 116 uA from ADDR3 alone at ff_hot, 81 uA at tt.
     - Serious
     - The latch's input stage is a clocked inverter, so a pin reaches transistor gates only.
     - Row pd_leakage_pins (leakage bench with every access pin high, ff_hot). Scratch runs at
       ff_hot: 131.6 uA with all 12 pins high before the fix, under 1 fA after it, with pd_leakage
       0.70 nA both times. Whole signoff run on a clean clone of commit 08303d2: under 1 fA and
       0.70 nA.
   * - Z2
     - A power-up whose CLR falls before PD, or that has no clear, loses the header's pre-bias: VDDA
       dipped to -99 mV and -197 mV at ss_cold, and without a clear RDY took over 20 us.
     - Serious
     - Not changed in the circuit. The datasheet's sequencing rules require a clear of at least 1 us
       before every power-up, with CLR falling no earlier than PD, and the controller must keep them.
     - Scratch review runs at ss_cold, fs_hot and ff_hot. The controller and its bench, which must
       check the order, are not built.
   * - Z4
     - A clear with RET high and RET falling 20 ns after PD set the regulator's enable through the
       key ramp, so the OTA pulled VDDA back from 89 to 25 mV at ss_cold while the cells decided,
       and the ramp then stepped 94 to 119 mV in 200 ns.
     - Serious
     - Not changed in the circuit. The datasheet requires RET low in power-down and through the
       clear, and RET may rise only with RDY high.
     - Scratch review runs at ss_cold and ff_hot. The controller and its bench are not built.
   * - Z3
     - At code 0, RET low for 5 or 20 ns in a hold, or a re-entry 0.1 or 1 us after an exit, took
       VDDA down to 37 to 51 mV, because RET low also unbiased the entry comparator, and on re-entry
       the 5 uA sink ran for the 0.2 us that the comparator needed from a VDDA already under the tap.
     - Serious for the DRV data
     - The entry comparator is enabled by reg_on, which holds from RET until RDY. A first attempt
       that cleared the entry latch on reg_on instead left the pass gate parked and took VDDA below
       ground on a 1 us re-entry, so it was dropped. The datasheet requires RET to stay low from an
       exit until RDY.
     - Scratch copies of the review decks at ss_cold: the 5 and 20 ns RET lows and the 0.1 us
       re-entry now reach 9.1, 8.8 and 9.5 mV under the code (limit 8 mV), and the 1 us re-entry
       still 62.4 mV under it, which is open and on the pending list.
   * - Z5
     - A RET pulse of 5 or 100 ns in active mode armed the exit's one-shot, which pulled a fully on
       header's gate up to 1.15 V and kicked VDDA 100 to 200 mV above VDD (ff_hot and tt).
     - Minor
     - exit_arm is charged by a 0.06 uA copy of the release current, so it arms only after about
       1 us of retention.
     - Scratch copy of the review deck at ff_hot: VDDA above VDD fell from 165 and 99 mV to 3.3 and
       6.5 mV. Rows ramp_turnoff_max, retention_exit and rdy_level_exit (ramp bench).
   * - Z6
     - The reg_on latch's set and reset could both be asserted for about one gate delay, on RET
       rising with RDY high and on PD rising in retention (by reading).
     - Minor
     - The set is gated by the reset (reg_set is ret_s and not rclr).
     - A scratch run at ff_hot saw no overlap on RET rising before the fix, and reg_set rising
       0.4 ns after rclr fell after it. The PD-rising direction was only read.
   * - Z7
     - The ramp bench drove the control block's outputs pd_s, clr_s and ret_s from its pin sources,
       so the control block's buffers and its RET-and-not-PD gating were bypassed.
     - Minor
     - The sources drive their own pin nodes through 1 kohm and 50 fF into the control block, and
       the bench's step is limited to 5 ns, because at 20 ns the ready latch flipped in one step and
       gave a false RDY at VDDA 0.27 V.
     - Rows of the ramp bench. Whole signoff run on a clean clone of commit 08303d2: ramp_time 8.64
       to 11.51 us, retention_exit 10.86 us at ss_cold, rdy_level and rdy_level_exit 96.5 to 97.6 %,
       at most 0.7 mV above VDD.
   * - Z8
     - A retention of 0.8 to 1.4 us, after the repair of Z5, leaves the header's gate above
       threshold before exit_arm has armed, so the exit waits 3.7 to 5.3 us for the gate to come
       down and RDY takes about 19 to 20 us at the slow corner (hand analysis).
     - Minor
     - The datasheet requires RET high for at least 4 us. Arming on the header gate's level
       instead of on time is not done.
     - No run. The controller's bench, not built, must hold the rule.
   * - Z9
     - A clear whose CLR is already high as PD rises switches the 24/0.15 VDDA clamp on 2 to 4 ns
       after PD while the header's gate is near VSS, for about 1 to 2 ns of crowbar and a gate kick
       of about -1.6 V (hand analysis).
     - Minor
     - The datasheet requires CLR to rise at least 0.5 us after PD.
     - No run.
   * - Z10
     - Inputs that change as CLK falls pass the transparent input latches while the last row's
       wordline is still on, so a write can reach the wrong row (hand analysis). The new latch is
       one stage faster than the old one.
     - Minor
     - The datasheet gives a hold of at least 1 ns after CLK falls. The macro's own benches change
       inputs 8 ns before the rising edge.
     - No run.
   * - Z11
     - A clock edge within about 8 ns of RDY opens a wordline onto bitlines still at VSS, because
       the precharge release follows RDY through four slow inverters, and the row's retention data
       is lost (hand analysis).
     - Minor
     - The datasheet requires the first CLK rising edge at least 20 ns after RDY.
     - No run. The macro bench's first edge comes microseconds after RDY.
   * - Z12
     - With PD low while VDD rises, the ready and regulator latches power up undefined, and RDY can
       release the bitline clamps during the cells' decision (hand analysis).
     - Minor
     - The datasheet requires PD high while VDD rises and until the first clear.
     - No run.
   * - T1
     - The drawn bitcell was not electrically symmetric: q saw 249 aF to VDDA against 228 aF for qb,
       86 and 21 aF to the bitlines against 68 and 9 aF, and 60 against 67 aF to the wordline, so the
       key leaned to 1 (uniformity 56.6 to 60.2 % at tt, extracted).
     - Serious
     - The cell is redrawn as its own image turned 180 degrees about its centre.
     - Extracted inner cell: q and qb equal to 0.2 aF on every net (datasheet, Layout). Row cell_skew:
       +0.25 mV at tt. The old macro bench on the redrawn array gave 47.3 to 51.2 % at tt (three
       samples); the row uniformity is judged in the whole run. The array configuration passes DRC,
       LVS and extraction, array_read_snm is 375.9 mV at ss_cold, read_access 2.99 ns at ss_cold
       without mismatch, and the layout fault still fails LVS.
   * - T2
     - The 20 us DRV cannot agree with the butterfly, and the drv bench gave time-outs, early RDYs,
       dips after RDY and posts that stopped on an open DRV, at 18 to 29 CPU minutes a run.
     - Serious
     - drv_agreement is out of reach (the lock's entry) and stays printed. The bench paces the exit
       pre-bias, VDDA's steep rise after it, the top of every ramp and RDY's edge, runs at abstol
       1e-14, and loads its pins with 1 ns edges so no write is lost to merged breakpoints. Each
       artefact was replayed on a fine step and found to be the solver (failure notes).
     - Rows drv_timeouts, drv_rdy_early and drv_rdy_dip, 0 and under 1 mV at tt and ss_cold with the
       20 us hold without mismatch. The whole run judges them with mismatch. The bench still takes
       12.5 to 14.6 CPU minutes a run, against 4 (pending list).
   * - T3
     - A 20 us production hold would select at random.
     - Serious
     - The production hold is the least hold of 20 us, 200 us, 2 ms and 20 ms that agrees within one
       step at tt (make drv-hold).
     - make drv-hold at tt: 3.31 steps at 20 us and at 200 us; the 2 ms and 20 ms runs are not valid
       yet (an early RDY and dips of 60 to 153 mV), so the hold is open (pending list).
   * - T4
     - CI could not hold the rest of the specification: 587 CPU minutes and 88 minutes on 8 cores.
     - Serious
     - The macro bench starts from an active array, writes two rows and reads them back, and holds
       the ramp rows. The ramp bench is gone, its exit rows held by ret_entry.
     - Macro bench: 8.1 to 9.2 CPU minutes a run and 2.68 GB (plan 6). The whole run's time is in
       the README. The drv bench is the largest remaining cost (pending list).
   * - T5
     - Leftovers of earlier turns: the entry timer of X1, the re-entry of Z3, the drv bench never
       run at the crossings, and the SNM check of R9 shown as not run although its run was recorded.
     - Minor
     - X1 as in its row. The datasheet requires RET low from an exit until RDY (Z3), which the
       controller must keep. R9's row gives its run.
     - X1 and R9 rows. Z3 stays on the pending list until the controller's bench asserts the rule.
   * - T6
     - The datasheet claimed that the twisted cross-coupling gave q and qb the same wiring.
     - Minor
     - The claim is gone, and the datasheet gives the extracted balance net by net and cell_skew.
     - Datasheet, Layout.
   * - T7
     - The sense bench switched precharge on just before the split and left it on through SAE, so
       only 48 % of a 100 mV split reached the latch at ss_cold and sense_offset read about twice
       the latch offset.
     - Serious
     - Precharge starts on and is released at 1 ns, before the split, as in a read.
     - Row sense_offset, 30 samples at ss_cold (schematic column, run of this change): sigma
       7.01 mV, limit 15 mV. At the four crossings without mismatch the offset is -1 mV, the
       sweep's 2 mV grid.
   * - T8
     - The macro bench raised PD and CLR together, which the datasheet forbids.
     - Serious
     - The macro bench raises CLR 0.5 us after PD, clears for 1.2 us and drops CLR 100 ns after PD.
       A short bench (make clear-order) shows the forbidden order.
     - clear_order bench at tt, no mismatch: 298 uA through the header and 3.1 mA through the strong
       clamp, against 16 uA and 0.47 mA in the legal order, and the header's gate at -0.93 V. The
       key-read rows come from the legal order in the whole run.
   * - T9
     - The ready detector trips a fixed n Vt ln 10 below VDD, not at 5 % of VDD.
     - Minor
     - The detector's comment and the datasheet give the trip as 35 to 60 mV below VDD, set by
       temperature.
     - Rows rdy_level and rdy_level_exit.
   * - T10
     - The replica's comment said that SAE fires when a real bitline has moved half as far as the
       replica, but the split at SAE is 1171 mV at ss_cold.
     - Minor
     - The comment now says what the replica does. Loading it for a split of a few hundred
       millivolts waits until the specification is built.
     - Row sense_split. Listed as sense_timing on the pending list.
   * - T11
     - The header's turn-off mirror gives about 2.8 uA, not the 1.5 uA of its comment.
     - Minor
     - The comment gives the mirror's ratio and current. The entry was rerun at ff_hot and at the
       crossings with the new hold of X1.
     - Row retention_settle, ret_entry bench, as in X1.
   * - T12
     - RDY pulsed to 1.93 V for 4 ns, 0.16 us after PD fell, at the tt models, 0 C and 1.98 V.
     - Serious
     - A replay of the old deck showed the solver crossing the weak clamp's release in one 2.2 ns
       step with the latch's set input low; with 1 ns or 0.1 ns breakpoints RDY stayed under 1 mV.
       The macro bench places 1 ns breakpoints for 0.5 us after PD falls. The circuit is unchanged.
     - Row macro_rdy_early: 0 at tt, 0 C, 1.98 V (two samples) and at tt, ss_cold, ff_hot and
       sf_cold on the old bitcell layout, but 1 at fs_hot sample 2, not yet replayed (pending list).
       make crossings runs the macro at tt, 0 C, 1.98 V.
   * - U3
     - signoff's -j takes every core by default, and eight macro runs fill 24 GB.
     - Minor
     - The Makefile bounds -j by memory (3.4 GB a job) as well as by cores, and CI runs signoff
       through it.
     - .ci/run calls make test.
   * - U4
     - The CPU table's margin rested on cuts not yet timed.
     - Minor
     - Each bench is timed with /usr/bin/time.
     - Timings in the pending list's run_budgets row and the README.
   * - E1
     - Leaving retention at code 0, VDDA fell 14 mV under the code within 2 ns of RET falling, and
       then about 15 mV again over the next 0.1 us, while the regulator was still on (ret_entry
       bench, extracted array, no mismatch: -16.7 mV at ff_hot, -12.8 mV at tt, -7.8 mV at ss_cold).
     - Serious
     - The fast part is the channel charge of the bleeder and sink switches, dumped on VDDA as RET
       falls. Half-size dummies on ret_n now take it back (scratch run at ff_hot: 94 mV for 1 ns,
       then 98 mV). The slow part is the exit pre-bias pulling the header's gate down through the
       Miller capacitor faster than the regulator follows, and it is not fixed. Holding the bleeder
       on through the exit was tried and made it worse (52 mV).
     - Row retention_exit_undershoot (ret_entry bench, at least -8 mV), on the pending list.
   * - D1
     - The datasheet denied VDDA's dips at PD's fall and on exit, and omitted IBIAS's power-down
       current.
     - Minor
     - The datasheet and README state them.
     - Rows ramp_vdda_min, retention_exit_undershoot (pending).
   * - L1
     - The loop bench parked all 256 cells at balance at code 31, a load no hold has.
     - Minor
     - Sources idle once held keep a checkerboard at code 31.
     - Row loop_balanced_cells: 0 at every corner (commit c93adfe, extracted array).
