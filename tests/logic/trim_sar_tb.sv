// Trim search testbench

`timescale 1ns / 1ns

module trim_sar_tb;

    localparam int  TRIAL_CYCLES  = 288;
    localparam int  WINDOW_CYCLES = 224;
    localparam int  SEARCH_CYCLES = 6 * TRIAL_CYCLES;
    localparam time CLOCK_PERIOD  = 10_000;
    localparam time FLAG_DELAY    = 3_217;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       trim_en = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic       flag    = 1'b0;
    logic [4:0] code;
    logic [4:0] code_n;
    logic       trial_rst;
    logic [4:0] code_out;
    logic       done;

    // Behavioural die, with die_code the largest code that does not trip
    int  die_code  = 31;
    bit  all_trip  = 1'b0;
    logic trips;

    bit  clock_run    = 1'b0;
    int  failures     = 0;
    int  edges        = 0;
    bit  watch_done   = 1'b0;
    bit  watch_x      = 1'b0;
    int  done_errors  = 0;
    int  x_errors     = 0;

    trim_sar #(
        .TRIAL_CYCLES (TRIAL_CYCLES),
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .trim_en  (trim_en),
        .code_in  (code_in),
        .flag     (flag),
        .code     (code),
        .code_n   (code_n),
        .trial_rst(trial_rst),
        .code_out (code_out),
        .done     (done)
    );

    // Run the clock on request
    always begin
        wait (clock_run);
        #(CLOCK_PERIOD / 2) clk = 1'b1;
        #(CLOCK_PERIOD / 2) clk = 1'b0;
    end

    always @(posedge clk)
        edges++;

    // Stop the clock at a rising edge, half a period before the clock loop looks again
    task automatic stop_clock;
        @(posedge clk) clock_run = 1'b0;
        @(negedge clk);
    endtask

    // Trip above die_code, held low by the reset switch.
    // The delay keeps the flag off the clock grid.
    assign trips = all_trip || (int'(code) > die_code);
    always @(code, trial_rst, trips)
        flag <= #(FLAG_DELAY) (!trial_rst && trips);

    // Stop a run that hangs
    initial begin
        #(200 * SEARCH_CYCLES * CLOCK_PERIOD);
        $display("FAIL watchdog expired");
        $fatal(1, "trim_sar testbench hung");
    end

    // Check done while a restart is in progress
    always @(done, watch_done)
        if (watch_done && done !== 1'b0) begin
            $display("  done is %b during restart at %0t ns", done, $time);
            done_errors++;
        end

    // Check outputs for X and Z
    always @(negedge clk)
        if (watch_x && outputs_unknown({code, code_n, trial_rst, code_out, done})) begin
            if (x_errors < 5)
                $display("  unknown output at %0t ns", $time);
            x_errors++;
        end

    // Pack the outputs first, because Icarus misreads $isunknown on a concatenation
    function automatic bit outputs_unknown(input logic [16:0] outputs);
        return $isunknown(outputs);
    endfunction

    // Count the unknown output bits
    function automatic int unknown_bits(input logic [16:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 17; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        return count;
    endfunction

    task automatic report(input string name, input bit pass);
        if (pass) begin
            $display("PASS %s", name);
        end else begin
            $display("FAIL %s", name);
            failures++;
        end
    endtask

    // Start a search and wait for done, checking the window and the timing
    task automatic run_search(output int done_edge, output bit window_ok);
        int start;
        int phase_cycle;
        window_ok = 1'b1;
        trim_en   = 1'b1;
        #(CLOCK_PERIOD / 4);
        if (trial_rst !== 1'b1 || done !== 1'b0)
            window_ok = 1'b0;
        start     = edges;
        clock_run = 1'b1;
        while (done !== 1'b1 && edges - start < SEARCH_CYCLES + 8) begin
            @(negedge clk);
            if (done !== 1'b1) begin
                phase_cycle = (edges - start) % TRIAL_CYCLES;
                if (trial_rst !== (phase_cycle < WINDOW_CYCLES))
                    window_ok = 1'b0;
            end
        end
        done_edge = edges - start;
        stop_clock();
        if (trial_rst !== 1'b0)
            window_ok = 1'b0;
    endtask

    initial begin : main
        int done_edge;
        bit window_ok;
        bit pass;
        int codes[7];

        codes = '{0, 31, 9, 16, 15, 21, 1};

        // Case b: no reset, trim_en low
        $display("case b: combinational path before any reset");
        pass = 1'b1;
        for (int value = 0; value < 32; value++) begin
            code_in = 5'(value);
            #100;
            if (trial_rst !== 1'b0 || code !== code_in || code_n !== ~code_in || $isunknown(code))
                pass = 1'b0;
        end
        clock_run = 1'b1;
        repeat (4) @(negedge clk);
        stop_clock();
        if (trial_rst !== 1'b0 || code !== code_in)
            pass = 1'b0;
        report("b: trial_rst is 0 and code follows code_in without reset", pass);

        // Case d: outputs defined after reset
        $display("case d: outputs after reset");
        code_in = 5'd0;
        #1000 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #1000;
        $display("unknown_outputs = %0d", unknown_bits({code, code_n, trial_rst, code_out, done}));
        pass = !outputs_unknown({code, code_n, trial_rst, code_out, done}) &&
               code_out === 5'd0 && done === 1'b0;
        watch_x = 1'b1;
        report("d: no unknown output after reset", pass);

        // Case a: searches over several thresholds
        foreach (codes[index]) begin
            die_code = codes[index];
            all_trip = 1'b0;
            $display("case a: die code %0d", die_code);
            trim_en = 1'b0;
            #1000;
            run_search(done_edge, window_ok);
            pass = done === 1'b1 && done_edge == SEARCH_CYCLES && window_ok &&
                   int'(code_out) == die_code &&
                   code === code_out;
            if (!pass)
                $display("  code_out %0d, done %b after %0d edges, window %0s",
                         code_out, done, done_edge, window_ok ? "ok" : "wrong");
            report($sformatf("a: die code %0d found", die_code), pass);
        end

        $display("case a: every trial trips");
        all_trip = 1'b1;
        trim_en  = 1'b0;
        #1000;
        run_search(done_edge, window_ok);
        pass = done === 1'b1 && done_edge == SEARCH_CYCLES && window_ok &&
               code_out === 5'd0 && code === 5'd0;
        report("a: all-trip die gives code 0", pass);
        all_trip = 1'b0;

        // Case c: restart with the clock stopped and no reset
        $display("case c: restart without reset");
        die_code = 9;
        trim_en  = 1'b0;
        #1000;
        run_search(done_edge, window_ok);
        pass = done === 1'b1 && code_out === 5'd9;
        report("c: first search gives code 9", pass);

        // Start watching 1 ns after trim_en falls, so the clear is settled
        done_errors = 0;
        trim_en     = 1'b0;
        #1 watch_done = 1'b1;
        #(CLOCK_PERIOD / 4);
        die_code = 22;
        #(50 * CLOCK_PERIOD);
        pass = code_out === 5'd9 && code === code_in && trial_rst === 1'b0;
        report("c: code_out holds 9 and done falls with trim_en", pass && done_errors == 0);

        trim_en = 1'b1;
        #(CLOCK_PERIOD / 4);
        trim_en = 1'b0;
        #(CLOCK_PERIOD / 4);
        run_search_watched(done_edge, window_ok);
        pass = done === 1'b1 && done_edge == SEARCH_CYCLES && window_ok &&
               code_out === 5'd22 && done_errors == 0;
        if (!pass)
            $display("  code_out %0d after %0d edges, %0d done errors",
                     code_out, done_edge, done_errors);
        report("c: second search runs in full and gives code 22", pass);

        // Case d: no unknown output during the searches
        report("d: no unknown output during the searches", x_errors == 0);

        if (failures == 0) begin
            $display("ALL PASS");
            $finish;
        end
        $display("%0d FAILED", failures);
        $fatal(1, "trim_sar testbench failed");
    end

    // Search with done watched until the end of the final window
    task automatic run_search_watched(output int done_edge, output bit window_ok);
        fork
            run_search(done_edge, window_ok);
            begin
                wait (edges > 0 && trim_en === 1'b1);
                repeat (SEARCH_CYCLES - 1) @(posedge clk);
                #1 watch_done = 1'b0;
            end
        join
    endtask

endmodule
