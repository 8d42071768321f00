`timescale 1ns / 1ns

// With ascending ranges, index i of each vector is node i of the d_cosim
// instance: inputs are clk, rst_n, vconn_en, trip_n_lv, limit_n_lv and
// outputs on_lv, vconn_fault_n_lv.
module vconn_ctl_cosim (
    input  logic [0:4] digital_in,
    output logic [0:1] digital_out
);

    vconn_ctl vconn (
        .clk              (digital_in[0]),
        .rst_n            (digital_in[1]),
        .vconn_en         (digital_in[2]),
        .trip_n_lv        (digital_in[3]),
        .limit_n_lv       (digital_in[4]),
        .on_lv            (digital_out[0]),
        .vconn_fault_n_lv (digital_out[1])
    );

endmodule
