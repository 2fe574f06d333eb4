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

Replica bitline floating through the ramp
-----------------------------------------

The macro bench at tt with two samples gave 239 to 245 pJ against the 200 pJ limit, 121 to 127 pJ of
it in the ramp. VDD carried a steady 5 uA from PD falling until RDY. The replica bitline's precharge
followed PRE_N, which stays off while the bitlines are clamped, so the replica floated down to
mid-rail and its detector conducted. The replica is now precharged outside every access.
