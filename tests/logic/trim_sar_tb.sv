// Trim search testbench

`timescale 1ns / 1ns

module trim_sar_tb;

    localparam int  TRIAL_CYCLES  = 288;
    localparam int  WINDOW_CYCLES = 224;
    localparam int  SEARCH_CYCLES = 6 * TRIAL_CYCLES;
    localparam time CLOCK_PERIOD  = 10_000;
    localparam int  CODES         = 32;
    localparam int  DIE_MC        = 150_000;
    localparam int  MIN_DIES      = 1000;
    localparam int  HOLD_CYCLES   = 16;
    localparam int  LONG_HOLD     = 1000;

    // The flag rises a little over two cycles after the reset lets go, and
    // clears soon after the reset returns. Both delays keep it off the clock grid.
    localparam time RISE_DELAY  = 23_217;
    localparam time CLEAR_DELAY = 1_217;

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

    bit    clock_run       = 1'b0;
    int    edges           = 0;
    int    failures        = 0;
    int    unknown_outputs = -1;
    int    x_errors        = 0;
    bit    watch_x         = 1'b0;
    string tables;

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

    // Die at 150 degC: rising trips of every code in milli-degC
    int   trip_mc[CODES];
    int   table_id = 0;
    logic above    = 1'b0;
    wire  hold_low;
    wire  rise;

    always @(code, table_id)
        above = !$isunknown(code) && (DIE_MC >= trip_mc[code]);

    // Schmitt trigger: the reset holds its input low, and once high it stays
    // high until the next reset, as hysteresis keeps it at a fixed temperature
    assign #(CLEAR_DELAY, CLEAR_DELAY) hold_low = trial_rst;
    assign #(RISE_DELAY, 0) rise = (trial_rst === 1'b0) && above;

    always @(posedge rise, posedge hold_low, negedge hold_low)
        if (hold_low === 1'b1)
            flag <= 1'b0;
        else if (rise === 1'b1)
            flag <= 1'b1;

    // Set a die whose codes up to last_clear trip above 150 degC
    task automatic step_die(input int last_clear);
        for (int index = 0; index < CODES; index++)
            trip_mc[index] = (index <= last_clear) ? DIE_MC + 1_000 : DIE_MC - 1_000;
        table_id++;
    endtask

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

    // Trial codes that a correct search applies to the die, and its result
    int codes[6];

    task automatic trial_codes;
        int kept = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            codes[4 - bit_index] = kept | (1 << bit_index);
            if (DIE_MC < trip_mc[kept | (1 << bit_index)])
                kept |= 1 << bit_index;
        end
        codes[5] = kept;
    endtask

    // Clock the search from trim_en to done and check every cycle:
    // the window at the start of each trial, the trial code, and done at the last edge.
    // stop_at and stop_cycles stop the clock part-way for a while.
    task automatic run_search(input int stop_at, input int stop_cycles, output bit pass, output string why);
        int   start;
        int   count;
        int   trial;
        int   phase;
        logic [16:0] frozen;
        pass = 1'b1;
        why  = "";
        trial_codes();
        trim_en = 1'b1;
        #(CLOCK_PERIOD / 4);
        if (trial_rst !== 1'b1 || done !== 1'b0 || code !== 5'(codes[0])) begin
            pass = 1'b0;
            why  = "not in the first window at trim_en";
        end
        start     = edges;
        clock_run = 1'b1;
        while (done !== 1'b1 && edges - start < SEARCH_CYCLES + 8) begin
            @(negedge clk);
            count = edges - start;
            if (count == stop_at) begin
                stop_clock();
                frozen = {code, code_n, trial_rst, code_out, done};
                #(stop_cycles * CLOCK_PERIOD + 3_217);
                if ({code, code_n, trial_rst, code_out, done} !== frozen && pass) begin
                    pass = 1'b0;
                    why  = $sformatf("outputs moved while the clock stood at edge %0d", count);
                end
                clock_run = 1'b1;
            end
            if (done !== 1'b1) begin
                trial = count / TRIAL_CYCLES;
                phase = count % TRIAL_CYCLES;
                if (trial_rst !== (phase < WINDOW_CYCLES) && pass) begin
                    pass = 1'b0;
                    why  = $sformatf("trial_rst %b at edge %0d", trial_rst, count);
                end
                if (trial < 6 && code !== 5'(codes[trial]) && pass) begin
                    pass = 1'b0;
                    why  = $sformatf("code %0d in trial %0d, where %0d was due", code, trial, codes[trial]);
                end
            end
        end
        count = edges - start;
        if (done !== 1'b1 || count != SEARCH_CYCLES) begin
            if (pass)
                why = $sformatf("done %b after %0d edges", done, count);
            pass = 1'b0;
        end
        if (code_out !== 5'(codes[5]) && pass) begin
            pass = 1'b0;
            why  = $sformatf("code_out %0d, where the trials give %0d", code_out, codes[5]);
        end
    endtask

    // Keep clocking after done and check that the result stays on the pins
    task automatic check_held(input int cycles, inout bit pass, inout string why);
        logic [4:0] result = code_out;
        repeat (cycles) begin
            @(negedge clk);
            if ((done !== 1'b1 || trial_rst !== 1'b0 || code !== result || code_n !== ~result ||
                 code_out !== result) && pass) begin
                pass = 1'b0;
                why  = $sformatf("result not held %0d edges after done", edges);
            end
        end
        stop_clock();
    endtask

    // Drop trim_en with the clock stopped and check the operating state
    task automatic end_search(inout bit pass, inout string why);
        logic [4:0] result = code_out;
        trim_en = 1'b0;
        #1;
        if ((done !== 1'b0 || trial_rst !== 1'b0 || code !== code_in || code_out !== result) && pass) begin
            pass = 1'b0;
            why  = "operating state not restored when trim_en fell";
        end
        #(CLOCK_PERIOD / 4);
    endtask

    // Trim one die to its expected code
    task automatic trim_die(input int expected, input int hold_cycles, output bit pass, output string why);
        run_search(-1, 0, pass, why);
        if (int'(code_out) != expected && pass) begin
            pass = 1'b0;
            why  = $sformatf("code_out %0d, model code %0d", code_out, expected);
        end
        check_held(hold_cycles, pass, why);
        end_search(pass, why);
    endtask

    // Trim every die of one corner's table and count the failures
    task automatic trim_corner(input string corner);
        string path;
        int    file;
        int    dies;
        int    expected;
        int    wrong = 0;
        int    untrimmable = 0;
        bit    pass;
        string why;
        path = {tables, "/dies_", corner, ".tab"};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "the trip table %s is missing", path);
        if ($fscanf(file, "%d", dies) != 1 || dies < MIN_DIES)
            $fatal(1, "%s does not hold %0d dies", path, MIN_DIES);
        $display("corner %s: trimming %0d dies", corner, dies);
        for (int die = 0; die < dies; die++) begin
            if ($fscanf(file, "%d", expected) != 1)
                $fatal(1, "%s ends at die %0d", path, die);
            for (int index = 0; index < CODES; index++)
                if ($fscanf(file, "%d", trip_mc[index]) != 1)
                    $fatal(1, "%s ends in die %0d", path, die);
            table_id++;

            // A die with no code above 150 degC trips in every trial, so it gets code 0
            if (expected < 0) begin
                untrimmable++;
                expected = 0;
            end
            trim_die(expected, HOLD_CYCLES, pass, why);
            if (!pass) begin
                if (wrong < 5)
                    $display("  %s die %0d: %s", corner, die, why);
                wrong++;
            end
            if (die % 250 == 249)
                $display("corner %s: %0d dies trimmed, %0d failed", corner, die + 1, wrong);
        end
        $fclose(file);
        $display("corner %s: %0d dies, %0d failed, %0d with no code above 150 degC", corner, dies, wrong,
                 untrimmable);
        failures += wrong;
    endtask

    // Stop a run that hangs
    initial begin
        #(64'd20_000 * SEARCH_CYCLES * CLOCK_PERIOD);
        $display("FAIL watchdog expired");
        $fatal(1, "trim_sar testbench hung");
    end

    initial begin : main
        bit    pass;
        bit    early;
        string why;
        int    directed[7];
        logic [4:0] result;

        directed = '{0, 31, 9, 16, 15, 21, 1};
        if (!$value$plusargs("tables=%s", tables))
            $fatal(1, "+tables=FOLDER names no folder of trip tables");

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
        unknown_outputs = unknown_bits({code, code_n, trial_rst, code_out, done});
        pass = unknown_outputs == 0 && code_out === 5'd0 && done === 1'b0;
        watch_x = 1'b1;
        report("d: no unknown output after reset", pass);

        // Case a: directed dies, then one that trips in every trial
        foreach (directed[index]) begin
            step_die(directed[index]);
            trim_die(directed[index], HOLD_CYCLES, pass, why);
            if (!pass)
                $display("  %s", why);
            report($sformatf("a: die code %0d found", directed[index]), pass);
        end
        step_die(-1);
        trim_die(0, HOLD_CYCLES, pass, why);
        if (!pass)
            $display("  %s", why);
        report("a: all-trip die gives code 0", pass);

        // Case e: the result stays on the pins with the clock running on
        $display("case e: result held after done");
        step_die(13);
        trim_die(13, LONG_HOLD, pass, why);
        if (!pass)
            $display("  %s", why);
        report("e: code 13 held for 1000 cycles after done and kept when trim_en falls", pass);

        // Case c: restart with the clock stopped and no reset
        $display("case c: restart without reset");
        step_die(9);
        trim_die(9, HOLD_CYCLES, pass, why);
        report("c: first search gives code 9", pass);
        step_die(22);
        #(50 * CLOCK_PERIOD);
        early = code_out === 5'd9 && code === code_in && trial_rst === 1'b0 && done === 1'b0;
        trim_en = 1'b1;
        #(CLOCK_PERIOD / 4);
        trim_en = 1'b0;
        #(CLOCK_PERIOD / 4);
        early &= done === 1'b0 && code_out === 5'd9;
        report("c: code_out holds 9 and done stays low through a trim_en pulse", early);
        trim_die(22, HOLD_CYCLES, pass, why);
        if (!pass)
            $display("  %s", why);
        report("c: second search runs in full and gives code 22", pass);

        // Case f: trim_en dropped in a search, with the clock stopped and running
        $display("case f: trim_en dropped in a search");
        step_die(5);
        result  = code_out;
        trim_en = 1'b1;
        #(CLOCK_PERIOD / 4);
        clock_run = 1'b1;
        repeat (2 * TRIAL_CYCLES + 100) @(negedge clk);
        stop_clock();
        trim_en = 1'b0;
        #1;
        early = done === 1'b0 && trial_rst === 1'b0 && code === code_in && code_out === result;
        #(CLOCK_PERIOD / 4);
        trim_die(5, HOLD_CYCLES, pass, why);
        if (!pass)
            $display("  %s", why);
        report("f: stopped clock, the search starts afresh and gives code 5", early && pass);

        step_die(26);
        result  = code_out;
        trim_en = 1'b1;
        #(CLOCK_PERIOD / 4);
        clock_run = 1'b1;
        repeat (3 * TRIAL_CYCLES + 250) @(negedge clk);
        #(CLOCK_PERIOD / 8) trim_en = 1'b0;
        #1;
        early = done === 1'b0 && trial_rst === 1'b0 && code === code_in && code_out === result;
        repeat (2 * TRIAL_CYCLES) @(negedge clk);
        early &= done === 1'b0 && trial_rst === 1'b0 && code === code_in && code_out === result;
        stop_clock();
        trim_die(26, HOLD_CYCLES, pass, why);
        if (!pass)
            $display("  %s", why);
        report("f: running clock, the search idles with trim_en low, then gives code 26", early && pass);

        // Case g: the clock stopped in a window and in a sampling phase
        $display("case g: stopped clock");
        step_die(18);
        run_search(TRIAL_CYCLES + 100, 500, pass, why);
        check_held(HOLD_CYCLES, pass, why);
        end_search(pass, why);
        if (!pass)
            $display("  %s", why);
        report("g: clock stopped for 500 cycles in a window, code 18 found", pass);
        step_die(3);
        run_search(4 * TRIAL_CYCLES + WINDOW_CYCLES + 30, 500, pass, why);
        check_held(HOLD_CYCLES, pass, why);
        end_search(pass, why);
        if (!pass)
            $display("  %s", why);
        report("g: clock stopped for 500 cycles with the flag free, code 3 found", pass);

        // Case h: the model's dies at every corner
        trim_corner("tt");
        trim_corner("slow");
        trim_corner("fast");

        report("d: no unknown output during the searches", x_errors == 0);

        $display("logic bench complete");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
