.include biquad.spice
.include ../build/seq/coquill_seq.spice

* The analog part, with the sequencer's outputs as ports, so that a bench can
* hold them where the logic does not act.
.subckt coquill_core vdd vss vin vout vcm ibias clk bias_on follow hold hold_main clear ties clk_en

* SUPPLY BRANCHES
vsup_ota1 vdd vdd_ota1 0
vsup_ota2 vdd vdd_ota2 0
vsup_sw vdd vdd_sw 0
vsup_bias vdd vdd_bias 0
vsup_clk vdd vdd_clk 0

* BLOCKS
xbq vdd_ota1 vdd_ota2 vdd_sw vss vin vcm vgnd v1 v1 vout vout a1 a2 ib1 ib2
+ il1 il2 on on_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b hl hl_b biquad
xbias vdd_bias vss ibias ib1 ib2 vgnd on on_b il1 il2 bias
xclk vdd_clk vss clk clk_en follow hold hold_main clear ties bias_on
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b fol fol_b hv hv_b hm hm_b tie tie_b on on_b hl hl_b clkgen

* WIRE LOADS
cwire_ib1 ib1 vss 20f
cwire_ib2 ib2 vss 20f
cwire_on on vss 30f
cwire_on_b on_b vss 30f
.ends coquill_core

.subckt coquill vdd vss vin vout vcm ibias bias_on clk en rst_n ready
vsup_seq vdd vdd_seq 0
xcore vdd vss vin vout vcm ibias clk bias_on follow hold hold_main clear ties clk_en coquill_core
xseq clk rst_n en bias_on follow hold hold_main clear ties clk_en ready vdd_seq vss coquill_seq
.ends coquill
