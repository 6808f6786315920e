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
T {A PMOS switch stays well on
with iref near 0.6 V at ss.} -220 -900 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -840 0 0 {name=MSW l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l2 lab=en_b}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l3 lab=ncas}
C {devices/lab_pin.sym} 20 -840 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -680 0 0 {name=MCASR l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l5 lab=ncas}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l7 lab=nref}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MREF1 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l9 lab=nref}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l11 lab=mref_1}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -480 0 0 {name=MREF2 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l13 lab=mref_1}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l14 lab=nref}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l15 lab=mref_2}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MREF3 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 lab=mref_2}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 lab=nref}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 lab=mref_3}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MREF4 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l21 lab=mref_3}
C {devices/lab_pin.sym} -20 -320 0 0 {name=l22 lab=nref}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l24 lab=vss}
T {8 x 40 um as four 10 um fingers,
nref 0.13 to 0.27 V, so the
cascode keeps its headroom at ss} 60 -440 0 0 0.18 0.18 {}
T {degenerated copy} 240 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -840 0 0 {name=MPDREF l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l25 lab=pref}
C {devices/lab_pin.sym} 280 -840 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 320 -810 0 1 {name=l27 lab=nsw}
C {devices/lab_pin.sym} 320 -840 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -680 0 0 {name=MCASC l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l29 lab=nsw}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l30 lab=ncas}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l31 lab=ncopy}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -560 0 0 {name=MCOPY1 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l33 lab=ncopy}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l34 lab=nref}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l35 lab=mcopy_1}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -480 0 0 {name=MCOPY2 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l37 lab=mcopy_1}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l38 lab=nref}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l39 lab=mcopy_2}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -400 0 0 {name=MCOPY3 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l41 lab=mcopy_2}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l42 lab=nref}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l43 lab=mcopy_3}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -320 0 0 {name=MCOPY4 l=10u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l45 lab=mcopy_3}
C {devices/lab_pin.sym} 280 -320 0 0 {name=l46 lab=nref}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l47 lab=rdeg}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l48 lab=vss}
C {sg13g2_pr/rppd.sym} 520 -560 0 0 {name=RDEG1
w=0.5e-6
l=100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -590 0 1 {name=l49 lab=rdeg}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l50 lab=rdeg_1}
C {sg13g2_pr/rppd.sym} 520 -440 0 0 {name=RDEG2
w=0.5e-6
l=100e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 520 -470 0 1 {name=l51 lab=rdeg_1}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l52 lab=vss}
T {The cascode holds ncopy at nref,
because these NMOS have little
output resistance.} 420 -740 0 0 0.18 0.18 {}
T {A series PMOS takes the supply
in power-down, because an off
NMOS would leak far more here.} 420 -900 0 0 0.18 0.18 {}
T {About 100 kOhm of rppd drop 9 mV under
the copy, so it carries 0.88 of iref at tt
and 7 % more at 85 C than at -40 C.
That cancels the ring's own 8 % slowing
at a fixed current over the same range.} 560 -380 0 0 0.18 0.18 {}
T {PMOS unit array} 760 -1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -840 0 0 {name=MPREF3 l=10u w=18u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -870 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 740 -840 0 0 {name=l54 lab=pref}
C {devices/lab_pin.sym} 780 -810 0 1 {name=l55 lab=mpref_2}
C {devices/lab_pin.sym} 780 -840 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -760 0 0 {name=MPREF2 l=10u w=18u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -790 0 1 {name=l57 lab=mpref_2}
C {devices/lab_pin.sym} 740 -760 0 0 {name=l58 lab=pref}
C {devices/lab_pin.sym} 780 -730 0 1 {name=l59 lab=mpref_1}
C {devices/lab_pin.sym} 780 -760 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -680 0 0 {name=MPREF1 l=10u w=18u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -710 0 1 {name=l61 lab=mpref_1}
C {devices/lab_pin.sym} 740 -680 0 0 {name=l62 lab=pref}
C {devices/lab_pin.sym} 780 -650 0 1 {name=l63 lab=pref}
C {devices/lab_pin.sym} 780 -680 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -840 0 0 {name=MBASE3 l=10u w=25u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -870 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 940 -840 0 0 {name=l66 lab=pref}
C {devices/lab_pin.sym} 980 -810 0 1 {name=l67 lab=mbase_2}
C {devices/lab_pin.sym} 980 -840 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -760 0 0 {name=MBASE2 l=10u w=25u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -790 0 1 {name=l69 lab=mbase_2}
C {devices/lab_pin.sym} 940 -760 0 0 {name=l70 lab=pref}
C {devices/lab_pin.sym} 980 -730 0 1 {name=l71 lab=mbase_1}
C {devices/lab_pin.sym} 980 -760 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -680 0 0 {name=MBASE1 l=10u w=25u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -710 0 1 {name=l73 lab=mbase_1}
C {devices/lab_pin.sym} 940 -680 0 0 {name=l74 lab=pref}
C {devices/lab_pin.sym} 980 -650 0 1 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 980 -680 0 1 {name=l76 lab=vdd}
T {50 units against the 36-unit diode put 122 nA into vbn
at code 0 at tt. B is 50, because the period at a fixed
code spans 1.9 times from ss at 1.08 V, -40 C, bcs to
ff at 1.32 V, 85 C, wcs, and both must trim 6 codes inside.} 760 -1060 0 0 0.18 0.18 {}
T {Unit 0.5u x 30u, three 10 um fingers in series, about 2.4 nA
in moderate inversion. Weights are set by w and ng.} 1140 -1040 0 0 0.18 0.18 {}
T {bit 0} 1160 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -840 0 0 {name=MU03 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -870 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1180 -840 0 0 {name=l78 lab=pref}
C {devices/lab_pin.sym} 1220 -810 0 1 {name=l79 lab=mu0_2}
C {devices/lab_pin.sym} 1220 -840 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -760 0 0 {name=MU02 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -790 0 1 {name=l81 lab=mu0_2}
C {devices/lab_pin.sym} 1180 -760 0 0 {name=l82 lab=pref}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l83 lab=mu0_1}
C {devices/lab_pin.sym} 1220 -760 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -680 0 0 {name=MU01 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -710 0 1 {name=l85 lab=mu0_1}
C {devices/lab_pin.sym} 1180 -680 0 0 {name=l86 lab=pref}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l87 lab=unit0}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -560 0 0 {name=MON0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l89 lab=unit0}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l90 lab=t0}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -420 0 0 {name=MDUMP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l93 lab=unit0}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l94 lab=t0_b}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -190 0 0 {name=MINVP0 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1180 -190 0 0 {name=l98 lab=t0}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l99 lab=t0_b}
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MINVN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -80 0 1 {name=l101 lab=t0_b}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l102 lab=t0}
C {devices/lab_pin.sym} 1220 -20 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l104 lab=vss}
T {bit 1} 1400 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -840 0 0 {name=MU13 l=10u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -870 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1420 -840 0 0 {name=l106 lab=pref}
C {devices/lab_pin.sym} 1460 -810 0 1 {name=l107 lab=mu1_2}
C {devices/lab_pin.sym} 1460 -840 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -760 0 0 {name=MU12 l=10u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -790 0 1 {name=l109 lab=mu1_2}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=l110 lab=pref}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l111 lab=mu1_1}
C {devices/lab_pin.sym} 1460 -760 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -680 0 0 {name=MU11 l=10u w=1.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -710 0 1 {name=l113 lab=mu1_1}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l114 lab=pref}
C {devices/lab_pin.sym} 1460 -650 0 1 {name=l115 lab=unit1}
C {devices/lab_pin.sym} 1460 -680 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -560 0 0 {name=MON1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -590 0 1 {name=l117 lab=unit1}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l118 lab=t1}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -420 0 0 {name=MDUMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -450 0 1 {name=l121 lab=unit1}
C {devices/lab_pin.sym} 1420 -420 0 0 {name=l122 lab=t1_b}
C {devices/lab_pin.sym} 1460 -390 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1460 -420 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -190 0 0 {name=MINVP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -220 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l126 lab=t1}
C {devices/lab_pin.sym} 1460 -160 0 1 {name=l127 lab=t1_b}
C {devices/lab_pin.sym} 1460 -190 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -50 0 0 {name=MINVN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l129 lab=t1_b}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l130 lab=t1}
C {devices/lab_pin.sym} 1460 -20 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l132 lab=vss}
T {bit 2} 1640 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -840 0 0 {name=MU23 l=10u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -870 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1660 -840 0 0 {name=l134 lab=pref}
C {devices/lab_pin.sym} 1700 -810 0 1 {name=l135 lab=mu2_2}
C {devices/lab_pin.sym} 1700 -840 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -760 0 0 {name=MU22 l=10u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -790 0 1 {name=l137 lab=mu2_2}
C {devices/lab_pin.sym} 1660 -760 0 0 {name=l138 lab=pref}
C {devices/lab_pin.sym} 1700 -730 0 1 {name=l139 lab=mu2_1}
C {devices/lab_pin.sym} 1700 -760 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -680 0 0 {name=MU21 l=10u w=2.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -710 0 1 {name=l141 lab=mu2_1}
C {devices/lab_pin.sym} 1660 -680 0 0 {name=l142 lab=pref}
C {devices/lab_pin.sym} 1700 -650 0 1 {name=l143 lab=unit2}
C {devices/lab_pin.sym} 1700 -680 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -560 0 0 {name=MON2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -590 0 1 {name=l145 lab=unit2}
C {devices/lab_pin.sym} 1660 -560 0 0 {name=l146 lab=t2}
C {devices/lab_pin.sym} 1700 -530 0 1 {name=l147 lab=vbn}
C {devices/lab_pin.sym} 1700 -560 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -420 0 0 {name=MDUMP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -450 0 1 {name=l149 lab=unit2}
C {devices/lab_pin.sym} 1660 -420 0 0 {name=l150 lab=t2_b}
C {devices/lab_pin.sym} 1700 -390 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1700 -420 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -190 0 0 {name=MINVP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -220 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1660 -190 0 0 {name=l154 lab=t2}
C {devices/lab_pin.sym} 1700 -160 0 1 {name=l155 lab=t2_b}
C {devices/lab_pin.sym} 1700 -190 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -50 0 0 {name=MINVN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -80 0 1 {name=l157 lab=t2_b}
C {devices/lab_pin.sym} 1660 -50 0 0 {name=l158 lab=t2}
C {devices/lab_pin.sym} 1700 -20 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=l160 lab=vss}
T {bit 3} 1880 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -840 0 0 {name=MU33 l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -870 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1900 -840 0 0 {name=l162 lab=pref}
C {devices/lab_pin.sym} 1940 -810 0 1 {name=l163 lab=mu3_2}
C {devices/lab_pin.sym} 1940 -840 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -760 0 0 {name=MU32 l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -790 0 1 {name=l165 lab=mu3_2}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l166 lab=pref}
C {devices/lab_pin.sym} 1940 -730 0 1 {name=l167 lab=mu3_1}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -680 0 0 {name=MU31 l=10u w=4.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -710 0 1 {name=l169 lab=mu3_1}
C {devices/lab_pin.sym} 1900 -680 0 0 {name=l170 lab=pref}
C {devices/lab_pin.sym} 1940 -650 0 1 {name=l171 lab=unit3}
C {devices/lab_pin.sym} 1940 -680 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -560 0 0 {name=MON3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -590 0 1 {name=l173 lab=unit3}
C {devices/lab_pin.sym} 1900 -560 0 0 {name=l174 lab=t3}
C {devices/lab_pin.sym} 1940 -530 0 1 {name=l175 lab=vbn}
C {devices/lab_pin.sym} 1940 -560 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -420 0 0 {name=MDUMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -450 0 1 {name=l177 lab=unit3}
C {devices/lab_pin.sym} 1900 -420 0 0 {name=l178 lab=t3_b}
C {devices/lab_pin.sym} 1940 -390 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1940 -420 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -190 0 0 {name=MINVP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -220 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1900 -190 0 0 {name=l182 lab=t3}
C {devices/lab_pin.sym} 1940 -160 0 1 {name=l183 lab=t3_b}
C {devices/lab_pin.sym} 1940 -190 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -50 0 0 {name=MINVN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 -80 0 1 {name=l185 lab=t3_b}
C {devices/lab_pin.sym} 1900 -50 0 0 {name=l186 lab=t3}
C {devices/lab_pin.sym} 1940 -20 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 1940 -50 0 1 {name=l188 lab=vss}
T {bit 4} 2120 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -840 0 0 {name=MU43 l=10u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -870 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2140 -840 0 0 {name=l190 lab=pref}
C {devices/lab_pin.sym} 2180 -810 0 1 {name=l191 lab=mu4_2}
C {devices/lab_pin.sym} 2180 -840 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -760 0 0 {name=MU42 l=10u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -790 0 1 {name=l193 lab=mu4_2}
C {devices/lab_pin.sym} 2140 -760 0 0 {name=l194 lab=pref}
C {devices/lab_pin.sym} 2180 -730 0 1 {name=l195 lab=mu4_1}
C {devices/lab_pin.sym} 2180 -760 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -680 0 0 {name=MU41 l=10u w=8.0u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -710 0 1 {name=l197 lab=mu4_1}
C {devices/lab_pin.sym} 2140 -680 0 0 {name=l198 lab=pref}
C {devices/lab_pin.sym} 2180 -650 0 1 {name=l199 lab=unit4}
C {devices/lab_pin.sym} 2180 -680 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -560 0 0 {name=MON4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -590 0 1 {name=l201 lab=unit4}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l202 lab=t4}
C {devices/lab_pin.sym} 2180 -530 0 1 {name=l203 lab=vbn}
C {devices/lab_pin.sym} 2180 -560 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -420 0 0 {name=MDUMP4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -450 0 1 {name=l205 lab=unit4}
C {devices/lab_pin.sym} 2140 -420 0 0 {name=l206 lab=t4_b}
C {devices/lab_pin.sym} 2180 -390 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2180 -420 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -190 0 0 {name=MINVP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -220 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 2140 -190 0 0 {name=l210 lab=t4}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l211 lab=t4_b}
C {devices/lab_pin.sym} 2180 -190 0 1 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -50 0 0 {name=MINVN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -80 0 1 {name=l213 lab=t4_b}
C {devices/lab_pin.sym} 2140 -50 0 0 {name=l214 lab=t4}
C {devices/lab_pin.sym} 2180 -20 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2180 -50 0 1 {name=l216 lab=vss}
T {bit 5} 2360 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -840 0 0 {name=MU53 l=10u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -870 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2380 -840 0 0 {name=l218 lab=pref}
C {devices/lab_pin.sym} 2420 -810 0 1 {name=l219 lab=mu5_2}
C {devices/lab_pin.sym} 2420 -840 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -760 0 0 {name=MU52 l=10u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -790 0 1 {name=l221 lab=mu5_2}
C {devices/lab_pin.sym} 2380 -760 0 0 {name=l222 lab=pref}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l223 lab=mu5_1}
C {devices/lab_pin.sym} 2420 -760 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -680 0 0 {name=MU51 l=10u w=16.0u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -710 0 1 {name=l225 lab=mu5_1}
C {devices/lab_pin.sym} 2380 -680 0 0 {name=l226 lab=pref}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l227 lab=unit5}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -560 0 0 {name=MON5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l229 lab=unit5}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l230 lab=t5}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l231 lab=vbn}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -420 0 0 {name=MDUMP5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -450 0 1 {name=l233 lab=unit5}
C {devices/lab_pin.sym} 2380 -420 0 0 {name=l234 lab=t5_b}
C {devices/lab_pin.sym} 2420 -390 0 1 {name=l235 lab=vss}
C {devices/lab_pin.sym} 2420 -420 0 1 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -190 0 0 {name=MINVP5 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -220 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2380 -190 0 0 {name=l238 lab=t5}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l239 lab=t5_b}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=MINVN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l241 lab=t5_b}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l242 lab=t5}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l244 lab=vss}
T {steering} 1140 -640 0 0 0.3 0.3 {}
T {A unit whose bit is low is steered to vss, so pref sees a constant load.
Each bit has one minimum switch each way. Exactly one of the two is off,
so their leakage stays the same at every code, and at ff and 85 C
it is a twentieth of the weighted switches' 20 nA.} 1140 -620 0 0 0.18 0.18 {}
T {bit inverters} 1140 -280 0 0 0.3 0.3 {}
T {enable inverter} -60 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -190 0 0 {name=MENP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} -20 -190 0 0 {name=l246 lab=en}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l247 lab=en_b}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MENN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l249 lab=en_b}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l250 lab=en}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l251 lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l252 lab=vss}
T {output diodes} 240 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 140 0 0 {name=MVBN1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 1 {name=l253 lab=vbn}
C {devices/lab_pin.sym} 280 140 0 0 {name=l254 lab=vbn}
C {devices/lab_pin.sym} 320 170 0 1 {name=l255 lab=mvbn_1}
C {devices/lab_pin.sym} 320 140 0 1 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MVBN2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 1 {name=l257 lab=mvbn_1}
C {devices/lab_pin.sym} 280 220 0 0 {name=l258 lab=vbn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l259 lab=mvbn_2}
C {devices/lab_pin.sym} 320 220 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MVBN3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l261 lab=mvbn_2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l262 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=l263 lab=mvbn_3}
C {devices/lab_pin.sym} 320 300 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MVBN4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 1 {name=l265 lab=mvbn_3}
C {devices/lab_pin.sym} 280 380 0 0 {name=l266 lab=vbn}
C {devices/lab_pin.sym} 320 410 0 1 {name=l267 lab=mvbn_4}
C {devices/lab_pin.sym} 320 380 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MVBN5 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 1 {name=l269 lab=mvbn_4}
C {devices/lab_pin.sym} 280 460 0 0 {name=l270 lab=vbn}
C {devices/lab_pin.sym} 320 490 0 1 {name=l271 lab=mvbn_5}
C {devices/lab_pin.sym} 320 460 0 1 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=MVBN6 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l273 lab=mvbn_5}
C {devices/lab_pin.sym} 280 540 0 0 {name=l274 lab=vbn}
C {devices/lab_pin.sym} 320 570 0 1 {name=l275 lab=vss}
C {devices/lab_pin.sym} 320 540 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 140 0 0 {name=MVBP l=8u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 110 0 1 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 500 140 0 0 {name=l278 lab=vbp}
C {devices/lab_pin.sym} 540 170 0 1 {name=l279 lab=vbp}
C {devices/lab_pin.sym} 540 140 0 1 {name=l280 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 140 0 0 {name=MPDVBP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 110 0 1 {name=l281 lab=vbp}
C {devices/lab_pin.sym} 720 140 0 0 {name=l282 lab=en_b}
C {devices/lab_pin.sym} 760 170 0 1 {name=l283 lab=nmir}
C {devices/lab_pin.sym} 760 140 0 1 {name=l284 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 280 0 0 {name=MMIRN1 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 250 0 1 {name=l285 lab=nmir}
C {devices/lab_pin.sym} 720 280 0 0 {name=l286 lab=vbn}
C {devices/lab_pin.sym} 760 310 0 1 {name=l287 lab=mmirn_1}
C {devices/lab_pin.sym} 760 280 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 360 0 0 {name=MMIRN2 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 330 0 1 {name=l289 lab=mmirn_1}
C {devices/lab_pin.sym} 720 360 0 0 {name=l290 lab=vbn}
C {devices/lab_pin.sym} 760 390 0 1 {name=l291 lab=mmirn_2}
C {devices/lab_pin.sym} 760 360 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 440 0 0 {name=MMIRN3 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 410 0 1 {name=l293 lab=mmirn_2}
C {devices/lab_pin.sym} 720 440 0 0 {name=l294 lab=vbn}
C {devices/lab_pin.sym} 760 470 0 1 {name=l295 lab=mmirn_3}
C {devices/lab_pin.sym} 760 440 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 520 0 0 {name=MMIRN4 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 490 0 1 {name=l297 lab=mmirn_3}
C {devices/lab_pin.sym} 720 520 0 0 {name=l298 lab=vbn}
C {devices/lab_pin.sym} 760 550 0 1 {name=l299 lab=mmirn_4}
C {devices/lab_pin.sym} 760 520 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=MMIRN5 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 570 0 1 {name=l301 lab=mmirn_4}
C {devices/lab_pin.sym} 720 600 0 0 {name=l302 lab=vbn}
C {devices/lab_pin.sym} 760 630 0 1 {name=l303 lab=mmirn_5}
C {devices/lab_pin.sym} 760 600 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 680 0 0 {name=MMIRN6 l=10u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 650 0 1 {name=l305 lab=mmirn_5}
C {devices/lab_pin.sym} 720 680 0 0 {name=l306 lab=vbn}
C {devices/lab_pin.sym} 760 710 0 1 {name=l307 lab=vss}
C {devices/lab_pin.sym} 760 680 0 1 {name=l308 lab=vss}
T {Each diode is the same device as the stage mirror it
feeds (ratio one). Six 1 x 10 um fingers in series sit
at 0.38 to 0.47 V and hold a copy within 3.4 % from
0.3 V to VDD - 0.3 V of drain.} 820 100 0 0 0.18 0.18 {}
T {0.8 of MVBN's width makes each stage's
pull-up 0.8 of its pull-down.} 820 320 0 0 0.18 0.18 {}
T {power-down clamps} -60 820 0 0 0.3 0.3 {}
T {Minimum-length NMOS leak least in this PDK.} -60 850 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MCLREF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l309 lab=nref}
C {devices/lab_pin.sym} -20 960 0 0 {name=l310 lab=en_b}
C {devices/lab_pin.sym} 20 990 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 20 960 0 1 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 960 0 0 {name=MCLCAS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 930 0 1 {name=l313 lab=ncas}
C {devices/lab_pin.sym} 200 960 0 0 {name=l314 lab=en_b}
C {devices/lab_pin.sym} 240 990 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 240 960 0 1 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 960 0 0 {name=MCLCOPY l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 930 0 1 {name=l317 lab=ncopy}
C {devices/lab_pin.sym} 420 960 0 0 {name=l318 lab=en_b}
C {devices/lab_pin.sym} 460 990 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 460 960 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 960 0 0 {name=MCLSW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 930 0 1 {name=l321 lab=nsw}
C {devices/lab_pin.sym} 640 960 0 0 {name=l322 lab=en_b}
C {devices/lab_pin.sym} 680 990 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 680 960 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 960 0 0 {name=MCLMIR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l325 lab=nmir}
C {devices/lab_pin.sym} 860 960 0 0 {name=l326 lab=en_b}
C {devices/lab_pin.sym} 900 990 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 900 960 0 1 {name=l328 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 960 0 0 {name=MCLVBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l329 lab=vbn}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l330 lab=en_b}
C {devices/lab_pin.sym} 1120 990 0 1 {name=l331 lab=vss}
C {devices/lab_pin.sym} 1120 960 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 960 0 0 {name=MCLPREF l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 930 0 1 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 1300 960 0 0 {name=l334 lab=en}
C {devices/lab_pin.sym} 1340 990 0 1 {name=l335 lab=pref}
C {devices/lab_pin.sym} 1340 960 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 960 0 0 {name=MCLVBP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 930 0 1 {name=l337 lab=vdd}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l338 lab=en}
C {devices/lab_pin.sym} 1560 990 0 1 {name=l339 lab=vbp}
C {devices/lab_pin.sym} 1560 960 0 1 {name=l340 lab=vdd}
