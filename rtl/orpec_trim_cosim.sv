// d_cosim top of orpec_trim with one input and one output vector

module orpec_trim_cosim (
    input  logic [2:0] in,
    output logic [9:0] out
);

    orpec_trim trim (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .cmp     (in[2]),
        .run     (out[0]),
        .settle  (out[1]),
        .rst_out (out[2]),
        .strobe  (out[3]),
        .code    (out[8:4]),
        .done    (out[9])
    );

endmodule
