// gt_decoder_core for ngspice's d_cosim on Icarus
`timescale 1ns/1ps

// Icarus's d_cosim shim carries at most 32 bits per port, so each word comes in as two
// 32-bit ports, in this order. The shim maps its node list to each port MSB first.
module gt_decoder_cosim (
    input  logic [31:0] start_low,     // start bank q31..q0
    input  logic [31:0] start_high,    // start bank q63..q32
    input  logic [31:0] stop_low,      // stop bank q31..q0
    input  logic [31:0] stop_high,     // stop bank q63..q32
    output logic [6:0]  result         // {error, code[5:0]}
);

    gt_decoder_core core (
        .start_word({start_high, start_low}),
        .stop_word ({stop_high, stop_low}),
        .code      (result[5:0]),
        .error     (result[6])
    );

endmodule
