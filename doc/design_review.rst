Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan,
and a second time later from the same documents. Each row is a failing case that they showed, its
severity, the fix carried into the design, and the test or run that covers it with its result so far.
Results name the run and say whether they come from the schematic or the model. Every result below
is from the schematic; nothing is extracted yet.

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
     - make snm-fs (not run yet).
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
