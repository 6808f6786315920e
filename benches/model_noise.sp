Barsync model stage noise bench
* ==============================================================================
* model_noise.sp   output noise of one starved stage
* ==============================================================================

* The model bench fills in the fields between at signs. KLU breaks .noise, so this
* deck stays on the Sparse solver.
.include @HEADER@
.include @NETLIST@
.include @STAGE@
.include @FIXTURES@
.options sparse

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

* ---------------------------------------------------------------- bias
venable enable_source 0 {vdd}
renable enable_source enable 1k
xref    reference vbench 0 ref_source
viref   reference iref 0
xbias   iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim

* ---------------------------------------------------------------- stage
* The stage drives the next one as in the ring, reset devices off.
vin    in 0 dc {vdd / 2} ac 1
xstage in  out  vdda 0 vbp vbn vdda 0 cs_stage
xnext  out next vdda 0 vbp vbn vdda 0 cs_stage

.control
* switching point
dc vin 0 @SUPPLY@ 1m
meas dc switch_v when v(out)=@HALF@ fall=1
alter vin dc = $&switch_v
op
print v(out) v(in) v(vbp) v(vbn)

* noise at that point, with the contribution of every device
noise v(out) vin dec 20 @FSTART@ @FSTOP@ 1
print onoise_total
print all
setplot noise1
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata @DATA@ onoise_spectrum
.endc

.end
