# Coquill

Coquill is a switched-capacitor low-pass filter macro for SKY130 at 1.8 V. It
is a 10 kHz Butterworth biquad clocked at 500 kHz that drives the 10 pF input
of a SAR ADC, and it wakes from power-down to an output within 5 mV of its
held value in 6.6 to 7.3 us at the three corners (results below). During power-down the integrating capacitors are isolated and hold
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
| `tgate`, `nswitch`, `holdswitch` | `xschem/` | signal-side transmission gate, OTA-side NMOS switch, and the virtual-ground hold switch without a dummy on the plate |
| `limiter` | `xschem/limiter.sch` | current-limited first reconnection of a held output plate, a PMOS and an NMOS path |
| `tieswitch` | `xschem/tieswitch.sch` | power-down tie, a transmission gate with 200 kΩ |
| `caparray` | `xschem/caparray.sch` | every capacitor as unit cap_mim_m3_1 instances |
| `biquad`, `coquill_core`, `coquill` | `spice/` | compositions, one supply branch for each block |
| `coquill_seq` | `rtl/coquill_seq.sv` | wake sequencer, synthesised by Yosys to sky130_fd_sc_hd |

The port contract, the phase table and the sequencer states are in
`doc/blocks.rst`. Each block has its own note in `doc/`, and each design
failure met so far has a short note in `doc/failures/`.

## Results

All figures below come from the `signoff run` of each configuration that
`.ci/run` made of commit ea43b9e on 2026-12-25: `signoff/coquill.toml`
ended SIGNOFF OPEN and `signoff/ota.toml` SIGNOFF PASS. The OTA is the
extraction of its Magic layout (capacitance only) in every bench, and every
other block is its schematic with junction areas and wire-load estimates.
The wake and sequencer benches run the sequencer as the kit's cell
transistors, and the filter and offset benches hold its outputs at their RUN
levels with a kit tie cell. `signoff/pending` lists every row that is not
met.

| Figure | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| gain at 10 kHz (dB) | -3.5 to -2.5 | -2.96 | -2.98 | -2.94 |
| active supply current (uA) | 300 at tt | 149.3 | 136.9 | 159.4 |
| peak of v1 / vout for 0.2 V in (mV) | v1 at most vout | 133 / 147 | 130 / 146 | 138 / 148 |
| phase margin, integrators 1 / 2 (deg) | 50 | 81.1 / 74.0 | 81.3 / 77.7 | 76.8 / 68.6 |
| gain margin, integrators 1 / 2 (dB) | 8 | 26.9 / 19.7 | 25.3 / 18.4 | 25.8 / 17.8 |
| phase margin, followers 1 / 2 (deg) | 50 | 80.3 / 71.7 | 83.9 / 75.4 | 74.8 / 65.1 |
| gain margin, followers 1 / 2 (dB) | 8 | 26.3 / 16.3 | 25.7 / 16.4 | 24.9 / 14.7 |
| drawn OTA alone, phase / gain margin (deg / dB) | 50 / 8 | 74.0 / 19.7 | 77.7 / 18.4 | 68.6 / 17.8 |
| ringing left after 1 us, worst loop state | 0.1 | 2.9e-4 | 5.8e-4 | 3.3e-3 |
| power-down current (uA) | 2 at ff | 0.054 | 0.043 | 0.214 |
| wake-up time, input vcm + 0.5 V (us) | 20 | 7.14 | 7.00 | 7.05 |
| wake-up time, input vcm - 0.5 V (us) | 20 | 4.86 | 5.09 | 5.97 |
| peak current of the vcm pin, reset, power-down, wake (uA) | 10 | 7.3 | 6.8 | 6.9 |
| lowest virtual ground through RELEASE and RUN entry (V) | 0.1 | 0.176 | 0.194 | 0.147 |
| held voltage moved across power-down, worst integrator (mV) | 1 | 0.154 | 0.105 | 0.693 |
| output to plate at the end of RELEASE (mV) | 5 | 56.9 | 120.7 | 15.6 |
| tied node from vcm, end of power-down (mV) | 10 | 1.27 | 1.47 | 1.38 |
| output offset sigma, 30 samples (mV) | 5 at tt | 2.59 | | |

The last five rows before the offset are the project's own rows on the
reconnection and on power-down, worst input sign. Every locked row on
transistors is met at every corner it names, and the wake-up meets the 8 us
design target at every corner with both input signs. One project row is
missed: at the end of the single RELEASE period an output is still up to
121 mV from its plate (ss, above mid-supply), because the limiter that keeps
the virtual ground 0.15 V clear of ground has about 0.2 MOhm near zero drop
and the second integrator's RELEASE loop rings. It is listed out of reach
with three recorded attempts (`doc/attempts/`); the main switches close on
that gap while the loop holds the virtual ground, and the held charge moves
by at most 0.69 mV. The power-down current at ff_125C_1v98 is 0.173 uA in
the sequencer and 0.038 uA in `clkgen`. The planted faults are caught: Cc
joined to the stage-2 output by row pm_integrator2, and two crossed drains
of the pair by LVS of the drawn OTA. The model, logic and flow rows are not
built yet.

![wake after power-down](doc/wake_tt.png)

The run took 19 min 56 s on 8 cores and 8,065 CPU-s in all, against the budget
of 30 minutes and 12,000 CPU-s. A later `.ci/run` of commit 70afea3, which
changed only these records, took 16 min 59 s and 6,881 CPU-s and ended with
the same verdicts. Every ngspice run uses one thread. ngspice
time of each bench, from its run logs (with one thread, about its CPU time):

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| wake | 3 | 2,186 | 768 |
| wake_below | 3 | 2,067 | 701 |
| offset | 30 | 1,722 | 69 |
| sequence | 3 | 1,252 | 455 |
| filter | 3 | 500 | 188 |
| loop, kick, ota_loop | 3 each | not printed by the decks | |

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
