// Supplies and the power clock of the model benches.
    reg VPC = 0;
    reg VDD = 1;
    reg VSS = 0;
    reg VBP = 0;
    reg VBN = 0;

    // VPC rises at 5 ns and falls at 15 ns of every 20 ns period, so the
    // troughs lie at multiples of 20 ns and the peaks 10 ns after them.
    always begin
        #5 VPC = 1;
        #10 VPC = 0;
        #5;
    end
