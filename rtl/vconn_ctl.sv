`timescale 1ns / 1ns

module vconn_ctl (
    input  logic clk,
    input  logic rst_n,
    input  logic vconn_en,
    input  logic trip_n_lv,
    input  logic limit_n_lv,
    output logic on_lv,
    output logic vconn_fault_n_lv
);

    localparam logic [5:0] BLANKING = 6'd50;

    logic [1:0] enable_sync;
    logic [1:0] trip_sync_n;
    logic [1:0] limit_sync_n;
    logic [5:0] limited_periods;
    logic       enabled;
    logic       tripped;
    logic       limited;
    logic       expired;
    logic       fault;
    logic       fault_next;

    // input synchronizers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_sync  <= 2'b00;
            trip_sync_n  <= 2'b11;
            limit_sync_n <= 2'b11;
        end else begin
            enable_sync  <= {enable_sync[0], vconn_en};
            trip_sync_n  <= {trip_sync_n[0], trip_n_lv};
            limit_sync_n <= {limit_sync_n[0], limit_n_lv};
        end
    end

    assign enabled = enable_sync[1];
    assign tripped = !trip_sync_n[1];
    assign limited = !limit_sync_n[1];

    // The blanking count runs whenever VCONN is enabled, also while a trip
    // holds the switch open, so a limit flag held low through a trip still
    // sets the fault. It stops at 49, the last value before the fault.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            limited_periods <= 6'd0;
        else if (!limited || !enabled)
            limited_periods <= 6'd0;
        else if (!expired)
            limited_periods <= limited_periods + 6'd1;
    end

    assign expired = (limited_periods == BLANKING - 6'd1);

    // The fault sets, and on_lv falls, on the second rising edge after the
    // 50th consecutive edge that samples limit_n_lv low with vconn_en high.
    // Only vconn_en low clears it.
    assign fault = !vconn_fault_n_lv;
    assign fault_next = enabled && (fault || (limited && expired));

    // registered outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vconn_fault_n_lv <= 1'b1;
            on_lv            <= 1'b0;
        end else begin
            vconn_fault_n_lv <= !fault_next;
            on_lv            <= enabled && !tripped && !fault_next;
        end
    end

endmodule
