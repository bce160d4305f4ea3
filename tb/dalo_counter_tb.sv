// Self-checking testbench of dalo_counter around the behavioural VCO and prescaler

`timescale 1ps / 1fs

module dalo_counter_tb;

    localparam realtime REF_PERIOD = 10000.0;
    localparam int      COUNT_MAX  = 8191;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [3:0]  window_log2 = 4'd4;
    logic [12:0] band_lo = '0;
    logic [12:0] band_hi = 13'(COUNT_MAX);
    logic        div_clk;
    logic [12:0] count;
    logic        pass;
    logic        done;
    logic        error;

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    dalo_vco_model #(.SEED(7)) vco (.div_clk(div_clk));

    dalo_counter dut (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .start       (start),
        .div_clk     (div_clk),
        .window_log2 (window_log2),
        .band_lo     (band_lo),
        .band_hi     (band_hi),
        .count       (count),
        .pass        (pass),
        .done        (done),
        .error       (error)
    );

    // Window monitor
    // Prescaler edges while the reference-domain gate is open, the true count of a jittered clock
    int window_edges;
    bit gate_opened;

    always @(posedge dut.gate) begin
        window_edges = 0;
        gate_opened  = 1'b1;
    end

    always @(posedge div_clk)
        if (dut.gate) window_edges++;

    // Check log
    // Every check is written to logic_checks.log, and a miss is printed as well.
    int     checks;
    int     failures;
    int     group_checks;
    int     group_failures;
    integer log_file;

    task automatic check(input bit ok, input string what);
        checks++;
        group_checks++;
        if (!ok) begin
            failures++;
            group_failures++;
            $display("MISS %s", what);
        end
        $fdisplay(log_file, "%s %s", ok ? "ok  " : "MISS", what);
    endtask

    task automatic begin_group(input string name);
        group_checks   = 0;
        group_failures = 0;
        $fdisplay(log_file, "# %s", name);
    endtask

    task automatic end_group(input string name);
        $display("%s: %0d checks, %0d missed", name, group_checks, group_failures);
    endtask

    function automatic real expected_count(input real tank_hz, input int k);
        return tank_hz / 16.0 * (2.0 ** k) * REF_PERIOD * 1.0e-12;
    endfunction

    // Band ends of the tank from the coverage bench on the extracted core, transistors
    // (signoff run signoff/dalo.toml), at tt, ss_cold and ff_hot
    function automatic real band_end_hz(input int index);
        case (index)
            0:       return 2.105e9;
            1:       return 2.643e9;
            2:       return 2.080e9;
            3:       return 2.591e9;
            4:       return 2.158e9;
            default: return 2.675e9;
        endcase
    endfunction

    function automatic string band_end_name(input int index);
        case (index)
            0:       return "tt f_min";
            1:       return "tt f_max";
            2:       return "ss_cold f_min";
            3:       return "ss_cold f_max";
            4:       return "ff_hot f_min";
            default: return "ff_hot f_max";
        endcase
    endfunction

    function automatic bit in_band(input int value, input int lo, input int hi);
        return value >= lo && value <= hi;
    endfunction

    // One measurement
    // Start rises on a falling reference edge and stays high for three cycles, by which time
    // done must have fallen. We then wait for done, at most the window and 120 cycles more.
    bit start_cleared;
    bit finished;

    task automatic measure(input int k, input int lo, input int hi);
        int limit;
        @(negedge ref_clk);
        window_log2 = 4'(k);
        band_lo     = 13'(lo);
        band_hi     = 13'(hi);
        gate_opened = 1'b0;
        start       = 1'b1;
        repeat (3) @(negedge ref_clk);
        start         = 1'b0;
        start_cleared = !done && !pass && !error;
        limit = (k >= 4 && k <= 12) ? (1 << k) + 120 : 120;
        for (int cycle = 0; cycle < limit && !done; cycle++)
            @(negedge ref_clk);
        finished = done;
    endtask

    // A measurement that must read the expected count within one
    task automatic good_measurement(input string label, input int k, input real expected,
                                    input int lo, input int hi);
        measure(k, lo, hi);
        check(start_cleared, {label, ": start clears done, pass and error"});
        check(finished, {label, ": done within the window and 120 cycles"});
        check(!error, $sformatf("%s: error %0b, expected 0", label, error));
        check(count >= expected - 1.0 && count <= expected + 1.0,
              $sformatf("%s: count %0d, expected %.2f", label, count, expected));
        check(pass == in_band(count, lo, hi),
              $sformatf("%s: pass %0b with count %0d in %0d to %0d", label, pass, count, lo, hi));
    endtask

    // A measurement that must end in count 0, pass 0 and error 1
    task automatic failed_measurement(input string label, input int k);
        measure(k, 0, COUNT_MAX);
        check(start_cleared, {label, ": start clears done, pass and error"});
        check(finished, {label, ": done within the time-out"});
        check(error, $sformatf("%s: error %0b, expected 1", label, error));
        check(count == 0, $sformatf("%s: count %0d, expected 0", label, count));
        check(!pass, $sformatf("%s: pass %0b, expected 0", label, pass));
    endtask

    // The prescaler restarts on the reference edge before the start, so its first rise sets
    // the phase of the gate against div_clk.
    task automatic set_phase(input real tank_hz, input int step, input int steps);
        @(posedge ref_clk);
        vco.retune(tank_hz, 16.0e9 / tank_hz * step / steps);
    endtask

    // Tank frequency that gives a count with a wanted fraction at window k
    function automatic real tank_for(input real counts, input int k);
        return counts * 16.0 / ((2.0 ** k) * REF_PERIOD * 1.0e-12);
    endfunction

    real          tank_hz;
    real          expected;
    int           first_count;
    int           band_lo_tight;
    int           band_hi_tight;
    int           done_rises;
    logic [15:0]  held_outputs;
    string        label;

    always @(posedge done) done_rises++;

    initial begin
        log_file = $fopen("logic_checks.log", "w");
        vco.retune(2.425e9, 1.3);

        #(3.3 * REF_PERIOD) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // R4: fractional counts with the reference phase swept
        begin_group("R4, counts of 24.1 and 24.9 with the reference phase swept");
        // The two frequencies of 24.1 and 24.9 counts at k 4 run at k 12 as well, and two more
        // give fractions of 0.1 and 0.9 at k 12.
        for (int pick = 0; pick < 6; pick++) begin
            int k;
            case (pick)
                0: begin k = 4;  tank_hz = tank_for(24.1, 4);     end
                1: begin k = 4;  tank_hz = tank_for(24.9, 4);     end
                2: begin k = 12; tank_hz = tank_for(24.1, 4);     end
                3: begin k = 12; tank_hz = tank_for(24.9, 4);     end
                4: begin k = 12; tank_hz = tank_for(6169.1, 12);  end
                default: begin k = 12; tank_hz = tank_for(6374.9, 12); end
            endcase
            expected = expected_count(tank_hz, k);
            for (int step = 0; step < 32; step++) begin
                set_phase(tank_hz, step, 32);
                label = $sformatf("R4, k %0d, %.6f GHz, phase %0d of 32", k, tank_hz / 1.0e9, step);
                good_measurement(label, k, expected, $floor(expected) - 1, $ceil(expected) + 1);
            end
        end
        end_group("R4 phase sweep");

        // Band ends at each corner
        begin_group("band ends at tt, ss_cold and ff_hot");
        for (int corner = 0; corner < 6; corner++) begin
            tank_hz = band_end_hz(corner);
            for (int k = 4; k <= 12; k += 8) begin
                expected = expected_count(tank_hz, k);
                for (int step = 0; step < 8; step++) begin
                    set_phase(tank_hz, step, 8);
                    label = $sformatf("band end %s, %.3f GHz, k %0d, phase %0d of 8",
                                      band_end_name(corner), tank_hz / 1.0e9, k, step);
                    good_measurement(label, k, expected, $floor(expected) - 1, $ceil(expected) + 1);
                end
            end
        end
        end_group("band ends");

        // Jitter far above the tank's own, against the edges that fell inside the gate
        begin_group("jittered prescaler, 1 ps rms a tank period");
        vco.set_jitter(1.0);
        for (int step = 0; step < 4; step++) begin
            set_phase(2.425e9, step, 4);
            measure(12, 0, COUNT_MAX);
            label = $sformatf("jitter, k 12, phase %0d of 4", step);
            check(finished && !error, {label, ": done without error"});
            check(count >= window_edges - 1 && count <= window_edges + 1,
                  $sformatf("%s: count %0d, %0d edges in the gate", label, count, window_edges));
        end
        vco.set_jitter(0.0);
        end_group("jitter");

        // Pass limits are inclusive
        begin_group("band limits");
        set_phase(2.425e9, 3, 8);
        expected = expected_count(2.425e9, 4);
        good_measurement("band limits, first run", 4, expected, 0, COUNT_MAX);
        first_count = count;
        set_phase(2.425e9, 3, 8);
        measure(4, first_count, first_count);
        check(count == first_count && pass,
              $sformatf("band limits both at count %0d: count %0d, pass %0b", first_count, count, pass));
        set_phase(2.425e9, 3, 8);
        measure(4, first_count + 1, COUNT_MAX);
        check(!pass, $sformatf("band from count + 1: pass %0b, expected 0", pass));
        set_phase(2.425e9, 3, 8);
        measure(4, 0, first_count - 1);
        check(!pass, $sformatf("band up to count - 1: pass %0b, expected 0", pass));
        end_group("band limits");

        // Saturation
        begin_group("saturation");
        tank_hz = tank_for(9000.0, 12);
        set_phase(tank_hz, 0, 1);
        measure(12, 0, COUNT_MAX);
        check(finished && !error && count == COUNT_MAX,
              $sformatf("9000 counts at k 12: count %0d, error %0b, expected 8191", count, error));
        end_group("saturation");

        // R5: a dead prescaler after a good measurement
        begin_group("R5, div_clk stopped before and inside the window");
        tank_hz  = 2.425e9;
        expected = expected_count(tank_hz, 4);
        band_lo_tight = $floor(expected) - 1;
        band_hi_tight = $ceil(expected) + 1;

        set_phase(tank_hz, 0, 1);
        good_measurement("R5, good run before a stop", 4, expected, band_lo_tight, band_hi_tight);
        check(pass, "R5, good run before a stop: pass");
        vco.stop();
        failed_measurement("R5, div_clk stopped before the start", 4);

        set_phase(tank_hz, 0, 1);
        good_measurement("R5, good run before a stop", 4, expected, band_lo_tight, band_hi_tight);
        fork : stop_after_start
            begin
                @(posedge start);
                repeat (6) @(posedge ref_clk);
                vco.stop();
            end
        join_none
        failed_measurement("R5, div_clk stopped between start and gate", 4);
        disable stop_after_start;

        for (int k = 4; k <= 12; k += 8) begin
            expected = expected_count(tank_hz, k);
            set_phase(tank_hz, 0, 1);
            good_measurement($sformatf("R5, k %0d, good run before a stop", k), k, expected,
                             $floor(expected) - 1, $ceil(expected) + 1);
            fork : stop_in_window
                begin
                    @(posedge dut.gate);
                    #((2.0 ** (k - 1)) * REF_PERIOD + 1234.5);
                    vco.stop();
                end
            join_none
            failed_measurement($sformatf("R5, k %0d, div_clk stopped inside the window", k), k);
            disable stop_in_window;
        end
        end_group("R5 dead prescaler");

        // B2: after a dropout inside a window, the next window recovers halfway and must not pass
        begin_group("B2, dropout and a window that recovers halfway");
        for (int k = 4; k <= 12; k += 8) begin
            expected      = expected_count(tank_hz, k);
            band_lo_tight = $floor(expected) - 1;
            band_hi_tight = $ceil(expected) + 1;
            set_phase(tank_hz, 0, 1);
            good_measurement($sformatf("B2, k %0d, good run", k), k, expected,
                             band_lo_tight, band_hi_tight);
            check(pass, $sformatf("B2, k %0d, good run: pass", k));

            fork : dropout
                begin
                    @(posedge dut.gate);
                    #((2.0 ** (k - 1)) * REF_PERIOD + 2345.6);
                    vco.stop();
                end
            join_none
            failed_measurement($sformatf("B2, k %0d, dropout inside the window", k), k);
            disable dropout;

            fork : recovery
                begin
                    @(posedge dut.gate);
                    #((2.0 ** (k - 1)) * REF_PERIOD + 3456.7);
                    vco.resume();
                end
            join_none
            label = $sformatf("B2, k %0d, window that recovers halfway", k);
            measure(k, band_lo_tight, band_hi_tight);
            disable recovery;
            check(finished, {label, ": done"});
            check(!pass, $sformatf("%s: pass %0b, expected 0", label, pass));
            check(count <= expected / 2.0 + 1.0,
                  $sformatf("%s: count %0d, at most %.2f", label, count, expected / 2.0 + 1.0));

            set_phase(tank_hz, 0, 1);
            good_measurement($sformatf("B2, k %0d, good run after the recovery", k), k, expected,
                             band_lo_tight, band_hi_tight);
        end
        end_group("B2 recovering window");

        // Illegal windows
        begin_group("illegal windows");
        for (int k = 3; k <= 13; k += 10) begin
            set_phase(tank_hz, 0, 1);
            label = $sformatf("illegal k %0d", k);
            failed_measurement(label, k);
            check(!gate_opened, {label, ": the gate stays shut"});
        end
        set_phase(tank_hz, 0, 1);
        good_measurement("good run after an illegal k", 4, expected_count(tank_hz, 4), 0, COUNT_MAX);
        end_group("illegal windows");

        // A start held high starts one measurement
        begin_group("start held high");
        expected = expected_count(tank_hz, 4);
        set_phase(tank_hz, 0, 1);
        @(negedge ref_clk);
        window_log2 = 4'd4;
        band_lo     = '0;
        band_hi     = 13'(COUNT_MAX);
        start       = 1'b1;
        done_rises  = 0;
        repeat (200) @(negedge ref_clk);
        check(done && !error && count >= expected - 1.0 && count <= expected + 1.0,
              $sformatf("start held: done %0b, error %0b, count %0d, expected %.2f",
                        done, error, count, expected));
        held_outputs = {count, pass, done, error};
        repeat (600) @(negedge ref_clk);
        check(done_rises == 1, $sformatf("start held: done rose %0d times, expected once", done_rises));
        check({count, pass, done, error} == held_outputs, "start held: outputs unchanged");
        start = 1'b0;
        repeat (4) @(negedge ref_clk);
        set_phase(tank_hz, 1, 3);
        good_measurement("good run after start was held", 4, expected, 0, COUNT_MAX);
        end_group("start held");

        // A new start inside a window aborts it
        begin_group("start inside a window");
        expected = expected_count(tank_hz, 4);
        fork : second_start
            begin
                @(posedge dut.gate);
                repeat (100) @(negedge ref_clk);
                #(1000.0);
                window_log2 = 4'd4;
                start       = 1'b1;
                repeat (3) @(negedge ref_clk);
                start = 1'b0;
            end
        join_none
        measure(12, 0, COUNT_MAX);
        disable second_start;
        label = "k 4 started inside a k 12 window";
        check(finished && !error && count >= expected - 1.0 && count <= expected + 1.0,
              $sformatf("%s: count %0d, error %0b, expected %.2f", label, count, error, expected));
        end_group("start inside a window");

        // Reset in the middle of a window
        begin_group("reset inside a window");
        for (int k = 4; k <= 12; k += 8) begin
            fork : reset_in_window
                begin
                    @(posedge dut.gate);
                    #((2.0 ** (k - 1)) * REF_PERIOD + 4321.0);
                    rst_n = 1'b0;
                    #(1000.0);
                    check({count, pass, done, error} == '0 && !dut.gate,
                          $sformatf("k %0d, reset in the window: outputs and gate cleared", k));
                    #(3.0 * REF_PERIOD);
                    rst_n = 1'b1;
                end
            join_none
            measure(k, 0, COUNT_MAX);
            disable reset_in_window;
            check(!done && rst_n, $sformatf("k %0d, reset in the window: no result", k));
            repeat (4) @(negedge ref_clk);
            for (int again = 4; again <= 12; again += 8) begin
                expected = expected_count(tank_hz, again);
                set_phase(tank_hz, 2, 5);
                good_measurement($sformatf("k %0d after a reset in a k %0d window", again, k), again,
                                 expected, 0, COUNT_MAX);
            end
        end
        end_group("reset inside a window");

        $fclose(log_file);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // Every measurement ends by its own wait, so a run this long has hung.
    initial begin
        #(100.0e9);
        $fatal(1, "logic bench: still running after 100 ms of simulated time");
    end

endmodule
