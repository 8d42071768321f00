`timescale 1ns / 1ns

module reset_timer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trip_n,
    input  logic [7:0] count,
    output logic       released
);

    logic [1:0] trip_sync_n;
    logic [7:0] elapsed;
    logic [7:0] elapsed_next;
    logic       tripped;

    // trip synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trip_sync_n <= 2'b11;
        else
            trip_sync_n <= {trip_sync_n[0], trip_n};
    end

    assign tripped = !trip_sync_n[1];

    // The sum wraps to zero after 256 periods, so a count of 0 needs no
    // special case.
    assign elapsed_next = elapsed + 8'd1;

    // release delay
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed  <= 8'd0;
            released <= 1'b0;
        end else if (!tripped) begin
            elapsed  <= 8'd0;
            released <= 1'b0;
        end else if (!released) begin
            elapsed  <= elapsed_next;
            released <= (elapsed_next == count);
        end
    end

endmodule
