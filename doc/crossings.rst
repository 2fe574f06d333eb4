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
schematic bitcell and column, before the array's layout key was set):

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_hv
     - ff_hot_lv
     - ff_hot_rc_high
     - ss_cold_rc_low
   * - sense, offset (mV, the sweep's 2 mV grid)
     - -1
     - 1
     - 1
     - -1
   * - snm, least read SNM of the critical row (mV)
     - 450.2
     - 346.3
     - 392.7
     - 375.9

Scratch runs of the ret_entry deck made for the review of the retention entry (design review X1)
gave a settle of 3.30 us at ss, 1.98 V, 0 C and 3.65 us with resistors and capacitors high, both
inside the 4 us row.

The ramp, retention, loop, ret_entry, periph, read, leakage and drv benches have not run at these
corners yet. They are on the pending list.

The read SNM check of R9 (``make snm-fs``, 30 samples at fs_hot, schematic bitcell) gave a least lobe
of 326.4 mV, with the least lobe's sigma 9.7 mV over the samples and each sample's mean lobe from
377.5 to 395.1 mV.
