`timescale 1ns/1ps

module dryref_cal_tb;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam int  EDGE_LIMIT = 20000;
    localparam int  FIRST_DECISION = 4;
    localparam int  DONE_EDGE = FIRST_DECISION + 4;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ready;
    logic       cmp;
    wire        cal;
    wire        done;
    wire  [4:0] trim;

    int  passed = 0;
    int  failed = 0;
    int  unknown_outputs = 0;
    int  edge_count = 0;
    real threshold = 0.0;
    bit  comparator_on = 1'b0;

    dryref_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .cmp   (cmp),
        .cal   (cal),
        .trim  (trim),
        .done  (done)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > EDGE_LIMIT) begin
            $display("FAIL: edge limit %0d reached", EDGE_LIMIT);
            failed++;
            summary();
        end
    end

    // behavioural comparator, latched on the falling edge like the analog one
    always @(negedge clk)
        if (comparator_on)
            cmp <= (real'(trim) <= threshold);

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: t=%0.1f us: %s (cal=%b done=%b trim=%b)",
                     $realtime / 1000.0, message, cal, done, trim);
        end
    endtask

    task automatic summary();
        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    function automatic int count_unknown();
        logic [6:0] outputs;
        int         count;
        outputs = {done, cal, trim};
        count = 0;
        for (int i = 0; i < 7; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                count++;
        return count;
    endfunction

    // largest code the comparator accepts, which is what a correct search returns
    function automatic logic [4:0] expected_code(input real level);
        logic [4:0] code;
        code = 5'd0;
        for (int c = 0; c < 32; c++)
            if (real'(c) <= level)
                code = 5'(c);
        return code;
    endfunction

    task automatic sample_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic set_inputs(input logic ready_value);
        @(negedge clk);
        ready <= ready_value;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n <= 1'b0;
        ready <= 1'b0;
        repeat (2) @(negedge clk);
        rst_n <= 1'b1;
        #1;
        check(cal === 1'b1 && done === 1'b0 && trim === 5'b10000,
              "reset values");
    endtask

    task automatic expect_waiting(input string where);
        check(cal === 1'b1 && done === 1'b0 && trim === 5'b10000,
              {"waiting ", where});
    endtask

    // ready is raised before this task and stays high, edge 0 is where it is first seen
    task automatic run_to_done(input logic [4:0] expected, input string label);
        for (int e = 0; e <= DONE_EDGE; e++) begin
            sample_edge();
            if (e < FIRST_DECISION)
                expect_waiting($sformatf("%s edge %0d", label, e));
            else if (e < DONE_EDGE)
                check(cal === 1'b1 && done === 1'b0,
                      $sformatf("%s deciding at edge %0d", label, e));
            else begin
                check(cal === 1'b0 && done === 1'b1,
                      $sformatf("%s done at edge %0d", label, e));
                check(trim === expected,
                      $sformatf("%s final code %0d, expected %0d",
                                label, trim, expected));
            end
        end
    endtask

    task automatic check_hold(input string label);
        logic [4:0] final_trim;
        final_trim = trim;
        comparator_on = 1'b0;
        for (int i = 0; i < 6; i++) begin
            @(negedge clk);
            ready <= i[0];
            cmp <= i[1];
            sample_edge();
            check(cal === 1'b0 && done === 1'b1 && trim === final_trim,
                  $sformatf("%s hold after done, step %0d", label, i));
        end
        comparator_on = 1'b1;
    endtask

    task automatic sweep(input real offset);
        for (int target = 0; target < 32; target++) begin
            string label;
            label = $sformatf("target %0d offset %0.1f", target, offset);
            threshold = real'(target) + offset;
            apply_reset();
            repeat (2) sample_edge();
            expect_waiting({label, " before ready"});
            set_inputs(1'b1);
            run_to_done(expected_code(threshold), label);
            check_hold(label);
        end
    endtask

    initial begin
        rst_n = 1'b1;
        ready = 1'bx;
        cmp = 1'bx;

        // reset alone must define every output, inputs left unknown
        #1 rst_n = 1'b0;
        #1;
        unknown_outputs += count_unknown();
        check(count_unknown() == 0, "outputs known in reset before a clock edge");
        repeat (3) sample_edge();
        unknown_outputs += count_unknown();
        check(count_unknown() == 0, "outputs known in reset with clock running");
        check(cal === 1'b1 && done === 1'b0 && trim === 5'b10000,
              "reset values with unknown inputs");
        @(negedge clk);
        ready <= 1'b0;
        cmp <= 1'b0;
        rst_n <= 1'b1;
        sample_edge();
        unknown_outputs += count_unknown();
        check(count_unknown() == 0, "outputs known after reset release");
        comparator_on = 1'b1;

        // code sweeps
        sweep(0.6);
        sweep(-2.3);
        sweep(3.5);

        // ready drop while waiting
        threshold = 11.6;
        apply_reset();
        set_inputs(1'b1);
        repeat (3) sample_edge();
        expect_waiting("before drop in wait");
        set_inputs(1'b0);
        sample_edge();
        expect_waiting("ready dropped in wait");
        repeat (5) sample_edge();
        expect_waiting("ready low after drop in wait");
        set_inputs(1'b1);
        run_to_done(5'd11, "restart after drop in wait");

        // ready drop while deciding
        threshold = 20.6;
        apply_reset();
        set_inputs(1'b1);
        repeat (FIRST_DECISION + 2) sample_edge();
        check(cal === 1'b1 && done === 1'b0 && trim !== 5'b10000,
              "two decisions taken before drop");
        set_inputs(1'b0);
        sample_edge();
        expect_waiting("ready dropped while deciding");
        sample_edge();
        expect_waiting("ready low after drop while deciding");
        set_inputs(1'b1);
        run_to_done(5'd20, "restart after drop while deciding");

        // ready drop at the last decision
        threshold = 7.6;
        apply_reset();
        set_inputs(1'b1);
        repeat (DONE_EDGE) sample_edge();
        set_inputs(1'b0);
        sample_edge();
        expect_waiting("ready dropped at last decision");
        set_inputs(1'b1);
        run_to_done(5'd7, "restart after drop at last decision");

        // reset in the middle of a search
        threshold = 26.6;
        set_inputs(1'b0);
        apply_reset();
        set_inputs(1'b1);
        repeat (FIRST_DECISION + 3) sample_edge();
        #(CLOCK_PERIOD / 4.0) rst_n = 1'b0;
        #1;
        check(cal === 1'b1 && done === 1'b0 && trim === 5'b10000,
              "asynchronous reset while deciding");
        @(negedge clk) rst_n <= 1'b1;
        run_to_done(5'd26, "search after reset while deciding");

        // reset after done
        apply_reset();
        set_inputs(1'b1);
        run_to_done(5'd26, "search after reset from done");

        summary();
    end

endmodule
