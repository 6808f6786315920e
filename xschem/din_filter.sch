v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
din_filter.sch   starved glitch filter ahead of the edge detector
==============================================================} -440 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=din}
C {devices/opin.sym} -400 -350 0 0 {name=p2 lab=dinf}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
T {starved inverter} -120 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPS l=8u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {half the W/L of the ring stage's MPS, so the rejected width follows the trimmed current at half I_osc} 60 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input pair of the ring stage, a few fF on din} 60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l11 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=ls101 lab=nsource}
C {devices/lab_pin.sym} -20 0 0 0 {name=ls102 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=ls103 lab=mns_1}
C {devices/lab_pin.sym} 20 0 0 1 {name=ls104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNS2 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 1 {name=ls105 lab=mns_1}
C {devices/lab_pin.sym} -20 80 0 0 {name=ls106 lab=vbn}
C {devices/lab_pin.sym} 20 110 0 1 {name=ls107 lab=mns_2}
C {devices/lab_pin.sym} 20 80 0 1 {name=ls108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MNS3 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=ls109 lab=mns_2}
C {devices/lab_pin.sym} -20 160 0 0 {name=ls110 lab=vbn}
C {devices/lab_pin.sym} 20 190 0 1 {name=ls111 lab=mns_3}
C {devices/lab_pin.sym} 20 160 0 1 {name=ls112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MNS4 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=ls113 lab=mns_3}
C {devices/lab_pin.sym} -20 240 0 0 {name=ls114 lab=vbn}
C {devices/lab_pin.sym} 20 270 0 1 {name=ls115 lab=mns_4}
C {devices/lab_pin.sym} 20 240 0 1 {name=ls116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=MNS5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=ls117 lab=mns_4}
C {devices/lab_pin.sym} -20 320 0 0 {name=ls118 lab=vbn}
C {devices/lab_pin.sym} 20 350 0 1 {name=ls119 lab=mns_5}
C {devices/lab_pin.sym} 20 320 0 1 {name=ls120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNS6 l=10u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=ls121 lab=mns_5}
C {devices/lab_pin.sym} -20 400 0 0 {name=ls122 lab=vbn}
C {devices/lab_pin.sym} 20 430 0 1 {name=ls123 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=ls124 lab=vss}
T {half the W/L of the ring stage's MNS, for half the plate area} 60 -15 0 0 0.2 0.2 {}
T {power-down hold} 400 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MPR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l17 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {set device of the ring stage, holds node high while en is low} 560 -335 0 0 0.2 0.2 {}
T {timing load} 400 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C1 model=cap_cmim w=8.4u l=8.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l25 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 500 30 0 1 {name=l26 sig_type=std_logic lab=vss}
T {8.4u x 8.4u plate, with the threshold inverter's gates and the wiring, at half
I_osc rejects pulses up to 0.7 to 1.1 us at the trimmed code, over twice 300 ns,
while the mirrors keep their diodes' length} 540 -15 0 0 0.2 0.2 {}
T {threshold inverter} 800 -450 0 0 0.3 0.3 {}
T {Long devices switch near vdd/2 on the slow node, so rising and falling din
pass with about the same delay, and their length keeps the crowbar current small.} 800 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MPT l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l27 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l28 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {four times the NMOS width puts the switch point where rising and falling din pass alike at tt} 860 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNT l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l31 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l32 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {minimum width} 860 -215 0 0 0.2 0.2 {}
T {sharpening chain} 1100 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l35 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l36 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {minimum devices, a short crowbar on the edge of first} 1260 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l39 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l40 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l43 sig_type=std_logic lab=dinf}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l44 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {four times minimum, for the delay stage, the XNOR and the wire along the row} 1560 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l47 sig_type=std_logic lab=dinf}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l48 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l50 sig_type=std_logic lab=vss}
