// d_cosim wrapper: one input vector and one output vector, because vlnggen
// reorders separate ports
module sar_cosim (
    input  wire [2:0]  in_vec,
    output wire [21:0] out_vec
);

    wire       sample;
    wire       refsel;
    wire [8:0] dac;
    wire [9:0] d;
    wire       done;

    sar_logic logic_core (
        .clk   (in_vec[0]),
        .start (in_vec[1]),
        .comp  (in_vec[2]),
        .sample(sample),
        .refsel(refsel),
        .dac   (dac),
        .d     (d),
        .done  (done)
    );

    assign out_vec = {done, d, dac, refsel, sample};

endmodule
