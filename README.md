# Coquill

Coquill is a switched-capacitor low-pass filter macro for SKY130 at 1.8 V. It
is a 10 kHz Butterworth biquad clocked at 500 kHz that drives the 10 pF input
of a SAR ADC. It is meant to wake from power-down to a settled output within
a few microseconds; the wake-up times measured so far are in the results
below. During power-down the integrating capacitors are isolated and hold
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
| `ota` | `xschem/ota.sch`, `layout/ota.tcl` | three-stage OTA, Cc with Rc (res_high_po), feedforward gmf, power-down clamps; drawn by a Magic script |
| `bias` | `xschem/bias.sch` | switched 10 uA input, OTA bias lines, `vgnd` from a poly divider with MIM decoupling |
| `clkgen` | `xschem/clkgen.sch` | non-overlapping phases, break-before-make follow, hold and tie drivers |
| `tgate`, `nswitch` | `xschem/` | signal-side transmission gate and OTA-side NMOS switch |
| `limiter` | `xschem/limiter.sch` | current-limited first reconnection of a held output plate |
| `tieswitch` | `xschem/tieswitch.sch` | power-down tie, a transmission gate with 200 kΩ |
| `caparray` | `xschem/caparray.sch` | every capacitor as unit cap_mim_m3_1 instances |
| `biquad`, `coquill_core`, `coquill` | `spice/` | compositions, one supply branch for each block |
| `coquill_seq` | `rtl/coquill_seq.sv` | wake sequencer, synthesised by Yosys to sky130_fd_sc_hd |

The port contract, the phase table and the sequencer states are in
`doc/blocks.rst`. Each block has its own note in `doc/`, and each design
failure met so far has a short note in `doc/failures/`.

## Results

All figures below come from the schematic (no layout is extracted yet), in
the `signoff run signoff/coquill.toml` that `.ci/run` made of commit 5df129f
on 2026-12-25, which ended SIGNOFF OPEN. The macro is simulated whole: the
wake benches run the sequencer as the kit's cell transistors, and the filter
and offset benches hold its outputs at their RUN levels with a kit tie cell.
`signoff/pending` lists every row that is not met.

| Figure | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| gain at 10 kHz (dB) | -3.5 to -2.5 | -2.96 | -2.99 | -2.95 |
| active supply current (uA) | 300 at tt | 156.9 | 150.3 | 162.7 |
| peak of v1 / vout for 0.2 V in (mV) | v1 at most vout | 131 / 147 | 130 / 146 | 132 / 148 |
| phase margin, integrators 1 / 2 (deg) | 50 | 82.8 / 75.0 | 82.7 / 79.2 | 78.7 / 69.6 |
| gain margin, integrators 1 / 2 (dB) | 8 | 33.4 / 22.6 | 36.9 / 20.5 | 35.6 / 20.2 |
| phase margin, followers 1 / 2 (deg) | 50 | 82.3 / 73.0 | 85.7 / 77.0 | 77.1 / 66.3 |
| gain margin, followers 1 / 2 (dB) | 8 | 30.0 / 18.9 | 30.5 / 19.0 | 31.9 / 16.9 |
| ringing left after 1 us, worst loop state | 0.1 | 1.8e-4 | 4.1e-4 | 0.023 |
| power-down current (uA) | 2 at ff | 0.054 | 0.043 | 0.211 |
| wake-up time, input vcm + 0.5 V (us) | 20 | 18.09 | 5.72 | not settled: 25.90, 14 mV off at the end |
| wake-up time, input vcm - 0.5 V (us) | 20 | 5.18 | 5.06 | not settled: 25.90, 69 mV off at the end |
| output offset sigma, 30 samples (mV) | 5 at tt | 2.74 | | |

The wake records end 25.9 us after `en` rises, so an output that has not
settled by then prints that length as its wake-up time. With either input
sign, the held capacitors lose charge when they reconnect after power-down
(see `doc/failures/wake-run-entry.rst`), and at ff_125C_1v98 the output is
still far off at the end of the record. The power-down current at
ff_125C_1v98 is 0.172 uA in the sequencer and 0.037 uA in `clkgen`. The
planted fault (Cc joined to the stage-2 output) is caught by row
pm_integrator2. The model, logic and flow rows are not built yet.

![wake after power-down](doc/wake_tt.png)

The run took 17 min 55 s on 8 cores and 6,255 CPU-s in all. ngspice time of
each bench, from its run logs:

| Bench | Runs | CPU-s in all | Longest run (s) |
|---|---|---|---|
| wake | 3 | 2,164 | 728 |
| wake_below | 3 | 2,082 | 710 |
| offset | 30 | 1,120 | 45 |
| filter | 3 | 451 | 167 |
| loop, kick | 3 each | not printed by the decks | |

## Commands

Both commands need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`),
xschem, Magic, Yosys, Icarus Verilog, ngspice and the `signoff` command.

    make          # builds every netlist from source, runs the whole filter at tt_027C_1v80
    make check    # pytest, sequencer testbenches, generated-file checks, signoff run on each configuration

`signoff` is the project's sign-off tool, and the project needs it to build
its verdict. `make check` ends with `signoff run` on each configuration in
`signoff/` (`coquill.toml` for the macro, `ota.toml` for the drawn OTA), whose
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the list of open items in
`signoff/pending`, which `.ci/run` prints.

The capacitor counts and the OTA relations come from the design script:

    python3 -m coquill.design caps
    python3 -m coquill.design ota --corner ss_n40C_1v62
    python3 -m coquill.design switch --corner ss_n40C_1v62
