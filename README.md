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

RESULTS_TABLE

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
