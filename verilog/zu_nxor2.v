// N-phase SCAL-D exclusive OR of two dual-rail bits, Y = A ^ B.
`timescale 1ns/1ps

module zu_nxor2 (A_T, A_F, B_T, B_F, Y_T, Y_F, VDD, VSS, VPC, VBP, VBN);
    input A_T, A_F, B_T, B_F;
    output Y_T, Y_F;
    input VDD, VSS, VPC, VBP, VBN;

    reg state;
    reg phase;

    // Equal rails are x
    function value(input true_rail, input false_rail);
        value = (true_rail ^ false_rail) ? true_rail : 1'bx;
    endfunction

    // EVALUATION
    // Transparent while VPC is high
    always @(VPC or A_T or A_F or B_T or B_F)
        if (VPC) state <= value(A_T, A_F) ^ value(B_T, B_F);

    // OUTPUTS
    // The phase register takes VPC by a non-blocking assignment, so whatever samples the
    // outputs on a VPC edge reads their values from before that edge.
    always @(VPC) phase <= VPC;

    assign Y_T = phase | state;
    assign Y_F = phase | ~state;
endmodule
