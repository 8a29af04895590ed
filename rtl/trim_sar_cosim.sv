// Trim search co-simulation wrapper

`timescale 1ns / 1ns

// d_cosim maps one input and one output vector, most significant bit first:
//   digital_in  = {clk, rst_n, trim_en, code_in[4:0], flag}
//   digital_out = {code_n[4:0], trial_rst, code_out[4:0], done, alive}
// alive is constant 1, so a deck can tell a running model from a dead one.
module trim_sar_cosim (
    input  logic [8:0]  digital_in,
    output logic [12:0] digital_out
);

    trim_sar search (
        .clk      (digital_in[8]),
        .rst_n    (digital_in[7]),
        .trim_en  (digital_in[6]),
        .code_in  (digital_in[5:1]),
        .flag     (digital_in[0]),
        .code     (),
        .code_n   (digital_out[12:8]),
        .trial_rst(digital_out[7]),
        .code_out (digital_out[6:2]),
        .done     (digital_out[1])
    );

    assign digital_out[0] = 1'b1;

endmodule
