v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================
bias_trim.sch   bias mirror with 6-bit binary-weighted current trim
==============================================================================} -420 -1120 0 0 0.3 0.3 {}
T {ports} -420 -960 0 0 0.3 0.3 {}
C {devices/ipin.sym} -360 -900 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -360 -870 0 0 {name=p2 lab=t0}
C {devices/ipin.sym} -360 -840 0 0 {name=p3 lab=t1}
C {devices/ipin.sym} -360 -810 0 0 {name=p4 lab=t2}
C {devices/ipin.sym} -360 -780 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -360 -750 0 0 {name=p6 lab=t4}
C {devices/ipin.sym} -360 -720 0 0 {name=p7 lab=t5}
C {devices/ipin.sym} -360 -690 0 0 {name=p8 lab=en}
C {devices/opin.sym} -360 -660 0 0 {name=p9 lab=vbp}
C {devices/opin.sym} -360 -630 0 0 {name=p10 lab=vbn}
C {devices/iopin.sym} -360 -600 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -360 -570 0 0 {name=p12 lab=vss}
T {reference} -60 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -840 0 0 {name=MSW l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l3 lab=ncas}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l4 lab=vdd}
T {A PMOS switch stays well on
with iref near 0.6 V at ss.} -220 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=MCASR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l5 lab=ncas}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l7 lab=nref}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -520 0 0 {name=MREF l=40u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l9 lab=nref}
C {devices/lab_pin.sym} -20 -520 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 20 -490 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l12 lab=vss}
T {cascoded copy} 240 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -840 0 0 {name=MPDREF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l13 lab=pref}
C {devices/lab_pin.sym} 280 -840 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l15 lab=nsw}
C {devices/lab_pin.sym} 320 -840 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -680 0 0 {name=MCASC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=nsw}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l18 lab=ncas}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l19 lab=ncopy}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -520 0 0 {name=MCOPY l=40u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l21 lab=ncopy}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l22 lab=nref}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l24 lab=vss}
T {The cascode holds ncopy at nref,
because these NMOS have little
output resistance.} 420 -740 0 0 0.18 0.18 {}
T {A series PMOS takes the supply
in power-down, because an off
NMOS would leak far more here.} 420 -900 0 0 0.18 0.18 {}
T {PMOS unit array} 700 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -840 0 0 {name=MPREF l=25u w=24u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -870 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 740 -840 0 0 {name=l26 lab=pref}
C {devices/lab_pin.sym} 780 -810 0 1 {name=l27 lab=pref}
C {devices/lab_pin.sym} 780 -840 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -640 0 0 {name=MBASE l=25u w=80u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -670 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 740 -640 0 0 {name=l30 lab=pref}
C {devices/lab_pin.sym} 780 -610 0 1 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 780 -640 0 1 {name=l32 lab=vdd}
T {80 units against the 24-unit diode put
333 nA into vbn at code 0, so B is 80.
The pair centres the codes found at the
lowest and highest process corners.} 820 -760 0 0 0.18 0.18 {}
T {Unit 1u x 25u is sized for the 3-sigma DNL budget at the MSB step. Weights are set by w and ng.} 1140 -960 0 0 0.18 0.18 {}
T {bit 0} 1160 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -840 0 0 {name=MU0 l=25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 -840 0 0 {name=l34 lab=pref}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l35 lab=unit0}
C {devices/lab_pin.sym} 1220 -840 0 1 {name=l36 lab=vdd}
T {bit 1} 1400 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -840 0 0 {name=MU1 l=25u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -870 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1420 -840 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 1460 -810 0 1 {name=l39 lab=unit1}
C {devices/lab_pin.sym} 1460 -840 0 1 {name=l40 lab=vdd}
T {bit 2} 1640 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -840 0 0 {name=MU2 l=25u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -870 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1660 -840 0 0 {name=l42 lab=pref}
C {devices/lab_pin.sym} 1700 -810 0 1 {name=l43 lab=unit2}
C {devices/lab_pin.sym} 1700 -840 0 1 {name=l44 lab=vdd}
T {bit 3} 1880 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -840 0 0 {name=MU3 l=25u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -870 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1900 -840 0 0 {name=l46 lab=pref}
C {devices/lab_pin.sym} 1940 -810 0 1 {name=l47 lab=unit3}
C {devices/lab_pin.sym} 1940 -840 0 1 {name=l48 lab=vdd}
T {bit 4} 2120 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -840 0 0 {name=MU4 l=25u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -870 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2140 -840 0 0 {name=l50 lab=pref}
C {devices/lab_pin.sym} 2180 -810 0 1 {name=l51 lab=unit4}
C {devices/lab_pin.sym} 2180 -840 0 1 {name=l52 lab=vdd}
T {bit 5} 2360 -910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -840 0 0 {name=MU5 l=25u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2380 -840 0 0 {name=l54 lab=pref}
C {devices/lab_pin.sym} 2420 -810 0 1 {name=l55 lab=unit5}
C {devices/lab_pin.sym} 2420 -840 0 1 {name=l56 lab=vdd}
T {steering} 1140 -760 0 0 0.3 0.3 {}
T {A unit whose bit is low is steered to vss, so pref sees a constant load
and a code step settles within 1 us. Switch fingers follow the weight
to keep their gate and off currents proportional and out of the DNL.} 1140 -730 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -560 0 0 {name=MON0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l57 lab=unit0}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l58 lab=t0}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -400 0 0 {name=MDUMP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l61 lab=unit0}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l62 lab=t0_b}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 0 {name=MON1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -590 0 1 {name=l65 lab=unit1}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l66 lab=t1}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -400 0 0 {name=MDUMP1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -430 0 1 {name=l69 lab=unit1}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l70 lab=t1_b}
C {devices/lab_pin.sym} 1460 -370 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1460 -400 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -560 0 0 {name=MON2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -590 0 1 {name=l73 lab=unit2}
C {devices/lab_pin.sym} 1660 -560 0 0 {name=l74 lab=t2}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1700 -560 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=MDUMP2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l77 lab=unit2}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l78 lab=t2_b}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -560 0 0 {name=MON3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -590 0 1 {name=l81 lab=unit3}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l82 lab=t3}
C {devices/lab_pin.sym} 1940 -530 0 1 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 1940 -560 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -400 0 0 {name=MDUMP3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -430 0 1 {name=l85 lab=unit3}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=l86 lab=t3_b}
C {devices/lab_pin.sym} 1940 -370 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1940 -400 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -560 0 0 {name=MON4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -590 0 1 {name=l89 lab=unit4}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l90 lab=t4}
C {devices/lab_pin.sym} 2180 -530 0 1 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 2180 -560 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -400 0 0 {name=MDUMP4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -430 0 1 {name=l93 lab=unit4}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l94 lab=t4_b}
C {devices/lab_pin.sym} 2180 -370 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -560 0 0 {name=MON5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l97 lab=unit5}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l98 lab=t5}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MDUMP5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l101 lab=unit5}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l102 lab=t5_b}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l104 lab=vss}
T {bit inverters} 1140 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -190 0 0 {name=MINVP0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l106 lab=t0}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l107 lab=t0_b}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MINVN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l109 lab=t0_b}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l110 lab=t0}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -190 0 0 {name=MINVP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l114 lab=t1}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l115 lab=t1_b}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -50 0 0 {name=MINVN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l117 lab=t1_b}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l118 lab=t1}
C {devices/lab_pin.sym} 1460 -20 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -190 0 0 {name=MINVP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1660 -190 0 0 {name=l122 lab=t2}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l123 lab=t2_b}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -50 0 0 {name=MINVN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l125 lab=t2_b}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l126 lab=t2}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -190 0 0 {name=MINVP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -220 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1900 -190 0 0 {name=l130 lab=t3}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l131 lab=t3_b}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -50 0 0 {name=MINVN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -80 0 1 {name=l133 lab=t3_b}
C {devices/lab_pin.sym} 1900 -50 0 0 {name=l134 lab=t3}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -190 0 0 {name=MINVP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -220 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 2140 -190 0 0 {name=l138 lab=t4}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l139 lab=t4_b}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -50 0 0 {name=MINVN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -80 0 1 {name=l141 lab=t4_b}
C {devices/lab_pin.sym} 2140 -50 0 0 {name=l142 lab=t4}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -190 0 0 {name=MINVP5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2380 -190 0 0 {name=l146 lab=t5}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l147 lab=t5_b}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=MINVN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l149 lab=t5_b}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l150 lab=t5}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l152 lab=vss}
T {enable inverter} -60 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=MENP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l154 lab=en}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l155 lab=en_b}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l157 lab=en_b}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l160 lab=vss}
T {output diodes} 240 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MVBN l=16u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l161 lab=vbn}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l163 lab=vss}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -190 0 0 {name=MVBP l=8u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -220 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l166 lab=vbp}
C {devices/lab_pin.sym} 540 -160 0 1 {name=l167 lab=vbp}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -190 0 0 {name=MPDVBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -220 0 1 {name=l169 lab=vbp}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l170 lab=en_b}
C {devices/lab_pin.sym} 760 -160 0 1 {name=l171 lab=nmir}
C {devices/lab_pin.sym} 760 -190 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -50 0 0 {name=MMIRN l=16u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -80 0 1 {name=l173 lab=nmir}
C {devices/lab_pin.sym} 720 -50 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 760 -20 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l176 lab=vss}
T {Each ring stage's starving mirror keeps its diode's
length, because long devices of this PDK have a
lower threshold. MVBN and MVBP carry twice
the stage currents, and the 256 um2 diodes
set the period mismatch that every stage
shares. 10u makes each stage's pull-up
0.8 of its pull-down at mid-supply.} 800 0 0 0 0.18 0.18 {}
T {power-down clamps} -60 100 0 0 0.3 0.3 {}
T {Minimum-length NMOS leak least in this PDK.} -60 130 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MCLREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l177 lab=nref}
C {devices/lab_pin.sym} -20 240 0 0 {name=l178 lab=en_b}
C {devices/lab_pin.sym} 20 270 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 240 0 0 {name=MCLCAS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 210 0 1 {name=l181 lab=ncas}
C {devices/lab_pin.sym} 200 240 0 0 {name=l182 lab=en_b}
C {devices/lab_pin.sym} 240 270 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 240 240 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 240 0 0 {name=MCLCOPY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 210 0 1 {name=l185 lab=ncopy}
C {devices/lab_pin.sym} 420 240 0 0 {name=l186 lab=en_b}
C {devices/lab_pin.sym} 460 270 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 460 240 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 240 0 0 {name=MCLSW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 210 0 1 {name=l189 lab=nsw}
C {devices/lab_pin.sym} 640 240 0 0 {name=l190 lab=en_b}
C {devices/lab_pin.sym} 680 270 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 680 240 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=MCLMIR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 210 0 1 {name=l193 lab=nmir}
C {devices/lab_pin.sym} 860 240 0 0 {name=l194 lab=en_b}
C {devices/lab_pin.sym} 900 270 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 900 240 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 240 0 0 {name=MCLVBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l197 lab=vbn}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l198 lab=en_b}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1120 240 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 240 0 0 {name=MCLPREF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 210 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l202 lab=en}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l203 lab=pref}
C {devices/lab_pin.sym} 1340 240 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 240 0 0 {name=MCLVBP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 210 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l206 lab=en}
C {devices/lab_pin.sym} 1560 270 0 1 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 1560 240 0 1 {name=l208 lab=vdd}
