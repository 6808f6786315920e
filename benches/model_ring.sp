Barsync model ring period bench
* ==============================================================================
* model_ring.sp   ring period at one code, supply and temperature
* ==============================================================================

* The model bench fills in the fields between at signs, one copy per condition.
.include @HEADER@
.include @NETLIST@
.include @FIXTURES@
@OPTIONS@
.temp @TEMP@

.param code   = @CODE@
.param supply = @SUPPLY@

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {supply}
vbench vbench 0 {supply}

* ---------------------------------------------------------------- trim levels
vt0 s0 0 {supply * (code - 2 * floor(code / 2))}
vt1 s1 0 {supply * (floor(code / 2) - 2 * floor(code / 4))}
vt2 s2 0 {supply * (floor(code / 4) - 2 * floor(code / 8))}
vt3 s3 0 {supply * (floor(code / 8) - 2 * floor(code / 16))}
vt4 s4 0 {supply * (floor(code / 16) - 2 * floor(code / 32))}
vt5 s5 0 {supply * floor(code / 32)}
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k
rt5 s5 t5 1k

* ---------------------------------------------------------------- stimulus
venable enable_source 0 pwl(0 0 10u 0 10.02u {supply})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {supply})
rosc    osc_source osc_en 1k
rdone   0 done 1k
rdin    0 din 10k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xbias iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim
xcore din enable osc_en done vbp vbn clk ddin vdda 0 gated_core

* ---------------------------------------------------------------- loads
xrx     clk ddin q vbench 0 receiver
xsense  clk_sense clk vbench 0 sg13g2_buf_1

.tran 1u @STOP@ 0 100n

.control
save v(clk)
run
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata @DATA@ clk
.endc

.end
