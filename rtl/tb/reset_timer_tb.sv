`timescale 1ns / 1ps

module reset_timer_tb;

    localparam int PERIOD = 1000;
    localparam int RANDOM_CASES = 300;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trip_n = 1'b1;
    logic [7:0] count = 8'd1;
    logic       released;
    logic       on_lv;
    logic       vconn_fault_n_lv;

    // the timer through the routed top, with VCONN held off
    amacc_logic dut (
        .clk              (clk),
        .rst_n            (rst_n),
        .trip_n           (trip_n),
        .count            (count),
        .vconn_en         (1'b0),
        .limit_n_lv       (1'b1),
        .released         (released),
        .on_lv            (on_lv),
        .vconn_fault_n_lv (vconn_fault_n_lv)
    );

    always #(PERIOD / 2) clk = !clk;

    // reference model
    // Release is expected after a rising edge when the trip flag was sampled
    // low at each of the `count` edges before the previous one, all of them
    // since the last reset. The latest sample is still in the synchronizer.
    bit      low_sample [0:511];
    longint  edges = 0;
    longint  cleared_through = 0;

    always @(posedge clk) begin
        edges = edges + 1;
        low_sample[edges % 512] = rst_n && (trip_n === 1'b0);
    end

    always @(negedge rst_n)
        cleared_through = edges;

    function automatic bit expected_release();
        int     periods;
        longint index;
        periods = (count == 8'd0) ? 256 : count;
        if (!rst_n)
            return 1'b0;
        for (index = edges - 2; index >= edges - 1 - periods; index--)
            if (index <= cleared_through || !low_sample[index % 512])
                return 1'b0;
        return 1'b1;
    endfunction

    // checks
    int    checks = 0;
    int    failures = 0;
    int    releases = 0;
    bit    was_expected = 1'b0;
    int    cases = 0;
    string label = "start";

    task automatic check_now();
        bit expected;
        expected = expected_release();
        checks++;
        if (expected && !was_expected)
            releases++;
        was_expected = expected;
        if (released !== expected) begin
            failures++;
            $display("mismatch: case %0d (%s) at %0d ns, count %0d, released %b, expected %b",
                     cases, label, $time, count, released, expected);
        end
    endtask

    always @(negedge clk)
        check_now();

    // stimulus helpers
    // Inputs move a quarter period after the rising edge unless a case
    // places them elsewhere. The count changes only once the trip flag has
    // been high for three edges, so that the timer is idle.
    task automatic start_case(input string name, input logic [7:0] periods);
        label = name;
        cases++;
        trip_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        count = periods;
        @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic wait_periods(input int periods);
        repeat (periods) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic trip_for(input int periods);
        trip_n = 1'b0;
        wait_periods(periods);
        trip_n = 1'b1;
    endtask

    task automatic reset_pulse(input time width);
        rst_n = 1'b0;
        #5;
        check_now();
        #(width);
        rst_n = 1'b1;
    endtask

    // directed cases
    task automatic release_after(input logic [7:0] periods);
        int span;
        span = (periods == 8'd0) ? 256 : periods;
        start_case($sformatf("count %0d", periods), periods);
        trip_for(span + 6);
        wait_periods(4);
    endtask

    // a short pulse across one rising edge is one sample
    task automatic short_trip_across_edge(input logic [7:0] periods);
        start_case($sformatf("short trip across an edge, count %0d", periods), periods);
        @(posedge clk);
        #(PERIOD / 2 + PERIOD / 4);
        trip_n = 1'b0;
        #(PERIOD / 2);
        trip_n = 1'b1;
        wait_periods(5);
    endtask

    task automatic directed();
        start_case("no trip", 8'd1);
        wait_periods(300);

        release_after(8'd0);
        release_after(8'd1);
        release_after(8'd2);
        release_after(8'd200);
        release_after(8'd255);

        // a pulse between two rising edges is never sampled
        start_case("short trip between edges", 8'd1);
        trip_n = 1'b0;
        #(PERIOD / 2);
        trip_n = 1'b1;
        wait_periods(5);

        short_trip_across_edge(8'd1);
        short_trip_across_edge(8'd2);

        start_case("trip ends one period before release", 8'd10);
        trip_for(9);
        wait_periods(15);

        start_case("trip ends at release", 8'd10);
        trip_for(10);
        wait_periods(15);

        start_case("trip ends one period after release", 8'd10);
        trip_for(11);
        wait_periods(15);

        start_case("trip ends long after release", 8'd10);
        trip_for(60);
        wait_periods(5);

        start_case("retrip after release", 8'd5);
        trip_for(8);
        wait_periods(1);
        trip_for(8);
        wait_periods(5);

        start_case("reset in the middle of a count", 8'd50);
        trip_n = 1'b0;
        wait_periods(20);
        #(PERIOD / 3);
        reset_pulse(PERIOD / 5);
        wait_periods(60);
        trip_n = 1'b1;
        wait_periods(5);

        start_case("reset while released", 8'd3);
        trip_n = 1'b0;
        wait_periods(8);
        reset_pulse(2 * PERIOD);
        wait_periods(8);
        trip_n = 1'b1;
        wait_periods(5);

        start_case("reset across a rising edge", 8'd4);
        trip_n = 1'b0;
        wait_periods(2);
        #(PERIOD / 2);
        reset_pulse(PERIOD / 2);
        wait_periods(10);
        trip_n = 1'b1;
        wait_periods(5);
    endtask

    // seeded random cases
    integer seed = 1729;

    function automatic int pick(input int span);
        return {$random(seed)} % span;
    endfunction

    task automatic random_case(input int number);
        logic [7:0] periods;
        int         span;
        int         low;

        if (pick(4) == 0)
            periods = pick(256);
        else
            periods = 1 + pick(8);
        span = (periods == 8'd0) ? 256 : periods;
        start_case($sformatf("random %0d", number), periods);

        // trip edges anywhere in the period except right at a rising edge
        @(posedge clk);
        #(pick(900) + 50);
        trip_n = 1'b0;
        low = pick(span + 8);
        if (pick(8) == 0) begin
            repeat (low / 2) @(posedge clk);
            #(pick(900) + 50);
            reset_pulse(pick(2 * PERIOD) + 1);
            repeat (low - low / 2) @(posedge clk);
        end else begin
            repeat (low) @(posedge clk);
        end
        #(pick(900) + 50);
        trip_n = 1'b1;
        wait_periods(pick(4) + 1);
    endtask

    initial begin
        #(PERIOD / 4);
        #(PERIOD);
        rst_n = 1'b1;

        directed();
        for (int number = 0; number < RANDOM_CASES; number++)
            random_case(number);
        wait_periods(4);

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("releases = %0d", releases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
