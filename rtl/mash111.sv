module mash111 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  nint,
    input  logic [19:0] frac,
    input  logic [19:0] seed,
    output logic [4:0]  p
);

    logic [19:0] acc1, acc2, acc3;
    logic        loaded;
    logic        c2_last, c3_last, c3_before;
    logic signed [3:0] y;

    // accumulators
    // the seed enters as the first accumulator's value in the first cycle
    // after reset, so that every flop resets to zero: verilator under d_cosim
    // starts all flops at zero and sees no reset edge at time 0
    logic [19:0] start;
    logic [20:0] sum1, sum2, sum3;

    assign start = loaded ? acc1 : seed;
    assign sum1 = {1'b0, start} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};

    // noise shaping
    logic signed [3:0] y_next;

    assign y_next = $signed({3'b000, sum1[20]})
                  + $signed({3'b000, sum2[20]}) - $signed({3'b000, c2_last})
                  + $signed({3'b000, sum3[20]}) - $signed({2'b00, c3_last, 1'b0})
                  + $signed({3'b000, c3_before});

    // the first 2/3 cell samples p0 on the fin edge that ends the fdiv pulse,
    // and the last cell reloads p4 some 25 fin periods later, so p changes on
    // the falling edge of fdiv
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            loaded <= 1'b0;
            c2_last <= 1'b0;
            c3_last <= 1'b0;
            c3_before <= 1'b0;
            y <= '0;
        end else begin
            acc1 <= sum1[19:0];
            acc2 <= sum2[19:0];
            acc3 <= sum3[19:0];
            loaded <= 1'b1;
            c2_last <= sum2[20];
            c3_last <= sum3[20];
            c3_before <= c3_last;
            y <= y_next;
        end
    end

    // ratio offset
    // nint is static, so p settles right after the falling edge, and it holds
    // nint - 32 during reset
    logic [6:0] offset;

    assign offset = {1'b0, nint} - 7'd32 + {{3{y[3]}}, y};
    assign p = offset[4:0];

endmodule
