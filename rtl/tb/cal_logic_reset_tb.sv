// =============================================================================
// cal_logic_reset_tb.sv   unknown outputs after enable resets, Icarus
// =============================================================================

`timescale 1ns / 1ps

module cal_logic_reset_tb;

    // -------------------------------------------------------------- constants
    localparam real REF_PERIOD  = 250.0;
    localparam real BASE        = 80.0;
    localparam real PERIOD_T32  = 10000.0;
    localparam int  RESETS      = 28;
    localparam int  WAIT_CYCLES = 8000;
    localparam int  CYCLE_LIMIT = 200000;

    // -------------------------------------------------------------- signals
    // enable starts low by its declaration, which gives no falling event, so
    // the start "held" relies on clk_ref edges seen with enable low.
    logic       clk_ref = 1'b0;
    logic       osc_clk = 1'b0;
    logic       enable  = 1'b0;
    logic [5:0] trim;
    logic       osc_en;
    logic       done;

    cal_logic dut (
        .clk_ref (clk_ref),
        .osc_clk (osc_clk),
        .enable  (enable),
        .trim    (trim),
        .osc_en  (osc_en),
        .done    (done)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // -------------------------------------------------------------- ring model
    real half_period;
    initial begin
        forever begin
            osc_clk = 1'b0;
            wait (osc_en === 1'b1);
            half_period = PERIOD_T32 * (BASE + 32.0) / (BASE + trim) / 2.0;
            #(half_period);
            while (osc_en === 1'b1) begin
                osc_clk     = 1'b1;
                half_period = PERIOD_T32 * (BASE + 32.0) / (BASE + trim) / 2.0;
                #(half_period);
                osc_clk = 1'b0;
                #(half_period);
            end
        end
    end

    // -------------------------------------------------------------- time-out
    int cycles_total = 0;
    always @(posedge clk_ref) begin
        cycles_total = cycles_total + 1;
        if (cycles_total > CYCLE_LIMIT) begin
            $display("error: reset test time-out after %0d clk_ref cycles", cycles_total);
            $fatal(1);
        end
    end

    task automatic wait_for(input string what);
        int cycles = 0;
        while ((what == "done" ? done : osc_en) !== 1'b1) begin
            @(posedge clk_ref);
            cycles++;
            if (cycles > WAIT_CYCLES) begin
                $display("error: %s not raised within %0d clk_ref cycles", what, WAIT_CYCLES);
                $fatal(1);
            end
        end
    endtask

    // -------------------------------------------------------------- output monitor
    // A window opens at the second clk_ref edge after enable falls: the first
    // rising edge clears the synchroniser even when enable was low from time
    // zero without a falling event, and the falling edge after it samples
    // away from any edge. It closes when enable falls again.
    int         window       = -1;
    bit         rise_seen    = 1'b0;
    bit         checking     = 1'b0;
    logic [7:0] unknown_mask = '0;
    int         samples      = 0;
    int         unknowns     = 0;
    string      window_phase = "held";
    real        window_fall  = 0.0;
    int         window_state = 0;

    always @(posedge clk_ref) if (window >= 0) rise_seen <= 1'b1;

    always @(negedge clk_ref) begin
        if (rise_seen) checking = 1'b1;
        if (checking) begin
            for (int position = 0; position < 6; position++)
                if ($isunknown(trim[position])) unknown_mask[position] = 1'b1;
            if ($isunknown(osc_en)) unknown_mask[6] = 1'b1;
            if ($isunknown(done))   unknown_mask[7] = 1'b1;
            samples++;
        end
    end

    function automatic int ones(input logic [7:0] mask);
        int total = 0;
        foreach (mask[position]) if (mask[position] === 1'b1) total++;
        return total;
    endfunction

    task automatic close_window();
        if (window < 0) return;
        if (samples == 0) begin
            $display("error: window %0d closed before any sample", window);
            $fatal(1);
        end
        $display("window %0d phase %s state %0d fall_ns %0.1f samples %0d unknown %0d mask %b",
                 window, window_phase, window_state, window_fall, samples, ones(unknown_mask),
                 unknown_mask);
        unknowns += ones(unknown_mask);
    endtask

    task automatic open_window(input string phase);
        window       = window + 1;
        window_phase = phase;
        window_fall  = $realtime;
        rise_seen    = 1'b0;
        checking     = 1'b0;
        unknown_mask = '0;
        samples      = 0;
    endtask

    // -------------------------------------------------------------- reset schedule
    int unsigned seed;

    function automatic int unsigned draw(input int unsigned span);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return (seed >> 8) % span;
    endfunction

    bit covered [5];

    task automatic fall_and_rise(input string phase);
        real low_time;

        // at least 1 ns away from every clk_ref edge, so no sample races the fall
        #(1.0 + real'(draw(1230)) / 10.0 + (draw(2) == 0 ? 0.0 : REF_PERIOD / 2));
        close_window();
        enable = 1'b0;
        open_window(phase);
        window_state = int'(dut.state);
        if (window_state < 5) covered[window_state] = 1'b1;
        low_time = draw(3) == 0 ? 30.0 : REF_PERIOD * real'(1 + draw(20)) + real'(draw(240));
        #(low_time);
        enable = 1'b1;
    endtask

    // -------------------------------------------------------------- main
    string start;
    initial begin
        if (!$value$plusargs("start=%s", start)) start = "edge";
        if (!$value$plusargs("seed=%d", seed)) seed = 32'd20261225;

        // before the first clk_ref edge at 125 ns
        if (start == "edge") begin
            enable = 1'bx;
            #40.0;
            enable = 1'b0;
            open_window("before_clock");
            #50.0;
            enable = 1'b1;
        end else begin
            window = 0;
            #(REF_PERIOD * 4.3);
            enable = 1'b1;
        end

        // Each fall comes at least two clk_ref edges after the last rise, so
        // every window holds a sample.
        for (int index = 0; index < RESETS; index++) begin
            case (index % 7)
                0: begin
                    repeat (2 + draw(397)) @(posedge clk_ref);
                    fall_and_rise("start");
                end
                1: begin
                    wait_for("osc_en");
                    repeat (draw(63)) @(posedge clk_ref);
                    fall_and_rise("settle");
                end
                2: begin
                    wait_for("osc_en");
                    repeat (65 + draw(8)) @(posedge clk_ref);
                    fall_and_rise("first_edge");
                end
                3: begin
                    wait_for("osc_en");
                    repeat (110 + draw(300)) @(posedge clk_ref);
                    fall_and_rise("measure");
                end
                4: begin
                    wait_for("osc_en");
                    repeat (66 + 430 * (1 + draw(4)) + draw(300)) @(posedge clk_ref);
                    fall_and_rise("measure_later");
                end
                5: begin
                    wait_for("done");
                    repeat (draw(200)) @(posedge clk_ref);
                    fall_and_rise("finished");
                end
                default: begin
                    repeat (2 + draw(3000)) @(posedge clk_ref);
                    fall_and_rise("anywhere");
                end
            endcase
        end

        // last calibration to its end
        wait_for("done");
        repeat (100) @(posedge clk_ref);
        close_window();

        for (int state = 0; state < 5; state++)
            if (!covered[state]) $display("coverage missing state %0d", state);
        $display("summary start %s windows %0d unknowns %0d", start, window + 1, unknowns);
        $finish;
    end

endmodule
