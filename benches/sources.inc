* SUPPLY AND REFERENCES
* Each deck drives clk_s with its own clock source.
vsup vdd 0 {vdd}
vcm_src vcm_s 0 {vdd/2}
rcm vcm_s vcm 500
rclk clk_s clk 50

* The chip's 10 uA reference, gated by bias_on
gref vdd ibias bias_on 0 {10u/vdd}
rref vdd ibias 10meg

* ADC LOAD
cload vout 0 10p
