module mash_tb;

    logic        clk = 1'b1;
    logic        rst_n = 1'b1;
    logic [5:0]  nint;
    logic [19:0] frac, seed;
    logic [4:0]  p;
    integer      cases_file, out_file, count, cases, k;
    string       cases_name, out_name;

    mash111 dut (.clk, .rst_n, .nint, .frac, .seed, .p);

    // each case line: nint frac seed count; each output line: p in binary,
    // once during reset and once after each falling edge
    initial begin
        if (!$value$plusargs("cases=%s", cases_name)) $fatal(1, "no +cases=");
        if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out=");
        cases_file = $fopen(cases_name, "r");
        if (cases_file == 0) $fatal(1, "cannot read %s", cases_name);
        out_file = $fopen(out_name, "w");
        if (out_file == 0) $fatal(1, "cannot write %s", out_name);

        cases = 0;
        while ($fscanf(cases_file, "%d %d %d %d", nint, frac, seed, count) == 4) begin
            rst_n = 1'b0;
            #5 $fdisplay(out_file, "%b", p);
            #5 rst_n = 1'b1;
            for (k = 0; k < count; k++) begin
                #5 clk = 1'b0;
                #1 $fdisplay(out_file, "%b", p);
                #4 clk = 1'b1;
            end
            cases++;
        end

        $fclose(out_file);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
