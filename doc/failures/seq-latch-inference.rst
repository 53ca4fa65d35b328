Awake latch inferred as a plain latch
=====================================

The first RTL described ``awake`` with ``always_latch``, reset while the clear
was asserted and set while ``en`` was 1. Yosys turned it into a plain latch
whose gate is "reset or en" and whose data is "not reset", and dfflibmap put it
on ``sky130_fd_sc_hd__lpflow_inputisolatch_1``. The statistics of the first
synthesis run showed the ``$_DLATCH_P_`` cell and the lpflow latch. When the
reset asserts, the gate of such a latch can open before its data falls, so
``bias_en`` and ``follow`` could see a short high pulse.

We now instantiate ``sky130_fd_sc_hd__dlrtp_1`` in the RTL with its data tied
high, ``en`` on its gate and the clear on its reset, and keep the lpflow cells
out of dfflibmap and abc.
