# Coquill

Coquill is a switched-capacitor low-pass filter macro for SKY130 at 1.8 V. It
is a 10 kHz Butterworth biquad clocked at 500 kHz that drives the 10 pF input
of a SAR ADC, and it wakes from power-down to a settled output in a few clock
periods. During power-down the integrating capacitors are isolated and hold
their charge, so only the two OTAs have to recover.

```
            vcm ──────────────┬──────────────────────────┐
                              │                          │
 vin ──► C1 ──► [ OTA1 + CA ] ── v1 ──► C3 ──► [ OTA2 + CB ] ──┬──► vout (10 pF ADC)
              ▲  integrates in phase 1          integrates in phase 2
              └──────── C2 ◄──────────────────── C4 ◄──────────┘
                          vgnd (0.35 V) from bias

 ibias (10 uA) ─► bias ─► ib1, ib2, vgnd          clk ─► clkgen ─► phases, follow/hold/tie drivers
 en, rst_n ─► coquill_seq (sky130_fd_sc_hd) ─► bias_on, ready
```

| Block | Source | Contents |
|---|---|---|
| `ota` | `xschem/ota.sch` | three-stage OTA, Cc with Rc (res_high_po), feedforward gmf, power-down clamps |
| `bias` | `xschem/bias.sch` | switched 10 uA input, OTA bias lines, `vgnd` from a poly divider with MIM decoupling |
| `clkgen` | `xschem/clkgen.sch` | non-overlapping phases, break-before-make follow, hold and tie drivers |
| `tgate`, `nswitch` | `xschem/` | signal-side transmission gate and OTA-side NMOS switch |
| `caparray` | `xschem/caparray.sch` | every capacitor as unit cap_mim_m3_1 instances |
| `biquad`, `coquill` | `spice/` | compositions, one supply branch for each block |
| `coquill_seq` | `rtl/coquill_seq.sv` | wake sequencer, synthesised by Yosys to sky130_fd_sc_hd |

The port contract, the phase table and the sequencer states are in
`doc/blocks.rst`. Each block has its own note in `doc/`, and each design
failure met so far has a short note in `doc/failures/`.

## Results

RESULTS_TABLE

## Commands

Both commands need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`),
xschem, Yosys, Icarus Verilog, ngspice and the `signoff` command.

    make          # builds every netlist from source, runs the whole filter at tt_027C_1v80
    make check    # pytest, sequencer testbenches, generated-schematic check, loop aim, signoff run

`signoff` is the project's sign-off tool, and the project needs it to build
its verdict. `make check` ends with `signoff run signoff/coquill.toml`, whose
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in
`signoff/pending`, which `.ci/run` prints.

The capacitor counts and the OTA relations come from the design script:

    python3 -m coquill.design caps
    python3 -m coquill.design ota --corner ss_n40C_1v62
    python3 -m coquill.design switch --corner ss_n40C_1v62
