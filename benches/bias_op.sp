Barsync bias operating point and settling bench
* ==============================================================================
* bias_op.sp   bias_trim diodes, stage copies and code-step settling
* ==============================================================================

* scripts/bias_op.py fills in the fields between at signs, one copy per run.
.include @HEADER@
.include @NETLIST@
.include @FIXTURES@
.temp @TEMP@
.options method=gear reltol=1e-4

.param supply    = @SUPPLY@
.param code      = @CODE@
.param step_code = @STEP_CODE@
.param step_at   = @STEP_AT@
.param step_back = @STEP_BACK@
.param edge      = 20n

.func bit(c, k) {floor(c / 2 ** k) - 2 * floor(c / 2 ** (k + 1))}

* ---------------------------------------------------------------- supplies
vdda   vdda   0 {supply}
vbench vbench 0 {supply}

* ---------------------------------------------------------------- trim levels
vt0 s0 0 pwl(0 {supply * bit(code, 0)} {step_at} {supply * bit(code, 0)}
+ {step_at + edge} {supply * bit(step_code, 0)} {step_back} {supply * bit(step_code, 0)}
+ {step_back + edge} {supply * bit(code, 0)})
vt1 s1 0 pwl(0 {supply * bit(code, 1)} {step_at} {supply * bit(code, 1)}
+ {step_at + edge} {supply * bit(step_code, 1)} {step_back} {supply * bit(step_code, 1)}
+ {step_back + edge} {supply * bit(code, 1)})
vt2 s2 0 pwl(0 {supply * bit(code, 2)} {step_at} {supply * bit(code, 2)}
+ {step_at + edge} {supply * bit(step_code, 2)} {step_back} {supply * bit(step_code, 2)}
+ {step_back + edge} {supply * bit(code, 2)})
vt3 s3 0 pwl(0 {supply * bit(code, 3)} {step_at} {supply * bit(code, 3)}
+ {step_at + edge} {supply * bit(step_code, 3)} {step_back} {supply * bit(step_code, 3)}
+ {step_back + edge} {supply * bit(code, 3)})
vt4 s4 0 pwl(0 {supply * bit(code, 4)} {step_at} {supply * bit(code, 4)}
+ {step_at + edge} {supply * bit(step_code, 4)} {step_back} {supply * bit(step_code, 4)}
+ {step_back + edge} {supply * bit(code, 4)})
vt5 s5 0 pwl(0 {supply * bit(code, 5)} {step_at} {supply * bit(code, 5)}
+ {step_at + edge} {supply * bit(step_code, 5)} {step_back} {supply * bit(step_code, 5)}
+ {step_back + edge} {supply * bit(code, 5)})
rt0 s0 t0 1k
rt1 s1 t1 1k
rt2 s2 t2 1k
rt3 s3 t3 1k
rt4 s4 t4 1k
rt5 s5 t5 1k

* ---------------------------------------------------------------- stimulus
venable enable_source 0 pwl(0 0 1u 0 {1u + edge} {supply})
renable enable_source enable 1k

* ---------------------------------------------------------------- reference
xref  reference vbench 0 ref_source
viref reference iref 0

* ---------------------------------------------------------------- device
xbias iref t0 t1 t2 t3 t4 t5 enable vbp vbn vdda 0 bias_trim

* ---------------------------------------------------------------- drain levels
vn_low  n_low  0 0.3
vn_high n_high 0 {supply - 0.3}
vp_low  p_low  0 0.3
vp_high p_high 0 {supply - 0.3}
vmid    mid    0 {supply / 2}

* ---------------------------------------------------------------- loads
* Two of the four stage loads on each node (three ring stages and the delay
* stage) are the measured copies. The rest of the IP's load has its drains at
* mid-supply, so the gates see about the capacitance of a running stage.
xn_low  n_low  vbn 0    starve_n_@CHAIN@
xn_high n_high vbn 0    starve_n_@CHAIN@
xp_low  p_low  vbp vdda starve_p_@CHAIN@
xp_high p_high vbp vdda starve_p_@CHAIN@
xrest   mid    vbn vbp vdda 0 rest_@CHAIN@

* ================================================================ stacked chain
* ---------------------------------------------------------------- stage MNS
.subckt starve_n_stacked d g s
xm1 d  g m1 s sg13_lv_nmos w=1u l=10u ng=1 m=1
xm2 m1 g m2 s sg13_lv_nmos w=1u l=10u ng=1 m=1
xm3 m2 g m3 s sg13_lv_nmos w=1u l=10u ng=1 m=1
xm4 m3 g m4 s sg13_lv_nmos w=1u l=10u ng=1 m=1
xm5 m4 g m5 s sg13_lv_nmos w=1u l=10u ng=1 m=1
xm6 m5 g s  s sg13_lv_nmos w=1u l=10u ng=1 m=1
.ends starve_n_stacked

* ---------------------------------------------------------------- stage MPS
.subckt starve_p_stacked d g s
xm1 d g s s sg13_lv_pmos w=8u l=8u ng=1 m=1
.ends starve_p_stacked

* ---------------------------------------------------------------- filter MNS
.subckt filter_n_stacked d g s
xm1 d  g m1 s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm2 m1 g m2 s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm3 m2 g m3 s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm4 m3 g m4 s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm5 m4 g m5 s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
xm6 m5 g s  s sg13_lv_nmos w=0.5u l=10u ng=1 m=1
.ends filter_n_stacked

* ---------------------------------------------------------------- rest of the IP
* two stages, the din filter and the two squarers' limits
.subckt rest_stacked mid vbn vbp vdd vss
xn1   mid vbn vss starve_n_stacked
xn2   mid vbn vss starve_n_stacked
xp1   mid vbp vdd starve_p_stacked
xp2   mid vbp vdd starve_p_stacked
xfn   mid vbn vss filter_n_stacked
xfp   mid vbp vdd vdd sg13_lv_pmos w=4u  l=8u  ng=1 m=1
xsqn1 mid vbn vss vss sg13_lv_nmos w=2u  l=10u ng=1 m=1
xsqn2 mid vbn vss vss sg13_lv_nmos w=2u  l=10u ng=1 m=1
xsqp1 mid vbp vdd vdd sg13_lv_pmos w=27u l=8u  ng=3 m=1
xsqp2 mid vbp vdd vdd sg13_lv_pmos w=27u l=8u  ng=3 m=1
.ends rest_stacked

* ================================================================ long chain
* The long-channel chain drew its 16 um devices in one piece. Here each is two
* 8 um fingers in series, to stay inside the model's length range. At the same
* gate voltage the pair carries about 30 % less current than the model gives
* for the single device outside its range, so the long chain's MNS copies
* read low by that much.

* ---------------------------------------------------------------- stage MNS
.subckt starve_n_long d g s
xm1 d  g m1 s sg13_lv_nmos w=8u l=8u ng=1 m=1
xm2 m1 g s  s sg13_lv_nmos w=8u l=8u ng=1 m=1
.ends starve_n_long

* ---------------------------------------------------------------- stage MPS
.subckt starve_p_long d g s
xm1 d g s s sg13_lv_pmos w=8u l=8u ng=1 m=1
.ends starve_p_long

* ---------------------------------------------------------------- filter MNS
.subckt filter_n_long d g s
xm1 d  g m1 s sg13_lv_nmos w=4u l=8u ng=1 m=1
xm2 m1 g s  s sg13_lv_nmos w=4u l=8u ng=1 m=1
.ends filter_n_long

* ---------------------------------------------------------------- rest of the IP
.subckt rest_long mid vbn vbp vdd vss
xn1   mid vbn vss starve_n_long
xn2   mid vbn vss starve_n_long
xp1   mid vbp vdd starve_p_long
xp2   mid vbp vdd starve_p_long
xfn   mid vbn vss filter_n_long
xfp   mid vbp vdd vdd sg13_lv_pmos w=4u  l=8u ng=1 m=1
xsqn1 mid vbn vss vss sg13_lv_nmos w=40u l=4u ng=5 m=1
xsqn2 mid vbn vss vss sg13_lv_nmos w=40u l=4u ng=5 m=1
xsqp1 mid vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 m=1
xsqp2 mid vbp vdd vdd sg13_lv_pmos w=16u l=4u ng=2 m=1
.ends rest_long

* ================================================================ analysis
* The operating point can land in a wrong state in this chain, so the DC
* values are averages over the last 10 us before the step of a transient
* that starts powered down. The 10 us before that show what drift is left.
.meas tran supply_v   avg v(vdda)        from={step_at - 10u} to={step_at}
.meas tran nref_v     avg v(xbias.nref)  from={step_at - 10u} to={step_at}
.meas tran pref_v     avg v(xbias.pref)  from={step_at - 10u} to={step_at}
.meas tran vbn_v      avg v(vbn)         from={step_at - 10u} to={step_at}
.meas tran vbp_v      avg v(vbp)         from={step_at - 10u} to={step_at}
.meas tran iref_a     avg i(viref)       from={step_at - 10u} to={step_at}
.meas tran mns_low_a  avg i(vn_low)      from={step_at - 10u} to={step_at}
.meas tran mns_high_a avg i(vn_high)     from={step_at - 10u} to={step_at}
.meas tran mps_low_a  avg i(vp_low)      from={step_at - 10u} to={step_at}
.meas tran mps_high_a avg i(vp_high)     from={step_at - 10u} to={step_at}
.meas tran pref_early avg v(xbias.pref)  from={step_at - 20u} to={step_at - 10u}
.meas tran vbn_early  avg v(vbn)         from={step_at - 20u} to={step_at - 10u}
.meas tran vbp_early  avg v(vbp)         from={step_at - 20u} to={step_at - 10u}

.tran 100n @STOP@ 0 100n

.control
save v(xbias.pref) v(vbn) v(vbp) v(vdda) v(xbias.nref) i(viref) i(vn_low) i(vn_high) i(vp_low) i(vp_high)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
let pref = v(xbias.pref)
wrdata @DATA@ pref vbn vbp

* Batch mode would run the .tran line once more after this block.
quit
.endc

.end
