Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that
showed them.

Power-down leakage of the periphery gate
----------------------------------------

The first leakage run (``signoff sim signoff/vetsel.toml leakage --corner ff_hot``, schematic) gave
445 nA against the 100 nA limit. The periphery power gate was a 40/0.15 pfet_01v8, and the buffers
of the always-on mode decode used 0.15 um PMOS devices. At ff_hot a 0.15 um pfet_01v8 leaks about
29 nA per um of width, and a 0.25 um one about 0.8 pA per um (a single-device operating point, same
corner). The power gate became 60/0.25 and every always-on PMOS 0.25 um or longer. The same run then
gave 0.62 nA.

Sense amplifiers drawing current into the bitline clamps
--------------------------------------------------------

The first whole-macro run (macro bench at tt, schematic) drew a steady 226 uA whenever the periphery
was powered, which made the energy 5.1 nJ. With the bitlines clamped to VSS, the sense amplifiers'
PMOS isolation devices were on and their cross-coupled PMOS pair, always powered, fed about 15 uA a
column into the clamps. A PMOS head switch, on only while SAE is high, now powers the pair, and a
small NMOS holds the head at VSS when idle.

Sense enable firing before the wordline
---------------------------------------

In the same run every read returned the wrong data. The replica wordline was two inverters after
WLEN while a real wordline passes four gates of the decoder, and four replica stacks discharged the
replica bitline in about 0.3 ns, so SAE fired, and dropped WLEN, before any wordline had risen. The
replica wordline now passes the same four gates as a decoded one into a row's load, and two stacks
discharge the replica.

Coarse time steps across clock edges
------------------------------------

With every pin a DC level altered between stops, the solver stepped across clock edges in one
5 ns step and settled the SAE latch in its set state, so reads failed at random. Stops do not bound
the step: a stop lands on the first step past its time. The clock is now a pulse source, whose edges
the solver resolves, and the other pins change 8 ns before a rising edge.

Control-language names that shadow nodes
----------------------------------------

The macro bench stored the first read in a vector named dout1, so v(dout1) read that vector and not
the node, and every bit was counted wrong. In ngspice's control language ``>`` inside ``let`` is
also taken as a redirection. The bench now uses names that match no node, and ``gt``.

Energy over the limit in the ramp (open)
---------------------------------------

The macro bench at tt with two samples gave 239 to 245 pJ against the 200 pJ limit, 121 to 127 pJ of
it in the ramp. VDD carried a steady 5 uA from PD falling until RDY. The replica bitline's precharge
followed PRE_N, which stays off while the bitlines are clamped, so the replica could float down to
mid-rail, and it is now precharged outside every access. That was not the cause: the whole signoff
run after the change gave 241.6 and 246.4 pJ at tt, again with 121 to 127 pJ in the ramp. The 5 uA
has another source, not found yet, and the energy row stays on the pending list.

Parameter measures reported as missing
--------------------------------------

In batch mode ngspice runs the netlist's measures a second time when the control section ends, and
``param=`` measures fail on that pass, so a bench printed "failed" as the last value of its figures
(periph and ramp benches, first runs). Every control section now ends with ``quit``.

Metastable cells at the operating point
---------------------------------------

With no mismatch the ramp bench's operating point left the symmetric cells metastable, drawing
143 uA in active mode. The ramp bench sets a checkerboard on the cells' nodes with ``.ic``.

Header fighting the clamp on entering power-down
------------------------------------------------

The ramp bench first gave 23 to 29 pJ for entering power-down: the clamp discharging VDDA dragged
the header's gate down through the Miller capacitor, so the header fought a strong clamp. The clamp's
current is now about twice the gate pull-up at every corner (about 7 pJ).

VDDA dip when PD falls after a clear
------------------------------------

The clear's wordlines falling coupled the cells' nodes and VDDA to -78 mV as the clamp released
(ramp bench, tt). The clamp now releases about 100 ns after PD falls, with a strong clamp during
the clear, and the dip is -13 mV.

Pre-bias not settled within the clear
-------------------------------------

A drain-side PMOS switch in the replica path had almost no gate drive near threshold, and nbias
returned slowly after power-down, so the header's gate had not reached threshold after 1 us. The
switch moved to the source side and the replica sink got a shorter channel.

Retention OTA in triode at code 0
---------------------------------

With the input pair's bulk tied to its source, the pair ran in triode at code 0 and the retention
bench gave 7.7 mV of error at fs_hot. The bulk now goes to VDD and the folding nodes sit at 0.1 V.

Retention loop with negative phase margin
-----------------------------------------

With cascode gm about equal to the pair's gm, the compensation gave complex poles near 4 MHz and a
negative phase margin (loop bench, tt). The cascodes now carry three times the pair's gm.

Retention entry oscillating
---------------------------

The entry sink and the regulator took turns, because the comparator had no hysteresis and switches
on the mirror's source side kicked nbias. A one-shot latch now holds the sink off until RET falls,
and the switches moved to the drain side. The comparator's 60 to 80 ns delay used up a 32 mV
threshold (undershoot -10 to -11 mV), so the threshold is three codes (48 mV).

OTA offset too large
--------------------

The first OTA had an offset sigma of 5.2 mV, mostly from weak-inversion transistor sinks and a small
load mirror. Resistor sinks, a large degenerated load mirror and a pass device sized to match the
cascode drain voltages brought it to about 2.4 mV (20 seeds at tt, code 16, scratch runs).

Sense amplifier kickback and output glitch
------------------------------------------

A StrongARM latch with the bitlines on its input gates pulled the high bitline down by about 650 mV
when it fired; it became a voltage latch behind PMOS isolation devices. On small splits both latch
nodes dipped below the output gates' threshold and set and reset the output latch together; skewed
set and reset gating fixed it.

DC sweeps of the whole circuit too slow for the drv bench
---------------------------------------------------------

The drv bench's butterflies of the critical row took about 113 Newton iterations for every DC point
(about 2.5 s), even where nothing changed between points, so no run finished. signoff's start-up
file sets ``ngbehavior=hsa``, and in that mode ngspice solves a full operating point at every DC
point (17 iterations a point on one cell against 2 without). The deck now clears that setting for
its sweeps and sets it back before the transient, pins the unpowered periphery through switched
resistors during the sweeps only, and walks all levels in one sweep per direction. The sweeps now
take about 35 s.

Butterfly lobes counted open near the DRV
-----------------------------------------

A cell with only one state left still showed slivers of separation on both sides of its
butterfly, so both lobes counted as open and the DRVs stuck at the floor. The lobe measure now
finds the cell's states as fixed points of the two curves and counts a lobe only for a state that
exists.

Macro bench started from an active operating point
--------------------------------------------------

To save the first ramp, the macro bench was tried from an operating point in active mode. Under the
load of a whole signoff run the operating point took over 15 minutes or stopped with too many
iterations at the first time step, because the latches of an active macro have no preferred state at
DC. The bench brings the array up from power-down again.

Bench set-up time growing with the square of the device count
-------------------------------------------------------------

A read bench run at ss_cold took 194 to 214 CPU seconds and 2.8 GB, and a snm bench run on the whole
array 48 CPU seconds and 1.3 GB, although the snm bench's DC sweeps took only 9 s. ngspice's own
timers (``rusage all``) showed where the rest goes: every sky130 transistor is a subcircuit that
carries its model bins, and expanding them took 26 s for the 1536 devices of the array and 169 s for
the whole macro, with a further 7 to 37 s of parsing. A deck of 1600 bare nfet_01v8 devices took
31 to 44 s to expand and one of 3200 took 175 s, so the time grows with the square of the device
count, and the memory (about 1 MB a device) with the count. Neither the kit's model set nor the
simulator is ours to change, so the fix is in the benches. The snm bench now holds the critical
row's 16 cells alone, which changes nothing in a DC butterfly (the other rows sit with their
wordlines off on bitlines held at VDD), and takes about 1.3 s and 100 MB a run. The read, macro and
leakage benches need the whole macro and keep its set-up cost of about two minutes.

Read bench started from an active operating point
-------------------------------------------------

To shorten the read bench, its power-up was replaced by an operating point in active mode (VDDA,
the header gate and the RDY latch set by .ic, the cells in a checkerboard), which cut the simulated
time from 19 us to 0.56 us. The operating point needed dynamic gmin stepping, and the run took
193.6 CPU seconds against 194.5 s for the bench with its power-up, at ss_cold with no mismatch. The
access time from the operating point was also 0.1 ns shorter (2.847 against 2.951 ns), so it hid
part of the worst case. The bench keeps its power-up, with the first clock 14 us after PD falls
rather than 17 us.
