// errnull decoder under d_cosim

`timescale 1ns/1ps

module errnull_decoder_cosim (
    input  logic [3:0] tester,
    output logic [3:0] modes
);

    // The bridges list the most significant bit first.
    errnull_decoder decoder (
        .TCK(tester[3]), .TDI(tester[2]), .TLD(tester[1]), .RST_N(tester[0]),
        .TM_OFFSET(modes[3]), .TM_SHORT(modes[2]), .TM_ATEST(modes[1]), .TM_BIAS(modes[0])
    );

endmodule
