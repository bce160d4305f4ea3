// dalo_counter measures the prescaler frequency for the production tester.
// A start edge resets the div_clk domain and then opens a gate for exactly 2^k reference cycles.
// The div_clk domain counts prescaler edges while its synchronised gate is high and toggles an
// acknowledge when the gate falls. The reference domain latches the held count on that toggle,
// or flags an error if none arrives within 64 reference cycles.

module dalo_counter #(
    parameter int CLEAR_CYCLES   = 2,   // div_clk domain held in reset
    parameter int SETTLE_CYCLES  = 4,   // reset release to gate open, enough above 75 MHz div_clk
    parameter int TIMEOUT_CYCLES = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        div_clk,
    input  logic [3:0]  window_log2,
    input  logic [12:0] band_lo,
    input  logic [12:0] band_hi,
    output logic [12:0] count,
    output logic        pass,
    output logic        done,
    output logic        error
);

    localparam logic [12:0] COUNT_MAX = 13'h1fff;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        SETTLE,
        GATE,
        WAIT,
        REPORT,
        FAIL
    } state_t;

    // Reference domain reset synchroniser
    logic [1:0] ref_reset_sync;
    logic       ref_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};
    end

    assign ref_rst_n = ref_reset_sync[1];

    // Start synchroniser and edge detector
    logic [2:0] start_sync;
    logic       start_rise;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) start_sync <= '0;
        else            start_sync <= {start_sync[1:0], start};
    end

    assign start_rise = start_sync[1] & ~start_sync[2];

    // Cross-domain signals
    logic        gate;         // ref_clk flop, reaches div_clk through gate_sync
    logic        div_clear;    // ref_clk flop, asynchronous reset of the div_clk domain
    logic        ack;          // div_clk flop, reaches ref_clk through ack_sync
    logic [12:0] div_count;    // div_clk flops, read only after an ack toggle

    // Acknowledge synchroniser
    logic [1:0] ack_sync;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) ack_sync <= '0;
        else            ack_sync <= {ack_sync[0], ack};
    end

    // Measurement sequencer
    state_t      state;
    logic [12:0] timer;
    logic [3:0]  window;
    logic        ack_base;
    logic        window_legal;

    assign window_legal = window_log2 >= 4'd4 && window_log2 <= 4'd12;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            window    <= 4'd4;
            ack_base  <= 1'b0;
            gate      <= 1'b0;
            div_clear <= 1'b1;
            count     <= '0;
            pass      <= 1'b0;
            done      <= 1'b0;
            error     <= 1'b0;
        end else if (start_rise) begin
            // A new start aborts whatever runs and clears the result.
            window    <= window_log2;
            gate      <= 1'b0;
            count     <= '0;
            pass      <= 1'b0;
            done      <= 1'b0;
            error     <= 1'b0;
            div_clear <= window_legal;
            timer     <= 13'(CLEAR_CYCLES - 1);
            if (window_legal) state <= CLEAR;
            else              state <= FAIL;
        end else begin
            case (state)
                IDLE: begin
                    div_clear <= 1'b0;
                end

                CLEAR: begin
                    if (timer == '0) begin
                        div_clear <= 1'b0;
                        timer     <= 13'(SETTLE_CYCLES - 1);
                        state     <= SETTLE;
                    end else begin
                        timer <= timer - 13'd1;
                    end
                end

                SETTLE: begin
                    if (timer == '0) begin
                        ack_base <= ack_sync[1];
                        gate     <= 1'b1;
                        timer    <= (13'd1 << window) - 13'd1;
                        state    <= GATE;
                    end else begin
                        timer <= timer - 13'd1;
                    end
                end

                GATE: begin
                    if (timer == '0) begin
                        gate  <= 1'b0;
                        timer <= 13'(TIMEOUT_CYCLES - 1);
                        state <= WAIT;
                    end else begin
                        timer <= timer - 13'd1;
                    end
                end

                WAIT: begin
                    // div_count has been stable since the toggle left the div_clk domain.
                    if (ack_sync[1] != ack_base) begin
                        count <= div_count;
                        state <= REPORT;
                    end else if (timer == '0) begin
                        state <= FAIL;
                    end else begin
                        timer <= timer - 13'd1;
                    end
                end

                REPORT: begin
                    pass  <= count >= band_lo && count <= band_hi;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                FAIL: begin
                    error <= 1'b1;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

    // div_clk domain reset synchroniser
    // Asserted from div_clear without a div_clk edge, so a dead prescaler is still cleared.
    logic [1:0] div_reset_sync;
    logic       div_rst_n;

    always_ff @(posedge div_clk or posedge div_clear) begin
        if (div_clear) div_reset_sync <= '0;
        else           div_reset_sync <= {div_reset_sync[0], 1'b1};
    end

    assign div_rst_n = div_reset_sync[1];

    // Gated edge counter
    // The counter is never cleared on the gate's rising edge, which would swallow the first
    // gated edge. It starts from the reset at zero and counts every edge with gate_sync[1] high.
    logic [1:0] gate_sync;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gate_sync <= '0;
            div_count <= '0;
            ack       <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1] && div_count != COUNT_MAX)
                div_count <= div_count + 13'd1;
            if (gate_sync[1] && !gate_sync[0])
                ack <= ~ack;
        end
    end

endmodule
