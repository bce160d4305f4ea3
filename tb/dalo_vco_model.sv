// Behavioural VCO and divide-by-16 prescaler, the div_clk source of the counter's testbenches

`timescale 1ps / 1fs

module dalo_vco_model #(
    parameter real FREQUENCY_HZ = 2.425e9,  // tank
    parameter real PHASE_NS     = 0.0,      // first div_clk rising edge
    parameter real JITTER_PS    = 0.0,      // rms, each tank period on its own
    parameter real DROPOUT_NS   = -1.0,     // tank stops here, never when negative
    parameter real RECOVER_NS   = -1.0,     // and starts again here
    parameter int  SEED         = 1
) (
    output logic div_clk
);

    real     frequency_hz;
    real     jitter_ps;
    bit      running;
    realtime next_edge;
    integer  seed;

    // Half a div_clk period is eight tank periods, each with its own jitter draw.
    function automatic realtime half_period();
        realtime span;
        span = 8.0e12 / frequency_hz;
        if (jitter_ps > 0.0)
            repeat (8) span += $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
        return span;
    endfunction

    always begin : oscillator
        wait (running);
        #(next_edge - $realtime);
        div_clk = ~div_clk;
        next_edge += half_period();
    end

    // Run control
    // Every change restarts the oscillator process so that its pending edge is dropped.

    task automatic retune(input real new_frequency_hz, input real first_rise_ns);
        frequency_hz = new_frequency_hz;
        div_clk      = 1'b0;
        next_edge    = $realtime + first_rise_ns * 1000.0;
        running      = 1'b1;
        disable oscillator;
    endtask

    task automatic set_jitter(input real rms_ps);
        jitter_ps = rms_ps;
    endtask

    // A dead tank leaves the prescaler's output where it was.
    task automatic stop();
        running = 1'b0;
        disable oscillator;
    endtask

    // The tank restarts from zero amplitude, so the next prescaler edge comes a whole
    // half period later.
    task automatic resume();
        next_edge = $realtime + half_period();
        running   = 1'b1;
        disable oscillator;
    endtask

    initial begin
        seed    = SEED;
        div_clk = 1'b0;
        jitter_ps = JITTER_PS;
        retune(FREQUENCY_HZ, PHASE_NS);
        if (DROPOUT_NS >= 0.0) begin
            #(DROPOUT_NS * 1000.0) stop();
            if (RECOVER_NS > DROPOUT_NS)
                #((RECOVER_NS - DROPOUT_NS) * 1000.0) resume();
        end
    end

endmodule
