* ==============================================================================
* fixtures.sp   bench reference source and receiver flip-flop
* ==============================================================================

* ---------------------------------------------------------------- reference
* The 100 nA is mirrored by kit PMOS on the bench supply, so the pin sees a
* real output impedance and stops at that rail when the IP opens its path.
.subckt ref_source out vsupply vss
iset   diode vss 100n
xdiode diode diode vsupply vsupply sg13_lv_pmos w=4u l=4u ng=1 m=1
xout   out   diode vsupply vsupply sg13_lv_pmos w=4u l=4u ng=1 m=1
.ends ref_source

* ---------------------------------------------------------------- receiver
.subckt receiver clk data q vsupply vss
xflop q q_n clk data vsupply vsupply vss sg13g2_dfrbp_1
.ends receiver
