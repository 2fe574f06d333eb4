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
commit bc24a96, with the drawn and extracted array in every bench that holds it, unless the row says
otherwise. The other blocks are schematics with junction areas. Rows still open are listed, with
their reasons, in `signoff/pending`. That run ended in SIGNOFF FAIL, because main_all and
ramp_vdda_min, met before, were missed on the redrawn bitcell; both are now on the pending list. The
loop bench was changed later so that the cells hold data at code 31, and its rows come from
`signoff sim signoff/vetsel.toml loop` at the five corners on commit c93adfe. The other later
commits change only the pending list and the documents.

| row | limit | corner | figure | source and run |
|---|---|---|---|---|
| main_tt | 0 errors | tt, 2 samples | 0 | extracted array, macro bench |
| main_all | 0 errors | every corner, 2 samples | not met: 27 and 25 at ff_hot (read-back of the rewritten rows), 0 elsewhere | extracted array, macro bench |
| uniformity | 40 to 60 % | tt, 3 samples | 53.1, 46.5, 44.9 % (the 45 to 55 % stretch missed by sample 3) | extracted array, macro bench |
| energy | at most 200 pJ | tt, 2 samples | 151.1 to 151.9 pJ | extracted array, macro bench |
| read_access | at most 5 ns | ss_cold, 3 samples | 3.07 to 3.15 ns | extracted array, read bench |
| read_snm | at least 120 mV | every corner, 10 samples | least 228.7 mV (sf_cold) | extracted bitcell, snm bench |
| retention_error_high, _low | within 10 mV | every corner, 30 samples, 3 sigma | +5.07 mV (fs_hot), -3.30 mV (ff_hot) | schematic, retention bench |
| loop_phase_margin, loop_gain_margin | 45 deg, 10 dB | every corner | 56.8 deg (ff_hot, code 31, no load), 19.9 dB (ss_cold, code 0, 1 uA) | extracted array as load, loop bench on commit c93adfe |
| pd_leakage | at most 100 nA | ff_hot | 0.71 nA (VDD and VREF, the IBIAS source on and not counted) | extracted array, leakage bench |
| drv_agreement | 1 step | every corner, 2 samples | not met, out of reach with the 20 us hold: 7.0 to 14.0 steps in six runs, four runs gave no figure | extracted bitcells, drv bench |
| model_agreement, fhd_128, fhd_192 | | | not built | |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | | not built | |

The project's own rows, from the same run:

| row | limit | figure |
|---|---|---|
| ramp_time | at most 16 us | 8.50 to 11.53 us (macro bench) |
| ramp_vdda_min | at least -50 mV | not met: -84.0 mV at tt sample 1, 8 of 10 runs under the limit |
| ramp_shape | at most 100 mV in 200 ns | 48.4 to 73.6 mV |
| rdy_level, rdy_level_exit | at least 90 % | 96.8 to 98.1 %, 96.6 to 97.6 % |
| macro_rdy_early | 0 | 0 in every run |
| ramp_turnoff_max | at most 50 mV above VDD | 0.7 mV (ret_entry bench) |
| retention_exit | at most 16 us at ss_cold | 11.00 us |
| retention_settle, retention_undershoot | 4 us, -8 mV | 2.77 to 3.56 us, at least +0.21 mV |
| retention_exit_undershoot | at least -8 mV | not met: -6.4 to -15.5 mV (ff_hot) |
| cell_skew | within 1 mV at tt | +0.25 mV |
| loop_balanced_cells | 0 cells at code 31 | 0 at every corner (loop bench on commit c93adfe) |
| write_sf_cold, wordline_rise | writes, 0.6 ns | writes in every run, 0.23 ns |
| sense_split, sense_offset | at least 100 mV, sigma at most 15 mV | 975.8 mV, 7.01 mV (30 samples at ss_cold) |
| drv_timeouts, drv_rdy_early, drv_rdy_dip | 0, 0, 20 mV | not valid: four of ten runs gave no figure |
| pd_leakage_pins | at most 10 nA, every access pin high | under 1 fA (ff_hot) |

The array (`signoff run signoff/array.toml`) passes DRC in KLayout and Magic, LVS and extraction, and
its row array_read_snm gives 375.9 mV at worst (ss_cold, extracted, no mismatch). The bitcell is
4.5 by 4.0 um, drawn as its own image turned 180 degrees about its centre, and the array covers
4808 um2. The whole run took 79 minutes on 8 cores and 467 CPU minutes.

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
