Barsync model edge timing bench
* ==============================================================================
* model_edges.sp   data delay, first clock edge and ring slew
* ==============================================================================

* The model bench fills in the fields between at signs.
.include @HEADER@
.include @NETLIST@
.include @FIXTURES@
@OPTIONS@

.param code = @CODE@

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {vdd}
vbench vbench 0 {vdd}

* ---------------------------------------------------------------- trim levels
vt0 s0 0 {vdd * (code - 2 * floor(code / 2))}
vt1 s1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt2 s2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt3 s3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt4 s4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vt5 s5 0 {vdd * floor(code / 32)}
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k
rt5 s5 t5 1k

* ---------------------------------------------------------------- stimulus
* The ring runs freely from 110 us until the first din edge, which gives
* the slew of its nodes. From 115 us done is high, so every din edge
* clears the ring, two rising and two falling ones, one bit apart.
venable enable_source 0 pwl(0 0 10u 0 10.02u {vdd})
renable enable_source enable 1k
vosc    osc_source 0 pwl(0 0 110u 0 110.02u {vdd})
rosc    osc_source osc_en 1k
vdone   done_source 0 pwl(0 0 115u 0 115.02u {vdd})
rdone   done_source done 1k
vdin    din_source 0 pwl(0 0 125u 0 125.02u {vdd} 135u {vdd} 135.02u 0
+                        145u 0 145.02u {vdd} 155u {vdd} 155.02u 0)
rdin    din_source din 10k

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
save v(clk) v(ddin) v(din) v(xcore.gate) v(xcore.xring_o1) v(xcore.xring_o2) v(xcore.xring_o3)
run
let gate = v(xcore.gate)
let o1 = v(xcore.xring_o1)
let o2 = v(xcore.xring_o2)
let o3 = v(xcore.xring_o3)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata @DATA@ clk ddin din gate o1 o2 o3
.endc

.end
