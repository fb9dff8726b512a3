// N-phase SCAL-D buffer holding one dual-rail bit, Y = A.
`timescale 1ns/1ps

module zu_nbuf (A_T, A_F, Y_T, Y_F, VDD, VSS, VPC, VBP, VBN);
    input A_T, A_F;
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
    always @(VPC or A_T or A_F)
        if (VPC) state <= value(A_T, A_F);

    // OUTPUTS
    // The phase register takes VPC by a non-blocking assignment, so whatever samples the
    // outputs on a VPC edge reads their values from before that edge.
    always @(VPC) phase <= VPC;

    assign Y_T = phase | state;
    assign Y_F = phase | ~state;
endmodule
