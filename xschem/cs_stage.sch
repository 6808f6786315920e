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
T {the vbp diode's own device (ratio one),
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=ls101 lab=nsource}
C {devices/lab_pin.sym} -20 0 0 0 {name=ls102 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=ls103 lab=mns_1}
C {devices/lab_pin.sym} 20 0 0 1 {name=ls104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNS2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=ls105 lab=mns_1}
C {devices/lab_pin.sym} -20 80 0 0 {name=ls106 lab=vbn}
C {devices/lab_pin.sym} 20 110 0 1 {name=ls107 lab=mns_2}
C {devices/lab_pin.sym} 20 80 0 1 {name=ls108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=ls109 lab=mns_2}
C {devices/lab_pin.sym} -20 160 0 0 {name=ls110 lab=vbn}
C {devices/lab_pin.sym} 20 190 0 1 {name=ls111 lab=mns_3}
C {devices/lab_pin.sym} 20 160 0 1 {name=ls112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNS4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=ls113 lab=mns_3}
C {devices/lab_pin.sym} -20 240 0 0 {name=ls114 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 1 {name=ls115 lab=mns_4}
C {devices/lab_pin.sym} 20 240 0 1 {name=ls116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNS5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=ls117 lab=mns_4}
C {devices/lab_pin.sym} -20 320 0 0 {name=ls118 lab=vbn}
C {devices/lab_pin.sym} 20 350 0 1 {name=ls119 lab=mns_5}
C {devices/lab_pin.sym} 20 320 0 1 {name=ls120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNS6 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=ls121 lab=mns_5}
C {devices/lab_pin.sym} -20 400 0 0 {name=ls122 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=ls123 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=ls124 lab=vss}
T {the vbn diode's own device, six 1 x 10 um fingers in series,\nso it holds its current within 3.4 % over its drain range} 60 -15 0 0 0.2 0.2 {}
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
