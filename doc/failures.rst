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

Energy over the limit from bench pins at 1 V
--------------------------------------------

The macro bench gave 1624 to 1757 pJ at tt against the 200 pJ limit (whole run of commit ce0fa37),
with a steady 70 uA from VDD from the first clear on, and none at ss_cold or sf_cold. Two changes to
the circuit did not move it: the replica bitline's precharge outside every access, and keeping the
regulator off through the key ramp (which took about 100 pJ off). Ammeters on every block's supply
in a scratch copy of the top put all of it in the control block's eight address, read, write and
column-select input latches, 8.8 uA each. The bench's access-pin waves were built on ngspice's
``vector(n)``, which holds 0 to n-1 rather than zeros, so each pin rested at 1 V until its first
cycle and every transparent latch's inverter conducted from both rails. The waves now start from
zeros, and the macro bench at tt gave 140.0 and 140.5 pJ (two samples, extracted array, scratch run
of this change).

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

Retention block at half its bias in the macro
---------------------------------------------

The retention block's mirrors were ratioed to a 2/4 IBIAS diode of its own benches, while the
macro's diode was 4/4, so every retention current was half in the macro. The bias cell is now the
only diode, and every mirror of the retention block is ratioed to it and says its current.

OTA offset set by the cascodes
------------------------------

At fs_hot the OTA's output minus tap had a sigma of 4.9 mV over 30 samples (retention bench,
schematic). A cascode's threshold error moves its folding node, and the resistor sink turns that
into a current that refers to the input almost one to one, while the pair carried only 0.34 uA a
side against the mirror's 1.4 uA. The pair now carries 2 uA of each 3 uA folding sink (4 uA tail),
the cascodes (24/4) and the load mirror (degenerated by 100 mV) carry 1 uA, and the pair is 400 um a
side. The sigma fell to 1.22 to 1.26 mV at every corner.

Retention loop ringing at no load
---------------------------------

With the compensation capacitor on the folding node, the cascode, the pass gate and the pass device
formed a second loop that rang near 20 MHz at no load. The compensation is now a Miller capacitor
from VDDA to the pass gate through a 67 kohm zero resistor.

Undershoot of 120 mV on entering retention
------------------------------------------

With the real header and its Miller capacitor on VDDA, the entry undershot the code by 120 mV. VDDA
dragged the pass gate down during the descent, and the gate's later slew kicked VDDA through the
compensation capacitor, while the header's slow turn-off kicked VDDA up by 100 to 190 mV for about
2 us. The pass gate is now tied to a replica diode until VDDA first reaches the comparator's tap,
the OTA's reference is that tap while the sink runs, the sink fades out instead of stepping off, and
an entry timer holds VDDA at the tap until the header has turned off before the reference decays to
the code. The ret_entry bench then settled in 2.57 to 3.42 us with no undershoot at every corner.

Entry latch balanced at the DC operating point
----------------------------------------------

The retention bench's DC sweep could settle with the entry latch balanced and VDDA at the
comparator's tap, 46 to 50 mV above the code in some samples. The retention and loop benches hold
the latch output up through 10 kohm, where it sits in a real hold. The bench prints the current in
that resistor, at most 1.2 pA.

Regulator enable set by a race at every power-up
------------------------------------------------

The regulator's enable latch had set and reset both asserted in power-down and clear, and the reset
released first when PD fell, so the regulator came on for every key power-up. The latch is now set
by RET with PD low and reset by PD or by RDY with RET low, which are never asserted together. The
retention block's enables come from the same RET with PD low.

VDDA below ground as the clear ends
-----------------------------------

With the real row decoder in the ramp bench, the 16 wordlines of the clear fell together in about
0.3 ns and coupled VDDA to -95 mV at tt. The strong VDDA clamp was widened from 2/0.15 to 10/0.15,
which gave -40.6 mV at tt and -22.7 mV at ss_cold on the schematic array. With the drawn array's
coupling the whole signoff run on commit ce0fa37 gave -56.7 mV at tt and -75.3 mV at ff_hot, so the
clamp became 24/0.15, and the ramp bench then gave -18.8 to -40.6 mV at every corner (worst ff_hot).

Exit pre-bias window too long
-----------------------------

The one-shot that pre-biases the header's gate after RET falls first lasted about 0.8 us (8 x 8 um
MIM), so the header ran at the replica's current and VDDA rose 0.5 V in 0.5 us. The window was cut
to about 0.35 us (6 x 6 um).

Macro bench faults
------------------

Three faults of the bench itself were found on the way to a shorter macro run. The in-circuit
energy integrator charged to about 6e8 V at the operating point until it was given an initial
condition of zero. One PWL vector was a corner short, so the address pins ramped down during the
last read and gave 8 to 11 errors in row 15. The drv bench's PWL times were printed with six
digits, which merged edges.

Drawn cell biased by its cross-coupling
---------------------------------------

The first drawn bitcell ran q and qb on different tracks for the cross-coupling. A scratch power-up
of the extracted cell on the 10 us ramp at tt showed every cell biased toward q = 0 by the equivalent
of 48 mV. A twisted crossing, each node taking half of each track, brought the bias to -3.5 mV.

Drawn array rule faults
-----------------------

The first layouts failed DRC on diffusion taps abutting across cells, an n-well notch between the
device generators' wells, a poly contact too close to P diffusion and the metal 1 enclosure of
via 1. The taps now stop short of the cell edge (the cell grew from 3.8 to 4.0 um), the cell's
n-well is drawn whole, the PMOS devices moved up and the via pads grew.

Extracted SNM sweep stalled
---------------------------

The extracted array's 4900 coupling capacitors made the SNM sweep three times slower with the
default solver, and with KLU the sweep stalled in gmin stepping at ss_cold with forcing resistors of
1 mohm and 1e15 ohm. The array's SNM bench uses KLU with forcing resistors of 1 ohm and 1e12 ohm,
which moved the ss_cold figure by 0.005 mV.

Planted write fault voided the periph bench
-------------------------------------------

With the planted weak write driver, the periph bench's write and sense timing measures found no edge,
and their failure voided the run instead of giving write_ok = 0, so the fault was aimed at main_tt on
the macro bench, about 25 CPU minutes a run. Those timing measures are now listed as allowed to
fail, since a cell that does not write has no edge to time, and the fault is aimed at write_sf_cold.
A scratch run of the patched copy at sf_cold gave write_ok = 0 for both samples, and the unpatched
bench gave 1.


DRV bench read on a solver step
-------------------------------

With a 200 ns step limit, the drv bench's steps across the retention exit and across RDY's edge fired
RDY with VDDA at 0.4 to 0.6 V, and Newton left cells on their metastable points (q and qb near
0.65 V), where they loaded VDDA to about 1.4 V with the header fully on. The reads then showed data
lost 11 to 18 steps above the butterfly DRV. With 1 us steps through the key ramp, the same parking
held VDDA at 91 % of VDD, so RDY never came. A pace source in the bench, a sine on 1 pF that only
reads RET, RDY and VDDA, now holds the step near 20 ns around every RET and RDY edge and on the
ramps. Each wait ends on RDY or on a logged time-out, and the post rejects an RDY or a read with
VDDA low. At tt the cells then held their data 8 to 10 steps below the butterfly DRV (scratch runs,
two samples), which is still open.

Butterfly sweep short of the fs_hot DRVs
----------------------------------------

At fs_hot some butterfly lobes stay closed up to about 470 mV, above the sweep's top level of
436 mV, so no stepped code bracketed them. The code script stopped, wrote no command file, and
ngspice ended with a fatal error in both fs_hot runs. The sweep now runs to 612 mV, one step past
code 31.

Transient DRV far below the butterfly DRV
-----------------------------------------

With a 20 us hold the drv bench read DRVs 8 to 10 steps under the butterfly values at tt and
ss_cold. Scratch decks of the 16 extracted cells of the critical row, each on its own VDDA with the
retention bias, separated the causes. One step under its butterfly DRV, a cell's low node (3.6 to
4.1 fF) charges from VSS on 2.3 to 3.1 pA at tt and 0.13 to 0.27 pA at ss_cold, and its least net
current on the way up is 0.4 to 1.4 pA at tt and under 0.07 pA at ss_cold. The cells therefore lose
their data only after 118 to 943 us at tt, and none within 1 ms at ss_cold or sf_cold, while at
ff_hot and fs_hot every cell loses it within 0.8 to 12.9 us. The retention entry also couples the low
nodes to about -110 mV through the cells' own capacitances as VDDA falls under about 0.5 V, and even a
40 us linear fall, ten times the settle limit, leaves -42 to -68 mV, so no entry shape removes it.
The hold, not the circuit, sets the figure at tt and the cold corners, and no fix was made. The same
scratch runs showed that the read-back after the exit moves by up to 10 steps a cell between the
default current tolerance (1 pA, above the cells' currents at ss_cold) and abstol = 1e-16.

Access pins feeding the gated periphery in power-down
-----------------------------------------------------

A design review's whole-macro run at ff_hot drew 116 uA from ADDR3 held high in power-down. Each
access pin entered its input latch through a transmission gate on the gated supply, so a high pin
forward-biased the PMOS junction into that well and drove the supply, which its pull-down holds at
VSS, up to about 1 V. The leakage bench held every access pin at VSS and measured only VDD and VREF,
so it never saw the current. The latch's input stage is now a clocked inverter, so a pin reaches
transistor gates only, and the leakage bench holds every access pin high and prints the pins' own
current. At ff_hot that current fell from 131.6 uA (gated supply at 1.25 V) to under 1 fA.

Early RDY on a retention exit
-----------------------------

In the drv bench a step of 6 to 13 ns at the end of the exit's pre-bias, as exit_n rose, let Newton
settle the ready latch in its other state with SET low, so RDY rose 0.4 to 0.5 us after RET fell with
VDDA near the code. A replay of tt sample 2 with the same history gave RDY at 0.476 us and 0.514 V
with the bench's steps, and at 8.80 us and 1.749 V with 2 ns steps over that edge. The bench now
holds the step near 2 ns while exit_n rises, and the circuit is unchanged.

With 20 ns steps through the rest of the pre-bias it came back: a 20.8 ns step 0.33 to 0.36 us after
RET fell, as VDDA began to rise with the latch unforced, set it, and RDY rose 0.355 us after RET fell
with VDDA at 0.44 V (tt, pattern 1 code 8, scratch copy of the bench). The same history replayed with
steps of 0.75 ns or less gave RDY at 8.98 us and 1.750 V, with the sense node under 2.6 mV. The bench
now holds the step near 5 ns through the whole pre-bias and 2 ns at its end.

drv writes lost at the hot corners
----------------------------------

drv_codes.py set each pin with ``alter @v[pwl] = [list]``, which ngspice refuses beyond about 1000
words ("alter: too many args") while keeping the old wave. From about 31 stepped codes the clock's
list was longer than that, so CLK stayed low and no write took place at ff_hot and fs_hot. The waves
now load through a vector one element a line, the row is read back after each write, and the post
does not judge a cell at a code where its write did not take.

First ramp stuck below RDY's trip
---------------------------------

At sf_cold sample 1 ten cells of the drv bench's row were still undecided at 35 % of VDD. With the
bench's pace off between 35 and 80 % of VDD the solver took 1 us steps, and those cells stayed
between their states and held VDDA at 94.6 % of VDD, so RDY timed out. The whole first ramp is now
paced, and RDY came after 8.74 us at 97.9 % of VDD.

Gate cells sized by parameter kept every model bin
--------------------------------------------------

A kit transistor whose W and L reach it as subcircuit parameters keeps all 48 of its model bins, and
ngspice searches its model lists linearly, so the macro's set-up took 66 s and 2.78 GB. The common
gate sizes now have fixed-size cells with literal sizes, which ngspice prunes to one bin. Set-up fell
to 14 s and 2.60 GB with every nominal figure unchanged in scratch runs of the periph, ramp, macro
and drv benches. Gates on a bin edge stay on the parametric cells, because ngspice bins a literal
edge size into the bin above the edge and a parameter into the bin below. Mismatch samples are now
drawn in a different order, since pruned bins no longer consume the kit's zero-weighted random terms.

Ramp bench bypassed the control block
-------------------------------------

The ramp bench's PD, CLR and RET sources drove pd_s, clr_s and ret_s, which are the control block's
outputs, so its buffers and its RET-and-not-PD gating were never exercised by the ramp rows. The
sources now drive their own pin nodes through 1 kohm and 50 fF into the control block. At a 20 ns
step the ready latch then flipped in one step 0.48 us after RET fell, with its set input low, and gave
RDY at VDDA 0.27 V. With a 5 ns step limit the same cells gave RDY at 97.3 % of VDD, so the bench now
uses 5 ns.

RET glitch or early re-entry pulled VDDA under the code
-------------------------------------------------------

A design review found that at code 0 a RET low of 5 or 20 ns in a hold, or a re-entry 0.1 or 1 us
after an exit, took VDDA down to 37 to 51 mV. RET low also unbiased the entry comparator, so on
re-entry the 5 uA sink and the gate pre-bias ran for the 0.2 us the comparator needed to decide, from
a VDDA already under the tap. The comparator is now enabled by reg_on, which holds until RDY. Clearing
the entry latch on reg_on instead was tried first and dropped, because on a 1 us re-entry the pass
gate, parked at 1.37 V, kicked VDDA below ground as the loop took over. A re-entry 1 us after an exit
still reaches 62 mV under the code at ss_cold.

RET pulse in active mode kicked VDDA above VDD
----------------------------------------------

A RET pulse of a few nanoseconds in active mode armed exit_arm, and the exit's one-shot then pulled
the fully on header's gate up to 1.15 V through the replica, so VDDA rose up to 200 mV above VDD at
ff_hot. exit_arm is now charged by a 0.06 uA copy of the release current and arms only after about
1 us of retention.

Sense offset measured with precharge on
---------------------------------------

The sense bench's precharge source rose at 1 ns, so its inverter switched precharge on just before the
bitline split and left it on through the sense enable. In a copy of the deck at ss_cold only 48 % of a
100 mV split reached the latch, so the bench reported the latch offset scaled up by about two, plus
the mismatch of precharge devices that are off in a real read: a sigma of 14.6 mV over 30 samples,
against 15 mV. Precharge now starts on and is released at 1 ns, before the split, as in a read. The
same 30 samples at ss_cold give a sigma of 7.01 mV (schematic column).

Drawn bitcell not balanced net by net
-------------------------------------

The mirrored cell with a twisted cross-coupling gave q 276 aF and qb 247 aF to VDDA inside the
extracted array, 86 against 68 aF to its own bitline and 21 against 9 aF to the other one, and
uniformity at tt was 56.6 to 60.2 %. The twist balanced a sum of couplings, not each net. The cell is
now drawn as one half and its image turned 180 degrees about the cell's centre, and the extracted
couplings of an inner cell agree net by net to 0.2 aF. The old macro bench at tt (three samples,
extracted array of the redrawn cell) then gave 47.3 to 51.2 %.

Lone bitcell joined to VSS only through the substrate
-----------------------------------------------------

In the first redraw the VSS rails at the cell's top and bottom edges met only through the taps, so
LVS of the lone bitcell found a device reaching its net only through the substrate. A metal 2 strap
through the cell's centre now joins the two rails.

Neighbours held by offsets disturbed the skew search
----------------------------------------------------

The first cell_skew bench tested a different offset on each of many inner cells in one transient.
The balance it found moved by millivolts to tens of millivolts with the states of other cells in the
same row and column, although the extracted coupling was symmetric, so it did not converge. The
bench now gives every cell the same offset and bisects on one inner cell, which costs six
transients.

Early RDY at the start of a key ramp
------------------------------------

In the macro bench at the tt models, 0 C and 1.98 V, RDY showed 1.93 V for 4 ns, 0.16 us after PD
fell, with PRE_N and BLCLAMP following it. A replay of the old deck showed the solver crossing the
release of the weak VDDA clamp in one 2.2 ns step, in which it put the ready latch at mid-rail while
its set input stayed under 7 mV. The same deck with breakpoints every 1 ns or 0.1 ns kept RDY under
1 mV. The macro bench now places breakpoints every 1 ns for 0.5 us after PD falls, and the row
macro_rdy_early counts RDY rises under 90 % of VDD over the whole run. The circuit is unchanged.

Whole-macro operating point too slow for the macro bench
--------------------------------------------------------

An operating point of the active macro took 101 s of gmin stepping, and a first clear and ramp had
cost about 4.5 CPU minutes. The macro bench now starts from initial conditions of an active array
(header on, VDDA and the periphery at VDD, ready latch set, cells holding a checkerboard) with uic.
The active start leaves VDDA 27 mV above VDD as PD rises, which costs a fraction of a pJ in the
energy window.

VDDA read at RDY above VDD
--------------------------

The macro bench first read VDDA where RDY crossed half of VDD and gave 100.1 % of VDD, because the
precharge that RDY releases kicks VDDA up within about 4 ns. VDDA is now read where RDY passes 10 %
of VDD.

Entry timer ending before the header's turn-off
-----------------------------------------------

The retention entry held VDDA at the comparator's tap for a fixed 2 us, which at ff_hot and at the
1.98 V, 0 C crossings ran out before the header's gate had finished its swing, so the settle tracked
the timer. The hold now ends on hdr_off, raised by a detector once the header's gate is within about
n Vt ln 10 of VDD. A run at ss, 1.98 V, 0 C with resistors and capacitors high showed where the entry
time goes: VDDA reaches the tap at about 2.5 us after RET, the gate's last rise then takes about
0.5 us, and the reference's decay to the code about 0.8 us. A detector that trips 200 mV lower
gained only 0.03 us, so the simpler one stays.

VDDA under the code when leaving retention
------------------------------------------

The ret_entry bench's new exit phase showed VDDA 7.8 to 16.7 mV under code 0 after RET fell (ss_cold
to ff_hot, extracted array, no mismatch). A scratch replay at ff_hot showed two parts. Within 2 ns
VDDA fell 14 mV, which is the channel charge of the bleeder and sink switches as their gates fall
with RET, and half-size dummies on ret_n now take it back. Over the next 0.1 us the exit pre-bias
pulls the header's gate down through the Miller capacitor faster than the regulator follows, and
VDDA still reaches 15.5 mV under the code at ff_hot. Moving the bleeder's and sink's switches to
reg_on was tried first, and VDDA then fell to 52 mV, because the bleeder stayed on against the
pre-bias. The slow part is not fixed.

Row cells pulled to VDDA after the exit's pre-bias
--------------------------------------------------

After exit_n rises VDDA climbs at up to about 3 V/us for a few hundred ns, and the cells' low nodes
ride up with it to about 22 % of VDDA. On a 54 ns step there Newton put all 16 cells of row 15 at
VDDA (drv bench, tt, 200 us hold, pattern 0 code 7, no mismatch), and the lower codes were lost with
them. With the step held near 5 ns while VDDA rises faster than about 0.3 V/us, a rerun at the same
corner and hold kept every cell at every code. The bench now paces on VDDA's slope.

Writes lost to merged breakpoints in long holds
-----------------------------------------------

ngspice merges breakpoints that lie closer than 5e-5 of the step limit. With the step limit scaled
to holds of 2 ms and 20 ms (200 us and 2 ms), the pins' 100 ps edges were merged away and no write
took fully, and with a 20 us limit 3 of 21 writes missed their first column groups. Setting
``option minbreak`` changed nothing. The pins now have 1 ns edges, no two of their corners lie
closer than 1 ns, and the step limit stays at or under 10 us, after which every write of the 2 ms
and 20 ms runs took.

RDY at 87 % of VDD on a coarse exit ramp
----------------------------------------

With 100 ns steps over the top of the exit ramp RDY rose at 1.570 V (87 % of VDD) at tt, and every
cell of the row read as lost at code 7 (scratch run of the drv bench). The top of every ramp is now
paced at 20 ns.

Clear that left rows holding their data at ff_hot
-------------------------------------------------

The whole run of commit bc24a96 gave 27 and 25 errors at ff_hot in the macro bench. Rows 9 to 15 of
sample 2 powered up exactly as the checkerboard of the bench's active start, so the clear did not
remove their data, although VDDA sat at 0 V through it, and rows 0 and 15 read the same checkerboard
back after their writes. The same bench on the old bitcell layout gave 0 errors at ff_hot, so the
redrawn cell is the suspect. The cause is not found, and main_all stays on the pending list.
