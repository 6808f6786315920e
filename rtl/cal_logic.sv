// =============================================================================
// cal_logic.sv   ring period calibration by successive approximation
// =============================================================================

module cal_logic #(
    parameter int START_CYCLES = 400,
    parameter int STEP_CYCLES  = 64,
    parameter int PERIODS      = 8,
    parameter int THRESHOLD    = 317,
    parameter int COUNT_WIDTH  = 10
) (
    input  logic       clk_ref,
    input  logic       osc_clk,
    input  logic       enable,
    output logic [5:0] trim,
    output logic       osc_en,
    output logic       done
);

    localparam int TIMER_WIDTH  = $clog2(START_CYCLES > STEP_CYCLES ? START_CYCLES : STEP_CYCLES);
    localparam int PERIOD_WIDTH = PERIODS > 1 ? $clog2(PERIODS) : 1;

    typedef enum logic [2:0] {
        START,
        SETTLE,
        FIRST_EDGE,
        MEASURE,
        FINISHED
    } state_t;

    state_t                  state;
    logic [1:0]              reset_sync;
    logic                    reset_n;
    logic [2:0]              osc_sync;
    logic                    osc_rise;
    logic [TIMER_WIDTH-1:0]  timer;
    logic [COUNT_WIDTH-1:0]  count;
    logic [PERIOD_WIDTH-1:0] periods;
    logic [2:0]              bit_index;
    logic                    saturated;
    logic                    last_edge;
    logic                    window_end;
    logic                    too_slow;

    // Reset synchroniser
    always_ff @(posedge clk_ref or negedge enable) begin
        if (!enable) reset_sync <= '0;
        else         reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Oscillator synchroniser and edge detect
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) osc_sync <= '0;
        else          osc_sync <= {osc_sync[1:0], osc_clk};
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // Window end and decision
    // The wait for the first edge ends once the count passes the threshold,
    // so a ring that never starts reads as too slow and done still comes
    // within 1 ms. A counting window ends only on a ring edge or at
    // saturation, because a trim change at any other time can land inside a
    // clk edge and slow it.
    assign saturated  = &count;
    assign last_edge  = osc_rise && periods == PERIOD_WIDTH'(PERIODS - 1);
    assign window_end = (state == FIRST_EDGE && too_slow) || (state == MEASURE && (saturated || last_edge));
    assign too_slow   = saturated || count > COUNT_WIDTH'(THRESHOLD);

    // Sequencer
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            state     <= START;
            trim      <= 6'd32;
            bit_index <= 3'd5;
            timer     <= '0;
            count     <= '0;
            periods   <= '0;
            osc_en    <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                START: begin
                    if (timer == TIMER_WIDTH'(START_CYCLES - 1)) begin
                        timer  <= '0;
                        osc_en <= 1'b1;
                        state  <= SETTLE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                SETTLE: begin
                    if (timer == TIMER_WIDTH'(STEP_CYCLES - 1)) begin
                        count <= '0;
                        state <= FIRST_EDGE;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // The count starts at one so that it equals the clk_ref cycles
                // between the first and the last counted edge.
                FIRST_EDGE: begin
                    if (!window_end && osc_rise) begin
                        count   <= COUNT_WIDTH'(1);
                        periods <= '0;
                        state   <= MEASURE;
                    end else if (!window_end) begin
                        count <= count + 1'b1;
                    end
                end

                MEASURE: begin
                    if (!window_end) begin
                        count <= count + 1'b1;
                        if (osc_rise) periods <= periods + 1'b1;
                    end
                end

                default: ;
            endcase

            if (window_end) begin
                trim[bit_index] <= too_slow;
                if (bit_index == 3'd0) begin
                    done  <= 1'b1;
                    state <= FINISHED;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                    timer                  <= '0;
                    state                  <= SETTLE;
                end
            end
        end
    end

endmodule
