* ==============================================================================
* fixtures.sp   bench reference source, receiver flip-flop and its pin loads
* ==============================================================================

* ---------------------------------------------------------------- reference
* The 100 nA is mirrored by kit PMOS on the bench supply, so the pin sees a
* real output impedance and stops at that rail when the IP opens its path.
* Each side is 16 x 16 um, drawn as two 8 um fingers of 8 um length in
* series so that it stays inside the model's range, and its own mismatch,
* about 0.3 % of the current each, does not stand in for a reference
* tolerance that nothing specifies.
.subckt ref_source out vsupply vss
iset    diode vss 100n
xdiode1 diode diode dmid    vsupply sg13_lv_pmos w=16u l=8u ng=2 m=1
xdiode2 dmid  diode vsupply vsupply sg13_lv_pmos w=16u l=8u ng=2 m=1
xout1   out   diode omid    vsupply sg13_lv_pmos w=16u l=8u ng=2 m=1
xout2   omid  diode vsupply vsupply sg13_lv_pmos w=16u l=8u ng=2 m=1
.ends ref_source

* ---------------------------------------------------------------- receiver
.subckt receiver clk data q vsupply vss
xflop q q_n clk data vsupply vsupply vss sg13g2_dfrbp_1
.ends receiver

* ---------------------------------------------------------------- receiver pins
* The receiver's pin loads alone, for the benches that read no q: CLK 2.80 fF
* and D 1.55 fF, the pin capacitances of sg13g2_dfrbp_1 in the kit's typical
* Liberty (1.20 V, 25 C). Its 34 transistors are a sixth of the devices of a
* whole-circuit run, and every time point evaluates them.
.subckt receiver_pins clk data vss
cclk  clk  vss 2.80f
cdata data vss 1.55f
.ends receiver_pins
