`timescale 1ns / 1ns

module amacc_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip_n,
    input  logic [7:0] count,
    input  logic       vconn_en,
    input  logic       limit_n_lv,
    output logic       released,
    output logic       on_lv,
    output logic       vconn_fault_n_lv
);

    reset_timer timer (
        .clk      (clk),
        .rst_n    (rst_n),
        .trip_n   (trip_n),
        .count    (count),
        .released (released)
    );

    vconn_ctl vconn (
        .clk              (clk),
        .rst_n            (rst_n),
        .vconn_en         (vconn_en),
        .trip_n_lv        (trip_n),
        .limit_n_lv       (limit_n_lv),
        .on_lv            (on_lv),
        .vconn_fault_n_lv (vconn_fault_n_lv)
    );

endmodule
