`timescale 1ns / 1ps

module vconn_ctl_tb;

    localparam int PERIOD = 1000;
    localparam int BLANKING = 50;
    localparam int RANDOM_CASES = 200;
    localparam int DEPTH = 4096;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trip_n = 1'b1;
    logic [7:0] count = 8'd200;
    logic       vconn_en = 1'b0;
    logic       limit_n_lv = 1'b1;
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

    always #(PERIOD / 2) clk = !clk;

    // reference model
    // Every rising edge takes one sample of each input, and the outputs
    // after edge n follow the samples up to edge n - 2. A sample taken under
    // reset, or before the last reset, reads as idle: vconn_en low, no trip
    // and no limit.
    bit     enable_sample [0:DEPTH-1];
    bit     trip_sample [0:DEPTH-1];
    bit     limit_sample [0:DEPTH-1];
    longint edges = 0;
    longint cleared_through = 0;

    always @(posedge clk) begin
        edges = edges + 1;
        enable_sample[edges % DEPTH] = rst_n && (vconn_en === 1'b1);
        trip_sample[edges % DEPTH]   = rst_n && (trip_n === 1'b0);
        limit_sample[edges % DEPTH]  = rst_n && (limit_n_lv === 1'b0);
    end

    always @(negedge rst_n)
        cleared_through = edges;

    function automatic bit live(input longint index);
        return index > cleared_through && index > 0;
    endfunction

    // A fault stands after edge n when vconn_en was sampled high at every
    // edge of a stretch ending at n - 2, and limit_n_lv was sampled low at
    // BLANKING consecutive edges within that stretch.
    function automatic bit expected_fault();
        longint index;
        int     run;
        if (!rst_n)
            return 1'b0;
        run = 0;
        for (index = edges - 2; live(index) && enable_sample[index % DEPTH]; index--) begin
            if (edges - index > DEPTH - 4)
                $fatal(1, "vconn_en stayed high longer than the model's history of %0d edges", DEPTH);
            run = limit_sample[index % DEPTH] ? run + 1 : 0;
            if (run >= BLANKING)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    function automatic bit expected_on(input bit fault);
        longint index;
        index = edges - 2;
        return rst_n && live(index) && enable_sample[index % DEPTH] && !trip_sample[index % DEPTH] && !fault;
    endfunction

    // checks
    int    cases = 0;
    int    checks = 0;
    int    failures = 0;
    int    faults = 0;
    bit    was_fault = 1'b0;
    string label = "start";

    task automatic check_now();
        bit fault;
        bit on;
        fault = expected_fault();
        on = expected_on(fault);
        checks++;
        if (fault && !was_fault)
            faults++;
        was_fault = fault;
        if (on_lv !== on || vconn_fault_n_lv !== !fault) begin
            failures++;
            $display("mismatch: case %0d (%s) at %0d ns, on_lv %b, vconn_fault_n_lv %b, expected %b and %b",
                     cases, label, $time, on_lv, vconn_fault_n_lv, on, !fault);
        end
    endtask

    always @(negedge clk)
        check_now();

    // The blanking edge is also checked against the requirement directly, so
    // that the model cannot drift from it unnoticed.
    task automatic expect_fault(input bit fault);
        checks++;
        if (vconn_fault_n_lv !== !fault) begin
            failures++;
            $display("mismatch: case %0d (%s) at %0d ns, vconn_fault_n_lv %b, required %b",
                     cases, label, $time, vconn_fault_n_lv, !fault);
        end
    endtask

    // stimulus helpers
    // Inputs move a quarter period after a rising edge unless a case places
    // them elsewhere. Every case starts from idle with vconn_en low.
    task automatic wait_periods(input int periods);
        repeat (periods) @(posedge clk);
        #(PERIOD / 4);
    endtask

    task automatic start_case(input string name);
        label = name;
        cases++;
        vconn_en = 1'b0;
        trip_n = 1'b1;
        limit_n_lv = 1'b1;
        wait_periods(4);
    endtask

    task automatic reset_pulse(input time width);
        rst_n = 1'b0;
        #5;
        check_now();
        #(width);
        rst_n = 1'b1;
    endtask

    task automatic limit_for(input int periods);
        limit_n_lv = 1'b0;
        wait_periods(periods);
        limit_n_lv = 1'b1;
    endtask

    task automatic trip_for(input int periods);
        trip_n = 1'b0;
        wait_periods(periods);
        trip_n = 1'b1;
    endtask

    task automatic turn_on();
        vconn_en = 1'b1;
        wait_periods(10);
    endtask

    task automatic fault_now();
        turn_on();
        limit_for(BLANKING + 10);
        wait_periods(3);
        expect_fault(1'b1);
    endtask

    // directed cases
    task automatic limit_case(input int periods);
        start_case($sformatf("limit for %0d periods", periods));
        turn_on();
        limit_for(periods);
        wait_periods(3);
        expect_fault(periods >= BLANKING);
        wait_periods(20);
        expect_fault(periods >= BLANKING);
    endtask

    task automatic directed();
        start_case("idle");
        wait_periods(20);

        start_case("turn-on and off");
        turn_on();
        wait_periods(20);
        vconn_en = 1'b0;
        wait_periods(5);

        limit_case(1);
        limit_case(BLANKING - 1);
        limit_case(BLANKING);
        limit_case(BLANKING + 1);

        start_case("limit 49 periods, one high sample, 49 periods");
        turn_on();
        limit_for(BLANKING - 1);
        wait_periods(1);
        limit_for(BLANKING - 1);
        wait_periods(5);
        expect_fault(1'b0);

        start_case("limit 30 periods, then 50");
        turn_on();
        limit_for(30);
        wait_periods(2);
        limit_for(BLANKING);
        wait_periods(5);
        expect_fault(1'b1);

        start_case("limit high between edges keeps the count");
        turn_on();
        limit_n_lv = 1'b0;
        wait_periods(20);
        #(PERIOD / 4);
        limit_n_lv = 1'b1;
        #(PERIOD / 4);
        limit_n_lv = 1'b0;
        wait_periods(BLANKING - 20 + 3);
        limit_n_lv = 1'b1;
        wait_periods(3);
        expect_fault(1'b1);

        start_case("trip while on");
        turn_on();
        trip_for(10);
        wait_periods(10);

        start_case("trip and release while faulted");
        fault_now();
        trip_for(20);
        wait_periods(20);
        expect_fault(1'b1);
        vconn_en = 1'b0;
        wait_periods(5);
        expect_fault(1'b0);

        start_case("limit during a trip");
        turn_on();
        trip_n = 1'b0;
        wait_periods(5);
        limit_for(BLANKING + 5);
        wait_periods(5);
        trip_n = 1'b1;
        wait_periods(20);
        expect_fault(1'b1);

        start_case("no retry with vconn_en held high");
        fault_now();
        wait_periods(300);
        expect_fault(1'b1);

        start_case("vconn_en low for one period clears the fault");
        fault_now();
        vconn_en = 1'b0;
        wait_periods(1);
        vconn_en = 1'b1;
        wait_periods(10);
        expect_fault(1'b0);

        start_case("vconn_en pulse between edges keeps the fault");
        fault_now();
        @(posedge clk);
        #(PERIOD / 4);
        vconn_en = 1'b0;
        #(PERIOD / 2);
        vconn_en = 1'b1;
        wait_periods(10);
        expect_fault(1'b1);

        start_case("limit still low when vconn_en returns");
        fault_now();
        limit_n_lv = 1'b0;
        vconn_en = 1'b0;
        wait_periods(5);
        vconn_en = 1'b1;
        wait_periods(BLANKING + 5);
        limit_n_lv = 1'b1;
        wait_periods(5);
        expect_fault(1'b1);

        start_case("reset in the middle of a limit");
        turn_on();
        limit_n_lv = 1'b0;
        wait_periods(30);
        #(PERIOD / 3);
        reset_pulse(PERIOD / 5);
        wait_periods(30);
        limit_n_lv = 1'b1;
        wait_periods(5);
        expect_fault(1'b0);

        start_case("reset while faulted");
        fault_now();
        reset_pulse(2 * PERIOD);
        wait_periods(10);
        expect_fault(1'b0);

        start_case("reset across a rising edge while on");
        turn_on();
        wait_periods(2);
        #(PERIOD / 2);
        reset_pulse(PERIOD / 2);
        wait_periods(10);
    endtask

    // seeded random cases
    integer seed = 4242;

    function automatic int pick(input int span);
        return {$random(seed)} % span;
    endfunction

    // Each event holds for a random number of periods, often close to the
    // blanking time, and the next input moves anywhere in the period except
    // right at a rising edge. A reset is also released away from the edges.
    task automatic random_case(input int number);
        start_case($sformatf("random %0d", number));
        vconn_en = 1'b1;
        repeat (4 + pick(10)) begin
            if (pick(2) == 0)
                repeat (BLANKING - 5 + pick(10)) @(posedge clk);
            else
                repeat (1 + pick(20)) @(posedge clk);
            #(50 + pick(900));
            case (pick(16))
                0, 1, 2:    vconn_en = !vconn_en;
                3, 4, 5:    trip_n = !trip_n;
                15:         reset_pulse(PERIOD * pick(3) + pick(30) + 1);
                default:    limit_n_lv = !limit_n_lv;
            endcase
        end
        wait_periods(3);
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
        $display("faults = %0d", faults);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
