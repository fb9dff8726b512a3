// Buffer chains and same-phase pairs on one power clock, printed at every VPC peak and trough.
`timescale 1ns/1ps

module models_chain;
`include "models_clock.vh"

    // P-N-P-N, and a second P gate on its first stage
    reg pnpn_T, pnpn_F;
    wire [4:1] pnpn_Y_T, pnpn_Y_F;
    wire pp_Y_T, pp_Y_F;
    zu_pbuf pnpn1 (pnpn_T, pnpn_F, pnpn_Y_T[1], pnpn_Y_F[1], VDD, VSS, VPC, VBP, VBN);
    zu_nbuf pnpn2 (pnpn_Y_T[1], pnpn_Y_F[1], pnpn_Y_T[2], pnpn_Y_F[2], VDD, VSS, VPC, VBP, VBN);
    zu_pbuf pnpn3 (pnpn_Y_T[2], pnpn_Y_F[2], pnpn_Y_T[3], pnpn_Y_F[3], VDD, VSS, VPC, VBP, VBN);
    zu_nbuf pnpn4 (pnpn_Y_T[3], pnpn_Y_F[3], pnpn_Y_T[4], pnpn_Y_F[4], VDD, VSS, VPC, VBP, VBN);
    zu_pbuf pp (pnpn_Y_T[1], pnpn_Y_F[1], pp_Y_T, pp_Y_F, VDD, VSS, VPC, VBP, VBN);

    // N-P-N-P, and a second N gate on its first stage
    reg npnp_T, npnp_F;
    wire [4:1] npnp_Y_T, npnp_Y_F;
    wire nn_Y_T, nn_Y_F;
    zu_nbuf npnp1 (npnp_T, npnp_F, npnp_Y_T[1], npnp_Y_F[1], VDD, VSS, VPC, VBP, VBN);
    zu_pbuf npnp2 (npnp_Y_T[1], npnp_Y_F[1], npnp_Y_T[2], npnp_Y_F[2], VDD, VSS, VPC, VBP, VBN);
    zu_nbuf npnp3 (npnp_Y_T[2], npnp_Y_F[2], npnp_Y_T[3], npnp_Y_F[3], VDD, VSS, VPC, VBP, VBN);
    zu_pbuf npnp4 (npnp_Y_T[3], npnp_Y_F[3], npnp_Y_T[4], npnp_Y_F[4], VDD, VSS, VPC, VBP, VBN);
    zu_nbuf nn (npnp_Y_T[1], npnp_Y_F[1], nn_Y_T, nn_Y_F, VDD, VSS, VPC, VBP, VBN);

    // STIMULUS
    // Each bit of +pattern enters the P-N-P-N chain at a peak and the N-P-N-P chain at
    // a trough, while its first stage is closed. Samples run until the last bit has
    // left the fourth stage.
    string pattern;
    integer sample;
    integer index;

    task print(input string name, input true_rail, input false_rail);
        $display("%0d %0s %b%b", $time, name, true_rail, false_rail);
    endtask

    task drive(input [7:0] bit_char, output true_rail, output false_rail);
        if (bit_char == "1" || bit_char == "0") begin
            true_rail = bit_char == "1";
            false_rail = bit_char == "0";
        end else begin
            $display("pattern bit '%c' is neither 0 nor 1", bit_char);
            $finish(0);
        end
    endtask

    initial begin
        if (!$value$plusargs("pattern=%s", pattern) || pattern.len() == 0) begin
            $display("no +pattern");
            $finish(0);
        end
        for (sample = 0; sample <= 2 * pattern.len() + 4; sample = sample + 1) begin
            for (index = 1; index <= 4; index = index + 1) begin
                print($sformatf("pnpn%0d", index), pnpn_Y_T[index], pnpn_Y_F[index]);
                print($sformatf("npnp%0d", index), npnp_Y_T[index], npnp_Y_F[index]);
            end
            print("pp", pp_Y_T, pp_Y_F);
            print("nn", nn_Y_T, nn_Y_F);
            index = sample / 2;
            if (index < pattern.len()) begin
                if (sample % 2) drive(pattern[index], pnpn_T, pnpn_F);
                else drive(pattern[index], npnp_T, npnp_F);
            end
            #10;
        end
        $display("done");
        $finish(0);
    end
endmodule
