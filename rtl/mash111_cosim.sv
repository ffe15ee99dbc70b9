// the ngspice shim sets input bits with a 32-bit shift and orders ports by
// their c type, so the inputs are two vectors of 17 to 32 bits each, which
// keep their declaration order; d_cosim lists each vector from its msb down
module mash111_cosim (
    input  logic [27:0] control,
    input  logic [19:0] start,
    output logic [4:0]  p
);

    mash111 modulator (
        .clk   (control[27]),
        .rst_n (control[26]),
        .nint  (control[25:20]),
        .frac  (control[19:0]),
        .seed  (start),
        .p     (p)
    );

endmodule
