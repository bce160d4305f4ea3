// d_cosim wrapper for dalo_counter, with one input and one output vector

module dalo_counter_cosim #(
    parameter int BAND_LO = 0,
    parameter int BAND_HI = 8191
) (
    // d_cosim lists each vector MSB first:
    //   inputs   ref_clk rst_n start div_clk window_log2[3:0]
    //   outputs  gate done error pass count[12:0]
    // The band limits are parameters because vlnggen's shim sets an input bit by shifting a plain
    // int, so an input vector must stay within 32 bits. gate is brought out so that a bench can
    // measure the tank over the same window.
    input  logic [7:0]  inputs,
    output logic [16:0] outputs
);

    logic [12:0] count;
    logic        pass;
    logic        done;
    logic        error;

    dalo_counter counter (
        .ref_clk     (inputs[7]),
        .rst_n       (inputs[6]),
        .start       (inputs[5]),
        .div_clk     (inputs[4]),
        .window_log2 (inputs[3:0]),
        .band_lo     (13'(BAND_LO)),
        .band_hi     (13'(BAND_HI)),
        .count       (count),
        .pass        (pass),
        .done        (done),
        .error       (error)
    );

    assign outputs = {counter.gate, done, error, pass, count};

endmodule
