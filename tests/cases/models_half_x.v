// Buffers read one rail at x or z, which must give x, and then a legal pair.
`timescale 1ns/1ps

module models_half_x;
    reg A_T, A_F, VPC;
    wire P_T, P_F, N_T, N_F;
    reg VDD = 1, VSS = 0, VBP = 0, VBN = 0;

    zu_pbuf pbuf (A_T, A_F, P_T, P_F, VDD, VSS, VPC, VBP, VBN);
    zu_nbuf nbuf (A_T, A_F, N_T, N_F, VDD, VSS, VPC, VBP, VBN);

    // P reads while VPC is low and shows its value while it is high; N the reverse.
    task show(input [8*3-1:0] name);
        begin
            VPC = 0;
            #1 VPC = 1;
            #1 $display("%0s pbuf %b%b", name, P_T, P_F);
            #1 VPC = 0;
            #1 $display("%0s nbuf %b%b", name, N_T, N_F);
        end
    endtask

    initial begin
        A_T = 0; A_F = 1'bx; show("0x");
        A_T = 1; A_F = 1'bz; show("1z");
        A_T = 1'bx; A_F = 1; show("x1");
        A_T = 1'bz; A_F = 1'bz; show("zz");
        A_T = 1; A_F = 0; show("10");
        $display("done");
    end
endmodule
