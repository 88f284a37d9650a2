// ==============================================================================
// crt_ce2_x1.v  behavioural model of the two-input C-element
// ==============================================================================

`timescale 1ns / 1ps

module crt_ce2_x1 (A, B, Y);
    input  A;
    input  B;
    output Y;
    reg    Y;

    initial Y = 1'b0;

    always @(A or B)
        if (A === B && A !== 1'bx)
            Y = A;
endmodule
