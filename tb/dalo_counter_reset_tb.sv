// Reset test of dalo_counter in Icarus, where every register powers up unknown

`timescale 1ps / 1fs

module dalo_counter_reset_case #(
    parameter real RESET_NS         = 23.7,  // rst_n falls, or 0 for low from power-up
    parameter real RELEASE_NS       = 71.3,
    parameter bit  CLOCKS_IN_RESET  = 1'b1,  // both clocks run while rst_n is low
    parameter bit  PRESCALER_RUNS   = 1'b1   // div_clk runs at all
) (
    output int unknown_bits,
    output bit unknown_before_reset,
    output bit finished
);

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic [3:0]  window_log2 = 4'd4;
    logic [12:0] count;
    logic        pass;
    logic        done;
    logic        error;

    bit ref_running;
    bit div_running;

    // 100 MHz reference and a 151.5 MHz prescaler output, unrelated in phase
    always begin
        #5000.0;
        if (ref_running) ref_clk = ~ref_clk;
    end

    always begin
        #3300.0;
        if (div_running) div_clk = ~div_clk;
    end

    dalo_counter dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (start),
        .div_clk     (div_clk),
        .window_log2 (window_log2),
        .band_lo     (13'd20),
        .band_hi     (13'd30),
        .count       (count),
        .pass        (pass),
        .done        (done),
        .error       (error)
    );

    // Unknown output bits
    // A bit that is ever unknown from 0.1 ns after rst_n falls counts once.
    wire [15:0] outputs = {count, pass, done, error};
    logic [15:0] seen_unknown = '0;
    bit watching;

    task automatic look();
        if (watching)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if ($isunknown(outputs[bit_index])) seen_unknown[bit_index] = 1'b1;
    endtask

    always @(outputs) look();

    always begin
        #1000.0;
        look();
    end

    assign unknown_bits = $countones(seen_unknown);

    task automatic run_start(input int k);
        @(negedge ref_clk);
        window_log2 = 4'(k);
        start       = 1'b1;
        repeat (3) @(negedge ref_clk);
        start = 1'b0;
        repeat (130) @(negedge ref_clk);
    endtask

    // rst_n is set without blocking at time 0, so that a reset from power-up is a falling
    // edge that every flip-flop's process is already waiting on.
    initial begin
        rst_n <= RESET_NS > 0.0;
        ref_running = CLOCKS_IN_RESET || RESET_NS == 0.0;
        div_running = PRESCALER_RUNS && CLOCKS_IN_RESET;

        if (RESET_NS > 0.0) begin
            #(RESET_NS * 1000.0 - 1000.0);
            unknown_before_reset = $isunknown(outputs);
            #1000.0;
            rst_n = 1'b0;
        end

        #100.0;
        watching = 1'b1;
        look();

        #((RELEASE_NS - RESET_NS) * 1000.0 - 100.0);
        rst_n = 1'b1;

        // Clocks that were stopped in reset start a little later, as after power-up.
        #20000.0;
        ref_running = 1'b1;
        div_running = PRESCALER_RUNS;

        repeat (20) @(negedge ref_clk);
        run_start(4);
        run_start(13);
        run_start(4);
        look();
        finished = 1'b1;
    end

endmodule


module dalo_counter_reset_tb;

    localparam int CASES = 4;

    int              unknown_bits [CASES];
    bit [CASES-1:0]  unknown_before_reset;
    bit [CASES-1:0]  finished;

    // Reset while both clocks run
    dalo_counter_reset_case #(.RESET_NS(23.7), .RELEASE_NS(71.3)) clocks_running (
        unknown_bits[0], unknown_before_reset[0], finished[0]);

    // Reset with both clocks stopped, which start after the release
    dalo_counter_reset_case #(.RESET_NS(40.0), .RELEASE_NS(90.0), .CLOCKS_IN_RESET(1'b0)) clocks_stopped (
        unknown_bits[1], unknown_before_reset[1], finished[1]);

    // A dead prescaler throughout
    dalo_counter_reset_case #(.RESET_NS(31.1), .RELEASE_NS(82.6), .PRESCALER_RUNS(1'b0)) prescaler_dead (
        unknown_bits[2], unknown_before_reset[2], finished[2]);

    // rst_n low from power-up
    dalo_counter_reset_case #(.RESET_NS(0.0), .RELEASE_NS(55.5)) reset_at_power_up (
        unknown_bits[3], unknown_before_reset[3], finished[3]);

    function automatic string case_name(input int index);
        case (index)
            0:       return "clocks running";
            1:       return "clocks stopped";
            2:       return "prescaler dead";
            default: return "reset from power-up";
        endcase
    endfunction

    initial begin
        int total;
        wait (&finished);

        // Registers that powered up known would hide every unknown, and the test would say nothing.
        for (int index = 0; index < 3; index++)
            if (!unknown_before_reset[index])
                $fatal(1, "reset test: %s had no unknown output before reset", case_name(index));

        total = 0;
        for (int index = 0; index < CASES; index++) begin
            $display("%s: %0d output bits unknown after reset", case_name(index), unknown_bits[index]);
            total += unknown_bits[index];
        end
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

    initial begin
        #(100.0e6);
        $fatal(1, "reset test: still running after 100 us of simulated time");
    end

endmodule
