Runs at the crossings of the ranges
===================================

Each block's shortest bench runs once, outside CI, at corners where the specification's ranges
cross: slow devices cold at the high supply, fast devices hot at the low supply, and the passives
against the devices. ``make crossings`` runs them from ``benches/crossings.toml``, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_cold_hv
     - ss, 1.98 V, 0 C, nominal
   * - ff_hot_lv
     - ff, 1.62 V, 70 C, nominal
   * - ff_hot_rc_high
     - ff, 1.98 V, 70 C, resistors and capacitors high
   * - ss_cold_rc_low
     - ss, 1.62 V, 0 C, resistors and capacitors low

Results
-------

The sense and snm benches ran at all four corners (``signoff sim benches/crossings.toml sense snm``,
schematic bitcell and column, before the array's layout key was set). The sense row was rerun
after the sense bench was corrected to release precharge before the split, as in a read (design
review T7):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - sense, offset (mV, the sweep's 2 mV grid), precharge released before the split
     - -1
     - -1
     - -1
     - -1
   * - snm, least read SNM of the critical row (mV)
     - 450.2
     - 346.3
     - 392.7
     - 375.9

The ramp, retention, loop, ret_entry, periph, read and leakage benches then ran at all four corners
without mismatch (``signoff sim benches/crossings.toml``, commit 660c1df, extracted array where the
bench holds it, 62 CPU minutes in all). Every row that these benches hold was met at every crossing:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - ramp time (us)
     - 12.21
     - 9.10
     - 12.24
     - 9.03
   * - least VDDA after PD falls (mV)
     - -29.0
     - -27.8
     - -41.2
     - -18.5
   * - VDDA at RDY, key ramp and retention exit (% of VDD)
     - 98.2, 98.2
     - 96.3, 96.3
     - 97.0, 96.9
     - 97.8, 97.7
   * - RET falling to RDY (us)
     - 11.31
     - 8.63
     - 11.42
     - 8.65
   * - retention settle (us), least undershoot (mV)
     - 3.39, +0.16
     - 3.07, +0.32
     - 3.83, +0.28
     - 2.77, +0.17
   * - retention error, highest and lowest (mV)
     - +0.54, +0.10
     - +0.78, +0.23
     - +0.67, +0.21
     - +0.65, +0.09
   * - loop phase margin (deg), gain margin (dB), cells holding data at code 31
     - 67.5, 21.9
     - 65.7, 25.4
     - 73.6, 22.6
     - 59.6, 25.4
   * - power-down current (nA)
     - 0.46
     - 0.61
     - 0.70
     - 0.38
   * - read access (ns), bitline split at SAE (mV)
     - 1.96, 1529
     - 2.00, 1223
     - 1.44, 1438
     - 3.01, 1278
   * - wordline rise (ns), column writes both values
     - 0.17, yes
     - 0.18, yes
     - 0.15, yes
     - 0.23, yes

The loop row comes from a rerun of the loop bench on commit c93adfe (``signoff sim
benches/crossings.toml loop``), in which every cell held its data at code 31 at each corner.

The retention settle at ff_hot_rc_high, 3.83 us against the 4 us row, was the least margin found here.
It was the entry timer's case of design review X1. With the hold ending on hdr_off instead, a rerun
of the ret_entry bench at ff_hot_rc_high gave 3.85 us (extracted array of the old bitcell layout),
so the margin stays thin and listed. The drv bench has not run at
these corners yet, and it stays on the pending list.

The macro bench ran at the tt models, 0 C and 1.98 V (``tt_cold_hv``, two samples, extracted array of
the old bitcell layout), where a solver step once showed an early RDY (design review T12). With the
breakpoints after PD falls it gave 0 errors, no early RDY, a ramp of 10.92 to 11.14 us, VDDA at
least -10.1 mV and VDDA at RDY 98.2 to 98.8 % of VDD. ``make crossings`` now runs it there.

The read SNM check of R9 (``make snm-fs``, 30 samples at fs_hot, schematic bitcell) gave a least lobe
of 326.4 mV, with the least lobe's sigma 9.7 mV over the samples and each sample's mean lobe from
377.5 to 395.1 mV.
