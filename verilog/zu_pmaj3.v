// P-phase SCAL-D majority of three dual-rail bits, Y = AB + AC + BC.
`timescale 1ns/1ps

module zu_pmaj3 (A_T, A_F, B_T, B_F, C_T, C_F, Y_T, Y_F, VDD, VSS, VPC, VBP, VBN);
    input A_T, A_F, B_T, B_F, C_T, C_F;
    output Y_T, Y_F;
    input VDD, VSS, VPC, VBP, VBN;

    reg state;
    reg phase;

    // Equal rails are x
    function value(input true_rail, input false_rail);
        value = (true_rail ^ false_rail) ? true_rail : 1'bx;
    endfunction

    // All three prime implicants are summed, so an x input gives x only where it can change
    // the result (two inputs at 0 give 0, two at 1 give 1).
    function majority(input a, input b, input c);
        majority = (a & b) | (a & c) | (b & c);
    endfunction

    // EVALUATION
    // Transparent while VPC is low
    always @(VPC or A_T or A_F or B_T or B_F or C_T or C_F)
        if (!VPC) state <= majority(value(A_T, A_F), value(B_T, B_F), value(C_T, C_F));

    // OUTPUTS
    // The phase register takes VPC by a non-blocking assignment, so whatever samples the
    // outputs on a VPC edge reads their values from before that edge.
    always @(VPC) phase <= VPC;

    assign Y_T = phase & state;
    assign Y_F = phase & ~state;
endmodule
