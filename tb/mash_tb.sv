module mash_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic [5:0]  nint;
    logic [19:0] frac, seed;
    logic [4:0]  p;
    integer      file, count, expected, errors, cases, k;

    mash111 dut (.clk, .rst_n, .nint, .frac, .seed, .p);

    // each case: nint frac seed count, then count + 1 expected offsets
    initial begin
        errors = 0;
        cases = 0;
        file = $fopen("build/tb/mash_cases.txt", "r");
        if (file == 0) $fatal(1, "no case file");
        while ($fscanf(file, "%d %d %d %d", nint, frac, seed, count) == 4) begin
            rst_n = 1'b0;
            #5;
            void'($fscanf(file, "%d", expected));
            if (p !== expected[4:0]) errors++;
            #5 rst_n = 1'b1;
            for (k = 0; k < count; k++) begin
                #5 clk = 1'b0;
                #1;
                void'($fscanf(file, "%d", expected));
                if (p !== expected[4:0]) errors++;
                #4 clk = 1'b1;
            end
            cases++;
        end
        $display("cases = %0d", cases);
        $display("model_mismatches = %0d", errors);
        $finish;
    end

endmodule
