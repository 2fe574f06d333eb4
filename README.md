# Vetsel

Vetsel is a 256-bit SRAM PUF hard macro on SKY130. A 16x16 array of 6T cells is cleared, powered up
on a controlled 10 us ramp and read out a row at a time, and the start-up values form the device key.
In production a DRV test selects the 128 most strongly biased cells through the macro's own
retention regulator, and that selection is applied on a 256-bit mask input.

The circuits are hand-written SPICE on the kit's nfet_01v8 and pfet_01v8 (pfet_01v8_lvt only in the
retention OTA's input pair), res_high_po and MIM capacitors. The bench measurements and the production
DRV analysis are Python.

```
 VDD ──┬──────────────────────────────┬───────────────────────────┐
       │                              │                           │
 ┌─────┴──────────────┐     ┌─────────┴────────────────┐   ┌──────┴───────────────┐
 │ array_supply       │     │ retention                │   │ control              │
 │ slew-limited header│     │ res_high_po string, mux, │   │ input latches, mode  │
 │ ramp driver, clamps│     │ folded-cascode OTA, PMOS │   │ and read timing,     │
 └─────┬──────┬───────┘     │ pass device, bleeder     │   │ periphery power gate │
       │VDDA  │BL clamps    └─────────┬────────────────┘   └──────┬───────────────┘
       ├──────┼───────────────────────┘ VDDA                      │ WLEN PRE_N SAE WEN
 ┌─────┴──────┴──────────┐  ┌──────────────────┐                  │
 │ array 16x16 6T        │──│ row_decoder      │◄── ADDR[3:0] ────┤
 │ BL/BLB x16, WL x16    │  │ 4:16 + WL drivers│                  │
 └─────┬─────────────────┘  └──────────────────┘                  │
 ┌─────┴─────────────────┐  ┌──────────────────┐                  │
 │ column x16: precharge │  │ write x4: driver │◄── DIN[3:0] CSEL[1:0]
 │ + latch sense amp     │  │ + 4:1 column mux │
 └─────┬─────────────────┘  └──────────────────┘
       └── DOUT[15:0]
```

## Results

The figures come from the whole `signoff run signoff/vetsel.toml` in `.ci/run` on a clean clone of
commit 08303d2, with the drawn and extracted array in every bench that holds it, unless the row says
otherwise. The
other blocks are schematics with junction areas. Rows still open are listed, with their reasons, in
`signoff/pending`.

| row | limit | corner | figure | source and run |
|---|---|---|---|---|
| main_tt, main_all | 0 errors | every corner, 2 samples (tt 3) | 0 in all 11 runs | extracted array, macro bench |
| uniformity | 40 to 60 % | tt, 3 samples | not met: 56.6 to 60.2 % (60.16 % in sample 1), and the 45 to 55 % stretch is missed | extracted array, macro bench |
| energy | at most 200 pJ | tt, 2 samples | 139.4 to 139.8 pJ | extracted array, macro bench |
| read_access | at most 5 ns | ss_cold, 3 samples | 3.10 to 3.19 ns | extracted array, read bench |
| read_snm | at least 120 mV | every corner, 10 samples | least 246.7 mV (sf_cold) | extracted bitcell, snm bench (the critical row's 16 cells), VDDA at 95 % of VDD |
| retention_error_high, _low | within 10 mV | every corner, 30 samples, 3 sigma | +5.07 mV (fs_hot), -3.29 mV (ff_hot) | schematic, retention bench |
| loop_phase_margin, loop_gain_margin | 45 deg, 10 dB | every corner | 65.5 deg (ff_hot), 17.1 dB (ss_cold) | extracted array as load, loop bench |
| pd_leakage | at most 100 nA | ff_hot | 0.70 nA with every access pin high | extracted array, leakage bench |
| drv_agreement | 1 step | every corner, 2 samples | not met: 6.0 to 13.5 steps in 8 runs, 2 runs with a DRV left open; out of reach with a 20 us hold at tt and the cold corners | extracted bitcells, drv bench |
| model_agreement, fhd_128, fhd_192 | | | not built | |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | | not built | |

The project's own rows, from the same run:

| row | limit | figure |
|---|---|---|
| ramp_time | at most 16 us | 8.64 to 11.51 us |
| ramp_vdda_min | at least -50 mV | -20.8 to -39.4 mV |
| ramp_turnoff_max | at most 50 mV above VDD | 0.7 mV |
| ramp_shape | at most 100 mV in 200 ns | 48.9 to 71.2 mV |
| retention_exit | at most 16 us at ss_cold | 10.86 us |
| rdy_level, rdy_level_exit | at least 90 % | 96.5 to 97.6 % |
| retention_settle, retention_undershoot | 4 us, -8 mV | 2.66 to 3.44 us, at least +0.21 mV |
| write_sf_cold, wordline_rise | writes, 0.6 ns | writes in every sample, 0.23 ns |
| sense_split, sense_offset | at least 100 mV, sigma at most 15 mV | 1171 mV, 14.6 mV (30 samples at ss_cold) |
| drv_timeouts | 0 | not met: 1 in fs_hot sample 2, 0 in the other nine decks, 2 runs gave no figure |
| drv_rdy_early | 0 | not met: 2 at tt sample 2, 1 at fs_hot sample 2, 0 in the other seven decks |
| pd_leakage_pins | at most 10 nA, every access pin high | under 1 fA (ff_hot) |

The array (`signoff run signoff/array.toml`) passes DRC in KLayout and Magic, LVS and extraction, and
its row array_read_snm gives 375.9 mV at worst (ss_cold, extracted, no mismatch). The bitcell is
4.5 by 4.0 um and the array 4808 um2.

## Tools and commands

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy and pytest. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which also lists every part of the specification not built yet.

On a fresh machine:

    make          # one power-up and read-out at tt: the 256 bits and the macro's figures
    make test     # the Python tests and signoff run on every configuration in signoff/

`make test` is what `.ci/run` calls. `make snm-fs` runs the 30-sample read SNM check at fs_hot, `make drv`
the DRV bench at one corner, `make drv-hold` the DRV bench at holds of 20 us to 20 ms at tt and
ss_cold, `make clear-order` the forbidden entry to a clear (PD and CLR together), and `make crossings`
each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst).

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| layout/ | the Magic Tcl script that draws the bitcell array (`make gds` writes build/gds) |
| benches/ | ngspice decks and the scripts that post-process them |
| vetsel/ | Python: measurements and the production DRV analysis |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, design review and design failures |
