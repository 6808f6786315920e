* ==============================================================================
* gated_core.sp   ring oscillator, delay block and edge detector
* ==============================================================================

.subckt gated_core din en osc_en done vbp vbn clk ddin vdd vss

* data delay
Xdelay   din  en  vbp vbn  ddin  vdd vss  delay_block

* edge detector
Xdetect  din  ddin  osc_en done  gate gate_b  vdd vss  edge_detector

* ring
Xring    gate gate_b  vbp vbn  clk  vdd vss  ring_osc

* row-end dummies, output held low and both starving devices off
Xdummy_left   vss dummy_left   vdd vdd  vdd vss  vdd vss  cs_stage
Xdummy_right  vss dummy_right  vdd vdd  vdd vss  vdd vss  cs_stage

.ends gated_core
