* ==============================================================================
* delay_block.sp   data delay by one ring stage
* ==============================================================================

.subckt delay_block din en vbp vbn ddin vdd vss

* delay stage
* Its set device holds the output high in power-down only. The stage and the
* squaring inverter both invert, so ddin keeps the polarity of din.
Xstage   din      delayed  en  vss  vbp vbn vdd vss  cs_stage

* squaring
Xsquare  delayed  ddin     en  vbp vbn vdd vss  sq_buf

.ends delay_block
