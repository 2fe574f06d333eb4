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

All figures come from the schematic with estimated wire loads (nothing is drawn or extracted yet) and
were made by the whole `signoff run signoff/vetsel.toml` on commit d4ad9f8, unless the source says
otherwise. Rows still open are listed, with their reasons, in `signoff/pending`.

| row | limit | corner | figure | source and run |
|---|---|---|---|---|
| main_tt, main_all | 0 errors | tt, ss_cold, ff_hot, sf_cold, fs_hot, 2 samples each | 0 in all 11 runs | schematic, macro bench |
| uniformity | 40 to 60 % | tt, 3 samples | 49.2 to 54.3 % (inside the 45 to 55 % stretch too) | schematic (the row asks for the extracted array), macro bench |
| energy | at most 200 pJ | tt, 2 samples | 241.6 and 246.4 pJ, not met | schematic, macro bench |
| read_access | at most 5 ns | ss_cold, 3 samples | 3.02 to 3.11 ns | schematic (the row asks for the extracted array), read bench |
| read_snm | at least 120 mV | every corner, 10 samples | least 261.1 mV (sf_cold), 50 values up to 365.6 mV | schematic, snm bench, VDDA at 95 % of VDD |
| retention_error_high, _low | within 10 mV | every corner, 30 samples, 3 sigma | high 11.6 mV at fs_hot, not met (the other corners meet it); low -7.2 mV at ff_hot | schematic, retention bench |
| loop_phase_margin, loop_gain_margin | 45 deg, 10 dB | every corner | worst 80.0 deg (ff_hot) and 18.3 dB (fs_hot) | schematic, loop bench |
| pd_leakage | at most 100 nA | ff_hot | 0.62 nA | schematic, leakage bench |
| drv_agreement | 1 step | every corner | not measured | drv bench outside CI, see the pending list |
| model_agreement, fhd_128, fhd_192 | | | not built | |
| ctrl_bench, ctrl_reset, ctrl_route, ctrl_slack_slow, ctrl_slack_fast | | | not built | |

The project's own rows add the ramp (PD falling to 95 % of VDD at most 16 us, VDDA never below
-50 mV or above VDD + 50 mV), the retention entry (settled within 8 mV in 4 us, undershoot at most
8 mV) and the periphery (writes at sf_cold, wordline rise under 0.6 ns at ss_cold): ramp 8.28 to 11.02 us, VDDA at least -14.2 mV and never above VDD, retention entry settled in 2.95 to 3.27 us with at most 5.1 mV of undershoot, writes at sf_cold and tt in every sample, wordline rise 0.22 ns, all met.


## Tools and commands

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, the SKY130 kit under `$PDK_ROOT` and Python 3 with numpy and pytest. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list, `signoff/pending`, which also lists every part of the specification not built yet.

On a fresh machine:

    make          # one power-up and read-out at tt: the 256 bits and the macro's figures
    make test     # the Python tests and signoff run on every configuration in signoff/

`make test` is what `.ci/run` calls. `make snm-fs` runs the 30-sample read SNM check at fs_hot, and
`make drv` the DRV bench, which is not yet fast enough for CI.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file, with the reason for each size beside the device |
| benches/ | ngspice decks and the scripts that post-process them |
| vetsel/ | Python: measurements and the production DRV analysis |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, test cases and planted faults |
| doc/ | datasheet, design review and design failures |
