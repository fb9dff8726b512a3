// Every state of the input rails of each central cell, printed at every VPC peak and trough.
`timescale 1ns/1ps

module models_cells;
`include "models_clock.vh"

    // Input rails, true before false for each pair (A_T A_F B_T B_F C_T C_F)
    reg [5:0] p_rails;
    reg [5:0] n_rails;
    wire pbuf_Y_T, pbuf_Y_F, pmaj3_Y_T, pmaj3_Y_F;
    wire nbuf_Y_T, nbuf_Y_F, nxor2_Y_T, nxor2_Y_F;

    zu_pbuf pbuf (p_rails[1], p_rails[0], pbuf_Y_T, pbuf_Y_F, VDD, VSS, VPC, VBP, VBN);
    zu_pmaj3 pmaj3 (p_rails[5], p_rails[4], p_rails[3], p_rails[2], p_rails[1], p_rails[0],
        pmaj3_Y_T, pmaj3_Y_F, VDD, VSS, VPC, VBP, VBN);
    zu_nbuf nbuf (n_rails[1], n_rails[0], nbuf_Y_T, nbuf_Y_F, VDD, VSS, VPC, VBP, VBN);
    zu_nxor2 nxor2 (n_rails[3], n_rails[2], n_rails[1], n_rails[0], nxor2_Y_T, nxor2_Y_F,
        VDD, VSS, VPC, VBP, VBN);

    // DRIVERS
    // Each cell is driven as by a gate of the other phase. Vector k of the 64 rail states
    // reaches the N cells from 20 k + 6 to 20 k + 16 ns, around the falling VPC edge that
    // closes them, and the P cells from 20 k + 16 to 20 k + 26 ns, around the rising
    // edge. Outside these windows the rails sit at the driver's precharge level, so a
    // cell that reads in the wrong phase gives x. The buffers and zu_nxor2 take the low
    // bits of the vector.
    // The pairs of a vector arrive 1 ns apart, in an order that turns with the vector, so
    // a model that leaves a pair out of its event list keeps that pair's precharge level.
    reg [5:0] p_vector;
    reg [5:0] n_vector;
    integer vector;
    integer step;
    integer pair;

    initial begin
        p_rails = 6'b111111;
        n_rails = 6'b000000;
        #6;
        for (vector = 0; vector < 64; vector = vector + 1) begin
            p_rails = 6'b111111;
            n_vector = vector;
            for (step = 0; step < 3; step = step + 1) begin
                pair = (vector + step) % 3;
                n_rails[2 * pair +: 2] = n_vector[2 * pair +: 2];
                #1;
            end
            #7;
            n_rails = 6'b000000;
            p_vector = vector;
            for (step = 0; step < 3; step = step + 1) begin
                pair = (vector + step) % 3;
                p_rails[2 * pair +: 2] = p_vector[2 * pair +: 2];
                #1;
            end
            #7;
        end
        p_rails = 6'b111111;
    end

    // SAMPLES
    // Each line gives the vector that the cell last read and its outputs.
    integer sample;

    initial begin
        for (sample = 0; sample <= 2 * 64 + 1; sample = sample + 1) begin
            $display("%0d zu_pbuf %b %b%b", $time, p_vector[1:0], pbuf_Y_T, pbuf_Y_F);
            $display("%0d zu_pmaj3 %b %b%b", $time, p_vector, pmaj3_Y_T, pmaj3_Y_F);
            $display("%0d zu_nbuf %b %b%b", $time, n_vector[1:0], nbuf_Y_T, nbuf_Y_F);
            $display("%0d zu_nxor2 %b %b%b", $time, n_vector[3:0], nxor2_Y_T, nxor2_Y_F);
            #10;
        end
        $display("done");
        $finish(0);
    end
endmodule
