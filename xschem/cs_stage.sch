v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
cs_stage.sch   current-starved ring stage with reset
==============================================================} -440 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -350 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=set_b}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=clr}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -230 0 0 {name=p6 lab=vbn}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p8 lab=vss}
T {starved inverter} -120 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPS l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {half the PMOS diode in bias_trim at its 8 um length,
because its mismatch moves the first edge} 60 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS width for a similar subthreshold current} 60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {small input pair, a few fF on the previous node} 60 -115 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS l=16u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {half the NMOS diode in bias_trim at its 16 um length, 128 um2 for matching} 60 -15 0 0 0.2 0.2 {}
T {reset} 400 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l18 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {small reset devices still clear the ring in about 10 ns} 560 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MNR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {timing load} 400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=14.8u l=14.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 500 30 0 1 {name=l26 sig_type=std_logic lab=vss}
T {14.8u x 14.8u plate, sized with the drawn
wiring of 22 to 53 fF for Tck = 10 us at code 22} 540 -15 0 0 0.2 0.2 {}
