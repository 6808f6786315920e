* ==============================================================================
* gated_core.sp   ring oscillator, din filter, delay block and edge detector
* ==============================================================================

.subckt gated_core din en osc_en done vbp vbn clk ddin vdd vss

* din filter
* The filtered din feeds both the delay block and the detector, so a short
* pulse reaches neither and the filter's delay adds to ddin and the gate alike.
Xfilter  din  dinf  en  vbp vbn  vdd vss  din_filter

* data delay
Xdelay   dinf  en  vbp vbn  ddin  vdd vss  delay_block

* edge detector
Xdetect  dinf  ddin  osc_en done  gate gate_b  vdd vss  edge_detector

* ring
Xring    gate gate_b  vbp vbn  clk  vdd vss  ring_osc

* row-end dummies, output held low and both starving devices off
Xdummy_left   vss dummy_left   vdd vdd  vdd vss  vdd vss  cs_stage
Xdummy_right  vss dummy_right  vdd vdd  vdd vss  vdd vss  cs_stage

.ends gated_core
