``ready`` after a cut-short CLEAR
=================================

The first run of the logic bench around the model (``bash
scripts/logic_bench.sh`` on 2026-12-25) printed four failures. When ``en``
fell during CLEAR, or during the 80-period wait that follows it, the next
wake went through WAKE and RELEASE and raised ``ready`` two periods into
RUN, with the model's output 293 to 678 mV from its final value (input 0.5
V above and below ``vcm``).

Cause: the sequencer marked CLEAR as done when it left OFF. A power-down
before ``ready`` had risen held integrators that had never settled, and the
short count assumed a settled state.

Fix: a kit latch ``settled``, reset by ``rst_n`` and set by the ``ready``
flip-flop, and RUN entry from RELEASE loads the 80-period count until it is
set. CLEAR still runs only on the first wake after reset. The sequencer's
own testbench has six new cases for it, and the netlist has 100 cells
against 103 (abc restructured the counter).
