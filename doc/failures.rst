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
