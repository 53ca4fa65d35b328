Wake bench over its time limit
==============================

The wake bench simulates the whole macro with the sequencer's gate netlist on
transistors. With the sequencer's new junction areas and wire loads, 50 Ohm
sources on ``clk``, ``en`` and ``rst_n``, and the dense-breakpoint clock, its
first 20 us at tt_027C_1v80 took 3,288 time points and 13,322 Newton
iterations (130 s without device bypass). About two thirds of the points lie
in the 2.5 ns of each clock edge where the breakpoints sit. The whole record
of 342 us (200 us of settling after CLEAR, 100 us of power-down, the wake)
did not finish in 25 minutes without device bypass, and took 24.6 minutes
with it (``signoff sim signoff/coquill.toml wake --corner tt_027C_1v80``),
against a limit of 25 minutes for one run and six such runs in the sign-off.

Cause. After CLEAR both integrators start from ``vgnd``, about 1 V from their
settled state, and the filter's slowest mode decays with about 22 us, so the
settling before the power-down took most of the record, with the whole
sequencer on transistors.

What was tried, each at tt_027C_1v80:

- A settled start from a preset state: ``.nodeset`` on every node of the
  sequencer, taken from a 10 us run of the sequencer alone into RUN after
  CLEAR, with DC paths on the virtual grounds for the operating point. The
  operating point needed gmin stepping and did not keep the preset: the
  sequencer started outside RUN and ``clk_en`` first rose at 8 us.
- The same with ``.ic`` on the nodes of the flip-flops and latches: the
  operating point took about 270 s (1,164 iterations at about 0.23 s each,
  against 3 ms each in the transient) and still left registers at mid-supply.
- DC paths through 1 GH inductors that stay in the circuit: the transient
  stopped with "timestep too small" at node ``a2`` at 7 us.

Fix. The sequencer starts from reset as before, and CLEAR and RUN follow as in
the chip. Between 10 and 14 us, in RUN, bench-only switches join each virtual
ground through 1 kOhm to its own output, shifted so that the OTA holds the
settled state of the DC input. They then open (1e15 Ohm). The macro powers
down at 60.5 us and wakes at 161.1 us, and the record ends at 187 us. The
readings in the last 40 us before the power-down moved by 0.7 mV at tt. One
run then took 685 s (``wake``) and 742 s (``wake_below``) at tt with device
bypass, each with about 28,600 time points and 106,000 iterations, on a
machine that ran three other simulations at the time.
