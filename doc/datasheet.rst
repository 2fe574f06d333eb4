Vetsel datasheet
================

Vetsel is a 256-bit SRAM PUF hard macro on SKY130. Every power-up starts from a cleared array, with
the cells' nodes and the bitlines at ground, and the array supply VDDA then rises on a slope set by
IBIAS and a MIM Miller capacitor on the header's gate, so the ramp takes about 10 us at every corner.
The same VDDA can be driven by an on-macro regulator in 16 mV codes, which lets a tester measure the
data retention voltages DRV1 and DRV0 of every cell through the macro's own pins.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 to 70 C
   * - VREF
     - in
     - 0.8 V reference, loaded only in retention (about 1.8 uA at tt)
   * - IBIAS
     - in
     - 1 uA into the pin, to an NMOS diode; its mirrors are cut in power-down, but the pin still
       takes the source's current in power-down
   * - CLK
     - in
     - access while high; held low outside access cycles
   * - PD
     - in
     - 1: power-down (header off, VDDA and bitlines clamped to VSS, periphery gated)
   * - CLR
     - in
     - with PD = 1: every wordline on, so the cells discharge into the clamped bitlines
   * - RET
     - in
     - with PD = 0: retention at VDDA = 100 mV + 16 mV x CODE
   * - CODE[4:0]
     - in
     - retention level
   * - ADDR[3:0], RE, WE, CSEL[1:0], DIN[3:0]
     - in
     - row, read or write, column group and write data, latched while CLK is low
   * - DOUT[15:0]
     - out
     - the whole row, held until the next read's sense enable
   * - RDY
     - out
     - VDDA within 35 to 60 mV of VDD after a ramp, the trip set by temperature rather than by the
       supply; latched until PD or RET

Operation
---------

A key read is power-down, a clear of at least 1 us, PD low, a wait for RDY, and 16 reads with CLK
running only in those cycles. The VDDA clamp turns on with PD, and the clear pre-biases the header's
gate at its threshold through a replica PMOS, so the header conducts as soon as PD falls and the
ramp does not wait on a dead slew. VDDA still dips below ground within 1 ns of PD falling (-84.0 mV
at tt in the whole run of commit bc24a96, extracted array), which is unmet and on the pending list.
The bitlines stay clamped to VSS through every ramp and are precharged from the first access.

A read raises the wordline at the clock's rising edge, and a replica bitline with two cell-like
stacks fires the sense amplifiers and drops the wordline. A write drives one bitline of each of the
four selected columns low through the 4:1 column mux (column = 4 x CSEL + bit).

In retention the header turns off on a slow edge, a 5 uA sink pulls VDDA to within 48 mV of the code,
and the regulator (a folded-cascode OTA with a pfet_01v8_lvt pair, a PMOS pass device and a 2 uA
bleeder) holds it. Leaving retention, the regulator stays on until RDY, but VDDA still falls under
the code within 0.1 us of RET falling, by up to 15.5 mV at ff_hot and code 0 (ret_entry bench,
extracted array, whole run of commit bc24a96), which is unmet and on the pending list.

Sequencing
----------

The macro relies on the following order of its mode pins. A controller that breaks it is outside
this datasheet, and the cases below show why.

.. list-table::
   :header-rows: 1

   * - Rule
     - Outside it
   * - Every power-up from power-down goes through a clear of at least 1 us, and CLR falls no
       earlier than PD.
     - Without the clear's pre-bias the header starts from VDD. In scratch review runs (schematic array, no mismatch) VDDA dipped to
       -99 mV (ss_cold) with CLR falling 20 ns before PD, and to -197 mV with no clear, and RDY then
       took over 20 us at ss_cold.
   * - RET is low in power-down and through the clear, and rises only with RDY high.
     - RET falling 20 ns after PD set the regulator's enable through the key ramp, so the ramp
       reversed while the cells decided (scratch review runs at ss_cold and ff_hot, schematic array, no mismatch).
   * - After RET falls, RET stays low until RDY.
     - A re-entry 1 us after an exit took VDDA 62 mV under code 0 at ss_cold (scratch run of the extracted array, no mismatch).
   * - RET stays high for at least 4 us.
     - A retention of 0.8 to 1.4 us leaves the header's gate above threshold before the exit's
       one-shot has armed, and RDY can then take 19 to 20 us at the slow corner (hand analysis).
   * - PD is high while VDD rises and until the first clear, and CLR rises at least 0.5 us after PD.
     - The ready and regulator latches power up undefined with PD low. Raising PD and CLR together
       from an active array (clear_order bench, tt, no mismatch, extracted array) drove 298 uA
       through the header against 16 uA in this order, and 3.1 mA through the strong VDDA clamp
       against 0.47 mA, and pulled the header's gate to -0.93 V, about 2.7 V across its oxide.
   * - Access inputs hold for at least 1 ns after CLK falls, and the first CLK rising edge comes at
       least 20 ns after RDY rises.
     - The input latches open as CLK falls. A cycle right after RDY opens a wordline onto bitlines
       still at VSS and destroys that row's retention data (hand analysis).

DRV test
--------

For each pattern (all 1, then all 0) and each code from 31 down to 0, the tester writes the pattern,
raises RET with CODE, waits 200 cycles for the settle, holds for HOLD cycles, lowers RET, waits for
RDY and reads the 16 rows. At 50 MHz a code costs the write (1.28 us), the settle (4 us), the hold,
the RDY wait (9.65 us at tt) and the reads (0.32 us), so the 64 codes of a test take 13.8 ms with a
200 us hold and 1.28 s with a 20 ms hold.

Near its DRV a cell's low node charges on picoamperes, so a 20 us hold reads nearly every cell at
the 100 mV floor and carries no information about bias. The production hold is the least hold whose
transient DRVs agree with the butterfly within one step at tt. It is not set yet: the hold study
(make drv-hold, drv bench at tt without mismatch, the 16 extracted cells of row 15, schematic
periphery) gave 3.31 steps at both 20 us and 200 us, and its 2 ms and 20 ms runs are not yet
valid.

Layout
------

The bitcell array is drawn by a short Magic Tcl script from the PDK's device generators under
ordinary logic rules. Each 4.5 by 4.0 um cell is drawn as one half and its image turned 180 degrees
about the cell's centre, so q and qb see the same wiring net by net. The pull-ups share an n-well
band through the centre under a VDDA rail, the access and pull-down devices sit at opposite corners
with a VSS rail at each edge, and a wordline track runs over each access gate. The cells are tiled
16 by 16 with mirrored neighbours, so every inner cell sees the same surroundings from q and from
qb. The array covers 4808 um2. Its extraction gives about 42 fF a wordline, 15 fF a bitline and
577 fF on VDDA.

The extracted couplings of an inner cell (xr7c7, signoff run of the array configuration on the
redrawn layout) are equal for q and qb to 0.2 aF on every net:

.. list-table::
   :header-rows: 1

   * - Net
     - q and qb each (aF)
   * - VDDA
     - 269.2
   * - VSS
     - 349.1
   * - own wordline
     - 138.4
   * - own bitline
     - 47.5
   * - other bitline
     - 2.0
   * - each other
     - 109.6
   * - neighbouring cells
     - 63.2
   * - total
     - 980.2

The systematic skew of cell xr8c8 with no mismatch, powered up on the macro's ramp at tt, is
+0.25 mV toward 1 (cell_skew bench, extracted array, bracket +0.2 to +0.3 mV).

.. image:: array_layout.png

Results
-------

The results are tabulated, with the run that made each figure, in the README's Results section.
The array is extracted from its layout; the other blocks are schematics.

.. image:: butterfly.png

The read butterflies of the critical row at tt (snm bench, schematic, first mismatch sample), with
VDDA at 95 % of VDD under full-swing wordline and bitlines, drawn by scripts/plot_datasheet.py from
that run.
