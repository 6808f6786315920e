* ==============================================================================
* ring_osc.sp   gated three-stage starved ring oscillator
* ==============================================================================

.subckt ring_osc gate gate_b vbp vbn clk vdd vss

* ring
* While gate is low, o1 and o3 are set and o2 is cleared. This keeps clk low and
* puts the first rising clk edge three stage delays after release. Stage 1
* fights its own input meanwhile. It draws I_osc during every reset and, in
* power-down, the leakage of one starving NMOS.
Xstage1  o3  o1  gate  vss     vbp vbn vdd vss  cs_stage
Xstage2  o1  o2  vdd   gate_b  vbp vbn vdd vss  cs_stage
Xstage3  o2  o3  gate  vss     vbp vbn vdd vss  cs_stage

* clock output
Xsquare  o3  clk  gate  vbp vbn vdd vss  sq_clock

.ends ring_osc
