// =============================================================================
// cal_logic_cosim.sv   cal_logic with packed ports for d_cosim
// =============================================================================
//
// vlnggen lists the ports of the top module in its own order, so the wrapper
// has exactly one input vector and one output vector. The d_cosim port lists
// start at the most significant bit:
//
//   Bit       Position in list   Signal
//   in[2]     d_in 1             clk_ref
//   in[1]     d_in 2             osc_clk
//   in[0]     d_in 3             enable
//   out[7]    d_out 1            done
//   out[6]    d_out 2            osc_en
//   out[5:0]  d_out 3 to 8       trim[5:0], trim[5] first

module cal_logic_cosim (
    input  logic [2:0] in,
    output logic [7:0] out
);

    cal_logic core (
        .clk_ref (in[2]),
        .osc_clk (in[1]),
        .enable  (in[0]),
        .trim    (out[5:0]),
        .osc_en  (out[6]),
        .done    (out[7])
    );

endmodule
