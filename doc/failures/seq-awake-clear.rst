Pulse on bias_en when en returns during STOP
============================================

With a reset-dominant ``awake`` latch, cleared in STOP_TIES whatever ``en``
was, a request that arrived during STOP_TIES kept ``awake`` low until the
clear ended at the edge that enters OFF. At that edge ``bias_en``, which is
``awake`` in OFF, dropped for as long as the latch took to set again. The RTL
testbench run with that latch reported it as an unexpected ``bias_en`` 0 and 1
at the OFF entry in "en rising in STOP" and "en rising in STOP after the clear"
(4 failures). In the gate netlist the pulse lasts about one latch delay and
would reach the bias block.

The clear now acts only while ``en`` is low, so a request during STOP_TIES
keeps ``awake`` high and ``bias_en`` has no gap between the two wakes. A
request that rises and falls before STOP_TIES is still dropped.
