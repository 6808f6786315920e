* ==============================================================================
* cal_logic.sp   calibration logic in d_cosim, kit buffers at analog nets
* ==============================================================================

* The deck must include sg13g2_stdcell.spice and define .param vdd.
.subckt cal_logic clk_ref osc_clk enable trim0 trim1 trim2 trim3 trim4 trim5
+ osc_en done vddd vss

* ---------------------------------------------------------------- inputs
xin_osc_clk  osc_clk_a  osc_clk  vddd vss sg13g2_buf_1
xin_enable   enable_a   enable   vddd vss sg13g2_buf_1

* d_cosim inputs carry no capacitance, so each net gets the pins that the
* logic hangs on it. enable resets the two flip-flops of the reset
* synchroniser (RESET_B of sg13g2_dfrbp_1, 5.1 fF in the kit's typical
* Liberty, with about 10 % added for the wire). osc_clk feeds one flip-flop,
* whose load is rounded up to 5 fF.
cload_enable  enable_a  vss 12f
cload_osc_clk osc_clk_a vss 5f

* clk_ref meets no analog block, so it enters the bridge straight from the
* port. A kit buffer here cost every transistor of the IP a time point at
* each of its inner edges, eight million a second. The routed cal_logic puts
* one pin on this net, A of the clock-tree root clkbuf_0_clk_ref
* (sg13g2_buf_4), 3.70 fF in the kit's typical Liberty (3.46 slow, 3.99
* fast). The 11 fF of wire in the flow's SPEF runs to a pin that the flow
* places on the edge of a die of its own, and is left out.
cload_clk_ref clk_ref   vss 3.7f

ain [%vd(clk_ref vss) %vd(osc_clk_a vss) %vd(enable_a vss)]
+   [clk_ref_d osc_clk_d enable_d] to_logic

* ---------------------------------------------------------------- logic
* Port lists start at the most significant bit of the cal_logic_cosim vectors.
* Keep one instance of this subcircuit in a deck. The vlnggen shim keeps its
* output history in one static array, and a second instance crashed ngspice
* or lost output changes.
* The outputs read zero, not the reset state, until the first clk_ref edge,
* because the two-state model sees no enable edge at time zero.
acore [clk_ref_d osc_clk_d enable_d]
+     [done_d osc_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] logic

* ---------------------------------------------------------------- outputs
aout [done_d osc_en_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+    [%vd(done_a vss) %vd(osc_en_a vss) %vd(trim5_a vss) %vd(trim4_a vss)
+     %vd(trim3_a vss) %vd(trim2_a vss) %vd(trim1_a vss) %vd(trim0_a vss)] to_analog

xout_done    done   done_a    vddd vss sg13g2_buf_1
xout_osc_en  osc_en osc_en_a  vddd vss sg13g2_buf_1
xout_trim5   trim5  trim5_a   vddd vss sg13g2_buf_1
xout_trim4   trim4  trim4_a   vddd vss sg13g2_buf_1
xout_trim3   trim3  trim3_a   vddd vss sg13g2_buf_1
xout_trim2   trim2  trim2_a   vddd vss sg13g2_buf_1
xout_trim1   trim1  trim1_a   vddd vss sg13g2_buf_1
xout_trim0   trim0  trim0_a   vddd vss sg13g2_buf_1

* ---------------------------------------------------------------- models
* Bridge and d_cosim delays stay at their 1 ns defaults, far below the
* 250 ns clk_ref period. A single input threshold at mid supply avoids the
* unknown band, which the two-state Verilator model would ignore anyway.
.model to_logic  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic     d_cosim    simulation="$ROOT/build/verilator/cal_logic_cosim.so"
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}

.ends cal_logic
