module mash_reset_tb;

    // every flop starts unknown and the clock runs before reset, as on the die
    logic        clk = 1'b0;
    logic        rst_n;
    logic [5:0]  nint;
    logic [19:0] frac, seed;
    logic [4:0]  p;
    integer      samples, unknown, k;

    mash111 dut (.clk, .rst_n, .nint, .frac, .seed, .p);

    always #50 clk = ~clk;

    task automatic sample;
        samples++;
        if (^p === 1'bx) begin
            unknown++;
            $display("unknown p %b at %0t", p, $time);
        end
    endtask

    initial begin
        samples = 0;
        unknown = 0;
        nint = 6'd40;
        frac = 20'd314573;
        seed = 20'd524288;

        // the bench needs p unknown before reset to show four-state simulation
        #20 $display("start p %b", p);

        // reset asserted mid-cycle, checked at once and while held
        #100 rst_n = 1'b0;
        #1 sample();
        repeat (3) begin
            @(posedge clk) #1 sample();
            @(negedge clk) #1 sample();
        end

        // released away from the falling edge, then every cycle
        @(posedge clk) #10 rst_n = 1'b1;
        for (k = 0; k < 64; k++) begin
            @(negedge clk) #1 sample();
            @(posedge clk) #1 sample();
        end

        // a second reset from a running state, with the other extreme inputs
        nint = 6'd59;
        frac = 20'hfffff;
        seed = 20'hfffff;
        @(posedge clk) #10 rst_n = 1'b0;
        #1 sample();
        @(posedge clk) #10 rst_n = 1'b1;
        for (k = 0; k < 64; k++) begin
            @(negedge clk) #1 sample();
        end

        $display("samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
