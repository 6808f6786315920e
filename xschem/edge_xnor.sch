v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
edge_xnor.sch   edge detector gating the ring
==============================================================} -440 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -400 -350 0 0 {name=p2 lab=ddin}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=osc_en}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=done}
C {devices/opin.sym} -400 -260 0 0 {name=p5 lab=gate}
C {devices/opin.sym} -400 -230 0 0 {name=p6 lab=gate_b}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p8 lab=vss}
T {minimum devices throughout, since wider PMOS leak far more per micron in power-down} -440 -80 0 0 0.2 0.2 {}
T {input inverters} 0 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l9 sig_type=std_logic lab=ddin_b}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l10 sig_type=std_logic lab=ddin}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 sig_type=std_logic lab=ddin_b}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 sig_type=std_logic lab=ddin}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {XOR of din and ddin} 400 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -320 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l17 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l18 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l21 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l22 sig_type=std_logic lab=ddin}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l26 sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l27 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l29 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 sig_type=std_logic lab=ddin_b}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 sig_type=std_logic lab=pullup}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -110 0 1 {name=l33 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 380 -80 0 0 {name=l34 sig_type=std_logic lab=din}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l35 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 1 {name=l37 sig_type=std_logic lab=stack1}
C {devices/lab_pin.sym} 380 40 0 0 {name=l38 sig_type=std_logic lab=ddin}
C {devices/lab_pin.sym} 420 70 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 40 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l41 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l42 sig_type=std_logic lab=din_b}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l43 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 10 0 1 {name=l45 sig_type=std_logic lab=stack2}
C {devices/lab_pin.sym} 580 40 0 0 {name=l46 sig_type=std_logic lab=ddin_b}
C {devices/lab_pin.sym} 620 70 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 40 0 1 {name=l48 sig_type=std_logic lab=vss}
T {run = NOT(done AND differ)} 800 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MP7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l49 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l50 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -320 0 0 {name=MP8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -290 0 1 {name=l53 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l54 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 1020 -350 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -320 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l57 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l59 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l61 sig_type=std_logic lab=stack3}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l62 sig_type=std_logic lab=differ}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l64 sig_type=std_logic lab=vss}
T {gate_b = NOT(osc_en AND run)} 1200 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MP9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l65 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l66 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -320 0 0 {name=MP10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l69 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l70 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l73 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l74 sig_type=std_logic lab=osc_en}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l75 sig_type=std_logic lab=stack4}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MN10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=l77 sig_type=std_logic lab=stack4}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=l78 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l80 sig_type=std_logic lab=vss}
T {output inverter} 1600 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -320 0 0 {name=MP11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l81 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1580 -320 0 0 {name=l82 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -320 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MN11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l85 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l86 sig_type=std_logic lab=gate_b}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l88 sig_type=std_logic lab=vss}
