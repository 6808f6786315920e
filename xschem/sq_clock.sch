v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
sq_clock.sch   current-limited clock squarer with sharpening chain
==============================================================} -440 -560 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -380 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -350 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -290 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -260 0 0 {name=p5 lab=vbn}
C {devices/iopin.sym} -400 -230 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p7 lab=vss}
T {limited inverter} -120 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPL l=8u w=27u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {about 3.4 x I_osc, weaker than MNL, which leaves the switch point to MNI; three 9 um fingers at the vbp diode's length} 60 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -220 0 0 {name=MPI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l7 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum PMOS, leaks little in power-down} 60 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNI l=3.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {3.5 um sets the switch point where the squarer's delay balances stage 1's} 60 -15 0 0 0.2 0.2 {}
T {faster first fall after a release, so the first clk edge lands near Tck/2 at every corner} 60 5 0 0 0.2 0.2 {}
T {One long device, not a stack, because the inner nodes of a stack floated} 60 45 0 0 0.2 0.2 {}
T {while the input was low and stopped transient runs. In power-down its gate} 60 65 0 0 0.2 0.2 {}
T {holds vdd, so it leaks about 0.4 nA at tt through its oxide.} 60 85 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNL l=10u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {about 12 x I_osc, stronger than MPL to keep out off mid-rail while both inputs conduct; one finger at the 10 um length of the vbn diode's fingers} 60 185 0 0 0.2 0.2 {}
T {power-down hold} 400 -450 0 0 0.3 0.3 {}
T {in must be high while en is low, so first rests low and out low} 400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MPH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum switch, opens the PMOS source in power-down; carries only I_osc} 560 -335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -290 0 1 {name=l17 sig_type=std_logic lab=psource}
C {devices/lab_pin.sym} 480 -320 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -320 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MNH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum switch, opens the NMOS source in power-down} 560 -215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l21 sig_type=std_logic lab=nsource}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l22 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -80 0 0 {name=MNO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {twice minimum width, holds first at vss in power-down} 560 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l25 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l26 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -320 0 0 {name=MPE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {en inverter; twice minimum PMOS for a balanced en_b edge} 860 -335 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -290 0 1 {name=l29 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum NMOS, en_b drives three small gates} 860 -215 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l33 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l34 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 sig_type=std_logic lab=vss}

T {sharpening chain} 1100 -450 0 0 0.3 0.3 {}
T {The current-limited first stage crosses mid-rail in about 100 ns. Two plain
inverters, each some ten times stronger than the stage before, bring the
edge at out to about 2 ns, so no standard cell sees a slow edge.} 1100 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -320 0 0 {name=MPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l39 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l40 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {minimum devices keep the crowbar of the slow first edge near 10 uA} 1260 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l43 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l44 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=MPD l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -290 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 -320 0 0 {name=l48 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1520 -350 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -320 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {drives a flip-flop pin and about 110 fF of drawn wire in 2 ns at ss} 1560 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MND l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l52 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
