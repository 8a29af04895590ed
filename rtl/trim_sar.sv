// Trim search sequencer

`timescale 1ns / 1ns

module trim_sar #(
    parameter int TRIAL_CYCLES  = 288,
    parameter int WINDOW_CYCLES = 224
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_en,
    input  logic [4:0] code_in,
    input  logic       flag,
    output logic [4:0] code,
    output logic [4:0] code_n,
    output logic       trial_rst,
    output logic [4:0] code_out,
    output logic       done
);

    localparam int COUNT_BITS = $clog2(TRIAL_CYCLES);
    localparam logic [2:0] FINAL_STEP = 3'd5;

    logic                  search_rst_n;
    logic [COUNT_BITS-1:0] cycle;
    logic [2:0]            step;
    logic [4:0]            kept;
    logic [4:0]            probe;
    logic                  flag_meta;
    logic                  flag_sync;
    logic                  trial_end;

    // Clear the search while trim_en is low. A tester restarts the search by
    // stopping clk and toggling trim_en, so done must fall with trim_en and
    // never show a stale result. trim_en must be stable while clk runs.
    assign search_rst_n = rst_n & trim_en;

    // Decode the bit under trial
    assign probe     = (step < FINAL_STEP) ? (5'b10000 >> step) : 5'b00000;
    assign trial_end = (cycle == COUNT_BITS'(TRIAL_CYCLES - 1));

    // Drive the DAC and the reset switch
    // The DAC's shifters take the inverted code, so that a core supply that is
    // absent, with every output low, leaves all units on the sense node.
    assign code      = trim_en ? (kept | probe) : code_in;
    assign code_n    = ~code;
    assign trial_rst = trim_en & ~done & (cycle < COUNT_BITS'(WINDOW_CYCLES));

    // Synchronise the flag
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            flag_meta <= 1'b0;
            flag_sync <= 1'b0;
        end else begin
            flag_meta <= flag;
            flag_sync <= flag_meta;
        end
    end

    // Step through the trials
    always_ff @(posedge clk or negedge search_rst_n) begin
        if (!search_rst_n) begin
            cycle <= '0;
            step  <= 3'd0;
            kept  <= 5'b00000;
            done  <= 1'b0;
        end else if (!done) begin
            cycle <= trial_end ? '0 : cycle + 1'b1;
            if (trial_end) begin
                if (step == FINAL_STEP) begin
                    done <= 1'b1;
                end else begin
                    if (!flag_sync)
                        kept <= kept | probe;
                    step <= step + 3'd1;
                end
            end
        end
    end

    // Publish the result
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code_out <= 5'b00000;
        else if (!done && step == FINAL_STEP && trial_end)
            code_out <= kept;
    end

endmodule
