# Coquill

Coquill is a switched-capacitor low-pass filter macro for SKY130 at 1.8 V. It
is a 10 kHz Butterworth biquad clocked at 500 kHz that drives the 10 pF input
of a SAR ADC directly. Between conversions it is powered down with its
integrator charge held, so that only the two OTAs have to recover, and it
wakes to an output within 5 mV of its value before power-down in 4.7 to
7.1 us at the three corners, both input signs, with `en` raised 0.9 us
before a rising edge of `clk`. Raised just after a rising edge, `en` waits up
to 1.1 us longer.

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

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it to build
its verdict. `make check` (which `.ci/run` calls) ends with `signoff run` on
each configuration in `signoff/`: `coquill.toml` for the macro and
`ota.toml` for the drawn OTA. The last line of each run is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in `signoff/pending`, which `.ci/run`
prints.

In the `.ci/run` of commit 9eeeb2c on a clean clone with an empty HOME
(2026-12-27), `signoff/ota.toml` ended SIGNOFF PASS and `signoff/coquill.toml`
SIGNOFF OPEN, with 48 of its 50 rows met. The two open rows are
`release_follow_above` and `release_follow_below`, listed out of reach with
three recorded attempts (`doc/attempts/`). All four planted faults were
caught.

## Results

All figures come from that run. The OTA is the extraction of its Magic
layout (capacitance only) in every transistor bench, and every other block
is its schematic with junction areas and wire-load estimates. The wake and
sequencer benches run the sequencer as the kit's cell transistors, and the
filter and offset benches hold its outputs at their RUN levels with a kit
tie cell. Model rows come from the real-number model with its parameters
from block simulations at the same corner. Every row, with its limit, is in
the datasheet's results table.

| Figure | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_125C_1v98 |
|---|---|---|---|---|
| gain at 10 kHz, transistors (dB) | -3.5 to -2.5 | -2.96 | -2.98 | -2.94 |
| gain at 10 kHz, model (dB) | -3.5 to -2.5 | -2.99 | -2.99 | -2.99 |
| active supply current (uA) | 300 at tt | 149.3 | | |
| phase margin, integrators 1 / 2 (deg) | 50 | 81.1 / 74.0 | 81.3 / 77.7 | 76.8 / 68.6 |
| gain margin, integrators 1 / 2 (dB) | 8 | 26.9 / 19.7 | 25.3 / 18.4 | 25.8 / 17.8 |
| phase margin, followers 1 / 2 (deg) | 50 | 80.3 / 71.7 | 83.9 / 75.4 | 74.8 / 65.1 |
| gain margin, followers 1 / 2 (dB) | 8 | 26.3 / 16.3 | 25.7 / 16.4 | 24.9 / 14.7 |
| power-down current (uA) | 2 at ff | | | 0.222 |
| wake-up time, input vcm + 0.5 V (us) | 20 | 7.00 | 7.03 | 7.10 |
| wake-up time, input vcm - 0.5 V (us) | 20 | 4.66 | 5.17 | 6.14 |
| model's wake-up time, input vcm + 0.5 V (us) | | 6.34 | 6.55 | 6.48 |
| model's wake-up time error (%) | 20 | 9.4 | 6.8 | 8.7 |
| THD on the model, 1 Vpp at 1 kHz (dBc) | -60, stretch | -146.4 | -146.5 | -145.4 |
| peak current of the vcm pin outside RUN (uA) | 10 | 6.8 | 6.6 | 6.8 |
| lowest virtual ground through RELEASE and RUN entry (V) | 0.1 | 0.175 | 0.193 | 0.148 |
| held voltage moved across power-down, worst integrator (mV) | 1 | 0.22 | 0.09 | 0.78 |
| output to plate at the end of RELEASE (mV) | 5 | 38.2 | 87.4 | 16.4 |
| output offset sigma, 30 samples (mV) | 5 at tt | 2.59 | | |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | |
| sequencer in the stock flow: DRC / antenna violations | 0 / 0 | 0 / 0 | | |
| sequencer setup / hold slack, slow and fast corner (ns) | 0 | slow 597.4 / 0.334, fast 600.3 / 0.184 | | |

Every locked row is met at every corner it names. The reconnection rows are
the worst of both input signs. One project row is missed: at the end of the
single RELEASE period an output is still up to 87 mV from its plate (ss,
above mid-supply), because the limiter that keeps the virtual ground 0.15 V
clear of ground has about 0.2 MOhm near zero drop and the second
integrator's RELEASE loop rings. The main switches close on that gap while
the loop holds the virtual ground, and the held charge moves by at most
0.78 mV. Against the design targets, the offset sigma (2.59 mV against 2.5)
and the model's agreement (6.8 to 9.4 % against 5 %) are missed; the model's
RELEASE ringing is more damped than the transistors' (note on the model).
The planted faults are caught: Cc joined to the stage-2 output by
`pm_integrator2`, the damping capacitor doubled by `model_gain_10k`
(-9.0 dB), the main hold released with follow by `logic_bench`, and two
crossed drains of the drawn pair by LVS. The estimated output noise is
464 uV rms, mostly from `vgnd` (datasheet).

![wake after power-down, transistors and model](doc/wake.png)

The run took 52 min 46 s on 8 cores and 22,994 CPU-s in all (user time of
`.ci/run`), over the budget of 30 minutes and 12,000 CPU-s. Every ngspice
run uses one thread. Each run was slower with every core busy than alone:
a wake run at tt took 1,393 s against 1,149 s alone, and an offset sample
up to 190 s, where one took 53 s alone in an earlier run (note on the wake
benches' time-outs).
ngspice time of each deck bench, from its run logs (with one thread, about
its CPU time):

| Bench | Runs | Seconds in all | Longest run (s) |
|---|---|---|---|
| wake | 3 | 4,276 | 1,480 |
| wake_below | 3 | 4,395 | 1,489 |
| agreement, transistor part | 3 | 4,109 | 1,508 |
| offset | 30 | 4,848 | 190 |
| sequence | 3 | 2,200 | 770 |
| filter | 3 | 1,760 | 652 |
| model, flow, logic, loop, kick, ota_loop | | not printed by the decks | |

## Blocks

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
| `coquill_seq` | `rtl/coquill_seq.sv` | wake sequencer, synthesised by Yosys to sky130_fd_sc_hd, and taken through the stock OpenROAD flow by `scripts/flow_seq.py` |
| model | `model/coquill_model.sv`, `coquill/model.py` | real-number model of the filter and its wake-up, with its parameters from block simulations at each corner |

The port contract, the phase table and the sequencer states are in
`doc/blocks.rst`, and the integrator's document is `doc/datasheet.rst`. Each block has its own note in `doc/`, and each design
failure met so far has a short note in `doc/failures/`.

## Commands

Both commands need the SKY130 kit under `$PDK_ROOT` (default `/opt/pdk`),
xschem, Magic, Yosys, Icarus Verilog, ngspice and the `signoff` command.

    make          # builds every netlist from source, runs the whole filter at tt_027C_1v80
    make check    # pytest, sequencer testbenches, generated-file checks, signoff run on each configuration

Both need the OpenROAD flow scripts at `$FLOW_HOME` (default
`/opt/orfs/flow`) for the sequencer's flow bench. Longer records are make
targets whose results are kept in `doc/`:

    make model-sweeps   # frequency response and aliases on the model at tt (note on the model)
    make noise          # output noise estimate from .noise and kT/C at tt (note on the model)
    make crossings      # each block's shortest bench at the corner crossings (doc/crossings.rst)
    make flow           # the sequencer through the stock flow, into build/flow
    make datasheet SIGNOFF_RUN=... MADE_BY=...   # the datasheet's tables and plots from one signoff run
    make model-typical  # the typical parameters that the logic bench gives the model

The capacitor counts and the OTA relations come from the design script:

    python3 -m coquill.design caps
    python3 -m coquill.design ota --corner ss_n40C_1v62
    python3 -m coquill.design switch --corner ss_n40C_1v62
