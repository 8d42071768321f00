`timescale 1ns / 1ps

module vconn_ctl_reset_tb;

    localparam int PERIOD = 1000;

    // Every input but the reset stays unknown until the clock runs and the
    // flags have settled, as at power-up.
    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       trip_n = 1'bx;
    logic [7:0] count = 8'bx;
    logic       vconn_en = 1'bx;
    logic       limit_n_lv = 1'bx;
    logic       released;
    logic       on_lv;
    logic       vconn_fault_n_lv;

    amacc_logic dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .trip_n           (trip_n),
        .count            (count),
        .vconn_en         (vconn_en),
        .limit_n_lv       (limit_n_lv),
        .released         (released),
        .on_lv            (on_lv),
        .vconn_fault_n_lv (vconn_fault_n_lv)
    );

    int checks = 0;
    int unknown = 0;

    task automatic check_known(input string phase);
        checks++;
        if ($isunknown(on_lv)) begin
            unknown++;
            $display("unknown: on_lv is %b at %0d ns, %s", on_lv, $time, phase);
        end
        checks++;
        if ($isunknown(vconn_fault_n_lv)) begin
            unknown++;
            $display("unknown: vconn_fault_n_lv is %b at %0d ns, %s", vconn_fault_n_lv, $time, phase);
        end
    endtask

    task automatic check_periods(input int periods, input string phase);
        repeat (periods) begin
            @(negedge clk);
            check_known(phase);
        end
    endtask

    initial begin
        // The reset falls at 1 ns rather than starting low, because a level
        // held from time zero gives the edge-triggered RTL no event.
        #1;
        rst_n = 1'b0;

        // reset with the clock unknown
        repeat (4) begin
            #(PERIOD / 4);
            check_known("reset, clock unknown");
        end

        // clock starts under reset
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = !clk;
        join_none
        check_periods(4, "reset, clock running");

        // flags settle with vconn_en still unknown, then the reset is released
        @(posedge clk);
        #(PERIOD / 4);
        trip_n = 1'b1;
        limit_n_lv = 1'b1;
        count = 8'd200;
        check_periods(3, "reset, flags settled");
        #(PERIOD / 4);
        vconn_en = 1'b1;
        check_periods(3, "reset, vconn_en high");
        #(PERIOD / 4);
        rst_n = 1'b1;
        check_periods(8, "running, vconn on");

        // first fault after reset, then its clearing
        #(PERIOD / 4);
        limit_n_lv = 1'b0;
        check_periods(60, "running, limited");
        #(PERIOD / 4);
        vconn_en = 1'b0;
        limit_n_lv = 1'b1;
        check_periods(8, "running, vconn off");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
