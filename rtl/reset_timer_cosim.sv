`timescale 1ns / 1ns

// With ascending ranges, index i of each vector is node i of the d_cosim
// instance: inputs are clk, rst_n, trip_n, count[7] down to count[0].
module reset_timer_cosim (
    input  logic [0:10] digital_in,
    output logic [0:0]  digital_out
);

    reset_timer timer (
        .clk      (digital_in[0]),
        .rst_n    (digital_in[1]),
        .trip_n   (digital_in[2]),
        .count    (digital_in[3:10]),
        .released (digital_out[0])
    );

endmodule
