// =============================================================================
// cal_logic_tb.sv   self-checking calibration bench around the ring model
// =============================================================================

module cal_logic_tb;

    // -------------------------------------------------------------- constants
    localparam real REF_PERIOD   = 250.0;
    localparam real BIT_TIME     = 10000.0;
    localparam real BASE         = 50.0;
    localparam int  PERIODS      = 8;
    localparam int  THRESHOLD    = 317;
    localparam real COUNT_TIME   = REF_PERIOD / PERIODS;
    localparam real DONE_LIMIT   = 1.0e6;
    localparam int  CASE_CYCLES  = 8000;
    localparam int  HOLD_CYCLES  = 800;
    localparam int  GAP_CYCLES   = 40;
    localparam int  MAX_CASES    = 700;
    localparam real DEAD_PERIOD  = 1.0e12;
    localparam int  CYCLE_LIMIT  = MAX_CASES * (CASE_CYCLES + HOLD_CYCLES + GAP_CYCLES + 200);

    // -------------------------------------------------------------- case list
    real case_t32      [MAX_CASES];
    real case_exponent [MAX_CASES];
    bit  case_dead     [MAX_CASES];
    real case_phase    [MAX_CASES];
    int  case_total;

    // -------------------------------------------------------------- signals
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
    real period_t32  = 10000.0;
    real exponent    = 1.0;
    bit  ring_dead   = 1'b0;
    real start_phase = 0.0;
    bit  ring_idle   = 1'b1;

    function automatic real ring_period(input int code);
        if (ring_dead) return DEAD_PERIOD;
        return period_t32 * ((BASE + 32.0) / (BASE + real'(code))) ** exponent;
    endfunction

    // The ring starts half a period after osc_en, as a cleared ring does, plus
    // a seeded phase of up to one clk_ref period. It notices osc_en falling
    // only at the end of a period, so the case loop waits for ring_idle before
    // the next enable. Its delays are never below 1 ns, but Verilator cannot
    // prove that and would warn.
    real half_period;
    /* verilator lint_off ZERODLY */
    initial begin
        forever begin
            osc_clk   = 1'b0;
            ring_idle = 1'b1;
            wait (osc_en === 1'b1 && !ring_dead);
            ring_idle = 1'b0;
            #(start_phase);
            half_period = ring_period(int'(trim)) / 2.0;
            #(half_period);
            while (osc_en === 1'b1) begin
                osc_clk     = 1'b1;
                half_period = ring_period(int'(trim)) / 2.0;
                #(half_period);
                osc_clk = 1'b0;
                #(half_period);
            end
        end
    end
    /* verilator lint_on ZERODLY */

    // -------------------------------------------------------------- reference SAR
    // A count is the floor or the ceiling of 8 T / T_ref, depending on the
    // phase, so a decision may go either way only within one count of the
    // threshold. A code is allowed when every one of its six decisions is.
    function automatic bit rule_allows(input int code);
        int  trial;
        real counts;
        for (int position = 5; position >= 0; position--) begin
            trial  = (code & ~((2 << position) - 1)) | (1 << position);
            counts = real'(PERIODS) * ring_period(trial) / REF_PERIOD;
            if (code[position] && counts <= real'(THRESHOLD)) return 1'b0;
            if (!code[position] && counts >= real'(THRESHOLD + 1)) return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int ideal_code();
        int code = 0;
        int trial;
        for (int position = 5; position >= 0; position--) begin
            trial = code | (1 << position);
            if (real'(PERIODS) * ring_period(trial) / REF_PERIOD > real'(THRESHOLD) + 0.5)
                code = trial;
        end
        return code;
    endfunction

    // -------------------------------------------------------------- search monitor
    // Every decision of bits 5 to 1 moves trim by exactly half the previous
    // step, and bit 0 either stays or drops by one, so a wrap shows as a
    // step of the wrong size.
    bit         searching = 1'b0;
    int         step_count;
    bit         step_error;
    logic [5:0] last_trim;
    int         step;

    always @(negedge clk_ref) begin
        if (searching && trim !== last_trim) begin
            step = int'(trim) - int'(last_trim);
            if (step_count < 5) begin
                if (step != (16 >> step_count) && step != -(16 >> step_count)) step_error = 1'b1;
            end else if (step_count == 5) begin
                if (step != -1) step_error = 1'b1;
            end else begin
                step_error = 1'b1;
            end
            if ($isunknown(trim)) step_error = 1'b1;
            step_count = step_count + 1;
            last_trim  = trim;
        end
    end

    // -------------------------------------------------------------- period after done
    bit  holding    = 1'b0;
    int  hold_rises = 0;
    real hold_first = 0.0;
    real hold_last  = 0.0;

    always @(posedge osc_clk) begin
        if (holding) begin
            if (hold_rises == 0) hold_first = $realtime;
            hold_last  = $realtime;
            hold_rises = hold_rises + 1;
        end
    end

    // -------------------------------------------------------------- global time-out
    int cycles_total = 0;
    always @(posedge clk_ref) begin
        cycles_total <= cycles_total + 1;
        if (cycles_total > CYCLE_LIMIT) begin
            $display("error: bench time-out after %0d clk_ref cycles", cycles_total);
            $fatal(1, "bench time-out");
        end
    end

    // -------------------------------------------------------------- case generation
    int unsigned seed = 32'd20261224;

    function automatic real uniform();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return real'(seed >> 8) / 16777216.0;
    endfunction

    task automatic add_case(input real t32, input real k, input bit dead);
        if (case_total >= MAX_CASES) $fatal(1, "case list full");
        case_t32[case_total]      = t32;
        case_exponent[case_total] = k;
        case_dead[case_total]     = dead;
        case_phase[case_total]    = 1.0 + uniform() * REF_PERIOD;
        case_total                = case_total + 1;
    endtask

    // The code that gives Tb runs from 6 below the range to 8 above it, so
    // every exponent meets both ends of the trim range and the T32 spread of
    // the corners (7.2 to 12.5 us) with margin.
    real exponents [8] = '{0.80, 0.90, 0.95, 1.00, 1.03, 1.10, 1.20, 1.30};
    task automatic build_cases();
        real target;
        case_total = 0;
        foreach (exponents[index]) begin
            for (int code = -6; code <= 70; code++) begin
                target = real'(code) + uniform();
                add_case(BIT_TIME * ((BASE + target) / (BASE + 32.0)) ** exponents[index],
                         exponents[index], 1'b0);
            end
        end

        // first trial on the threshold, over many phases
        for (int repeat_index = 0; repeat_index < 8; repeat_index++) begin
            add_case((real'(THRESHOLD) + 0.5) * COUNT_TIME, 1.00, 1'b0);
            add_case((real'(THRESHOLD) + 0.5) * COUNT_TIME, 1.30, 1'b0);
        end

        // far outside the range, and a ring that never starts
        add_case(4000.0, 1.00, 1'b0);
        add_case(15000.0, 1.00, 1'b0);
        add_case(15000.0, 1.30, 1'b0);
        add_case(10000.0, 1.00, 1'b1);
    endtask

    // -------------------------------------------------------------- case run
    int  failures_total = 0;
    int  half_lsb_misses = 0;
    real dead_done_time = -1.0;

    task automatic run_case(input int index);
        int         failures = 0;
        int         cycles;
        int         code;
        int         low_code;
        int         high_code;
        int         allowed;
        int         rises;
        bit         held;
        bit         in_range;
        real        enable_time;
        real        done_time;
        real        first_rise;
        real        last_rise;
        real        period;
        real        error;
        real        step_up;
        real        step_down;
        real        lsb;
        logic [5:0] final_trim;

        period_t32  = case_t32[index];
        exponent    = case_exponent[index];
        ring_dead   = case_dead[index];
        start_phase = case_phase[index];

        // start
        @(posedge clk_ref);
        #(REF_PERIOD * 0.3);
        if (trim !== 6'd32 || osc_en !== 1'b0 || done !== 1'b0) begin
            $display("fail case %0d reset state trim %b osc_en %b done %b", index, trim, osc_en, done);
            failures++;
        end
        step_count  = 0;
        step_error  = 1'b0;
        last_trim   = 6'd32;
        searching   = 1'b1;
        enable      = 1'b1;
        enable_time = $realtime;

        // search
        cycles = 0;
        while (done !== 1'b1 && cycles < CASE_CYCLES) begin
            @(negedge clk_ref);
            cycles++;
        end
        searching = 1'b0;
        done_time = $realtime - enable_time;

        if (done !== 1'b1) begin
            $display("fail case %0d done not raised within %0d clk_ref cycles", index, CASE_CYCLES);
            failures++;
            code = int'(trim);
        end else begin
            final_trim = trim;
            code       = int'(trim);

            // hold after done
            held       = 1'b1;
            hold_rises = 0;
            holding    = 1'b1;
            repeat (HOLD_CYCLES) begin
                @(negedge clk_ref);
                if (trim !== final_trim || done !== 1'b1 || osc_en !== 1'b1) held = 1'b0;
            end
            rises      = hold_rises;
            first_rise = hold_first;
            last_rise  = hold_last;
            holding    = 1'b0;
            if (!held) begin
                $display("fail case %0d code not held after done", index);
                failures++;
            end

            // done time
            if (ring_dead) dead_done_time = done_time;
            if (done_time > DONE_LIMIT) begin
                $display("fail case %0d done after %0.1f us", index, done_time / 1000.0);
                failures++;
            end

            // search steps
            if (step_error || step_count < 5) begin
                $display("fail case %0d search step %0d of wrong size", index, step_count);
                failures++;
            end
        end

        // code against the reference SAR
        low_code  = 64;
        high_code = -1;
        allowed   = 0;
        for (int candidate = 0; candidate < 64; candidate++) begin
            if (rule_allows(candidate)) begin
                allowed++;
                if (candidate < low_code)  low_code  = candidate;
                if (candidate > high_code) high_code = candidate;
            end
        end
        if (!rule_allows(code)) begin
            $display("fail case %0d code %0d outside %0d-%0d", index, code, low_code, high_code);
            failures++;
        end

        // final period
        period = 0.0;
        error  = 0.0;
        if (rises >= 3) begin
            period = (last_rise - first_rise) / real'(rises - 1);
            error  = period - BIT_TIME;
        end
        in_range = !ring_dead && ring_period(0) > real'(THRESHOLD) * COUNT_TIME
                   && ring_period(63) < real'(THRESHOLD + 1) * COUNT_TIME;
        if (in_range && done === 1'b1) begin
            step_down = code < 63 ? ring_period(code) - ring_period(code + 1) : 0.0;
            step_up   = code > 0  ? ring_period(code - 1) - ring_period(code) : 0.0;

            // The count rule puts the final period above the threshold and
            // the next code below it, within one count either way.
            if (rises < 3 || period <= real'(THRESHOLD) * COUNT_TIME
                || period >= real'(THRESHOLD + 1) * COUNT_TIME + step_down) begin
                $display("fail case %0d period %0.4f us outside the count rule", index, period / 1000.0);
                failures++;
            end

            lsb = error > 0.0 ? step_down : step_up;
            if ((error > 0.0 ? error : -error) > lsb / 2.0 + COUNT_TIME) begin
                $display("miss case %0d error %0.1f ns above half an LSB (%0.1f ns) and one count",
                         index, error, lsb);
                half_lsb_misses++;
            end
        end

        $display("case %0d k %0.3f t32_us %0.4f dead %0d code %0d rule %0d-%0d ideal %0d period_us %0.4f error_ns %0.1f done_us %0.2f failures %0d",
                 index, exponent, period_t32 / 1000.0, ring_dead, code, low_code, high_code,
                 ideal_code(), period / 1000.0, error, done_time / 1000.0, failures);
        failures_total += failures;

        // power-down between cases
        enable = 1'b0;
        wait (ring_idle === 1'b1);
        repeat (GAP_CYCLES) @(posedge clk_ref);
    endtask

    // -------------------------------------------------------------- main
    initial begin
        build_cases();
        $display("plan cases %0d", case_total);
        repeat (GAP_CYCLES) @(posedge clk_ref);
        for (int index = 0; index < case_total; index++) run_case(index);
        $display("summary cases %0d failures %0d half_lsb_misses %0d dead_ring_done_us %0.2f",
                 case_total, failures_total, half_lsb_misses, dead_done_time / 1000.0);
        $finish;
    end

endmodule
