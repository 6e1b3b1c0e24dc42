`timescale 1ns/1ps

module logic_tb;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam int  EDGE_LIMIT = 2000;
    localparam int  FIRST_DECISION = 4;
    localparam int  DONE_EDGE = FIRST_DECISION + 4;
    localparam int  STOPPED_PERIODS = 12;

    logic clk = 1'b0;
    logic rst_n;
    logic ready;
    bit   clock_running = 1'b1;
    wire  cal;
    wire  done;
    wire  [4:0] trim;
    real  vref;
    real  vref_error;

    int    failures = 0;
    int    unknown_outputs = 0;
    int    edge_count = 0;
    int    changes_while_stopped = 0;
    int    expect_shift = 0;
    string force_name = "";

    dryref_model model (
        .clk        (clk),
        .rst_n      (rst_n),
        .ready      (ready),
        .cal        (cal),
        .trim       (trim),
        .done       (done),
        .vref       (vref),
        .vref_error (vref_error)
    );

    always #(CLOCK_PERIOD / 2.0)
        if (clock_running)
            clk = ~clk;

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > EDGE_LIMIT) begin
            $display("FAIL: edge limit %0d reached", EDGE_LIMIT);
            failures++;
            summary();
        end
    end

    always @(cal, done, trim, vref)
        if (!clock_running)
            changes_while_stopped++;

    task automatic summary();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL: t=%0.1f us: %s (cal=%b done=%b trim=%b vref=%0.6f V)",
                     $realtime / 1000.0, message, cal, done, trim, vref);
        end
    endtask

    function automatic int count_unknown();
        logic [6:0] bits;
        int         count;
        bits = {done, cal, trim};
        count = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(bits[i]))
                count++;
        if (vref != vref)
            count++;
        if (vref_error != vref_error)
            count++;
        return count;
    endfunction

    // +force_unknown=NAME puts an unknown on that output for the first count only
    task automatic count_outputs(input string where, input bit first);
        int  count;
        bit  forced;
        real saved_vref, saved_error;
        #1;
        forced = first && force_name != "";
        saved_vref = model.vref;
        saved_error = model.vref_error;
        if (forced) begin
            if (force_name == "cal")
                force cal = 1'bx;
            else if (force_name == "done")
                force done = 1'bz;
            else if (force_name == "trim")
                force trim = 5'bx;
            else if (force_name == "vref")
                force model.vref = 0.0 / 0.0;
            else if (force_name == "vref_error")
                force model.vref_error = 0.0 / 0.0;
            else
                $fatal(1, "logic_tb: no output named %s", force_name);
            #1;
        end
        count = count_unknown();
        if (count != 0)
            $display("FAIL: t=%0.1f us: %0d unknown outputs %s", $realtime / 1000.0, count, where);
        unknown_outputs += count;

        // a released variable keeps the forced value until its next assignment, so it is put back
        if (forced) begin
            if (force_name == "cal")
                release cal;
            else if (force_name == "done")
                release done;
            else if (force_name == "trim")
                release trim;
            else if (force_name == "vref") begin
                release model.vref;
                model.vref = saved_vref;
            end else if (force_name == "vref_error") begin
                release model.vref_error;
                model.vref_error = saved_error;
            end
        end
    endtask

    task automatic sample_edge();
        @(posedge clk);
        #1;
    endtask

    task automatic set_ready(input logic value);
        @(negedge clk);
        ready <= value;
    endtask

    task automatic apply_reset();
        @(negedge clk);
        rst_n <= 1'b0;
        ready <= 1'b0;
        count_outputs("in reset", 1'b0);
        repeat (2) @(negedge clk);
        rst_n <= 1'b1;
        count_outputs("after reset", 1'b0);
        check(cal === 1'b1 && done === 1'b0 && trim === 5'd16 && vref == 0.0, "reset values");
    endtask

    // offset halfway between the target and the next code, or half a step past code 31
    task automatic aim_at(input int target);
        if (target < 31)
            model.vos_v = -(model.trim_offset_v[target] + model.trim_offset_v[target + 1]) / 2.0;
        else
            model.vos_v = -1.5 * model.trim_offset_v[31] + 0.5 * model.trim_offset_v[30];
    endtask

    // the residue lies between zero and one step below the null, so vref lies above it
    task automatic check_result(input int target, input string label);
        int  expected, step_code;
        real low, high;
        expected = target + expect_shift;
        check(!$isunknown(trim) && int'(trim) == expected,
              $sformatf("%s: code %0d, expected %0d", label, trim, expected));
        step_code = (target < 31) ? target : 30;
        low = model.reference(model.vos_shift_v, model.temp_c);
        high = model.reference(model.vos_shift_v - (model.trim_offset_v[step_code + 1]
                                                    - model.trim_offset_v[step_code]), model.temp_c);
        check(vref >= low && vref <= high,
              $sformatf("%s: vref %0.6f V outside %0.6f to %0.6f V", label, vref, low, high));
        check($abs(vref_error - (vref - 1.220)) < 1e-12,
              $sformatf("%s: vref_error %0.6f V", label, vref_error));
    endtask

    // edge 0 is the first rising edge at which ready is seen high
    task automatic walk(input int target, input int first, input int last, input string label);
        for (int e = first; e <= last; e++) begin
            sample_edge();
            if (e < FIRST_DECISION)
                check(cal === 1'b1 && done === 1'b0 && trim === 5'd16,
                      $sformatf("%s: waiting at code 16, edge %0d", label, e));
            else if (e < DONE_EDGE)
                check(cal === 1'b1 && done === 1'b0,
                      $sformatf("%s: deciding at edge %0d", label, e));
            else begin
                check(cal === 1'b0 && done === 1'b1, $sformatf("%s: done at edge %0d", label, e));
                check_result(target, label);
            end
        end
    endtask

    task automatic check_hold(input string label);
        logic [4:0] code;
        real        level;
        code = trim;
        level = vref;
        for (int i = 0; i < 3; i++) begin
            set_ready(i[0]);
            sample_edge();
            check(cal === 1'b0 && done === 1'b1 && trim === code && vref == level,
                  $sformatf("%s: hold after done, edge %0d", label, i));
        end
    endtask

    // called just after a rising edge
    task automatic stop_clock(input logic level, input string label);
        logic [4:0] code;
        real        stopped_vref;
        if (!level)
            @(negedge clk);
        #(CLOCK_PERIOD / 4.0);
        clock_running = 1'b0;
        code = trim;
        stopped_vref = vref;
        changes_while_stopped = 0;
        #(STOPPED_PERIODS * CLOCK_PERIOD);
        check(changes_while_stopped == 0 && trim === code && vref == stopped_vref && cal === 1'b1,
              $sformatf("%s: %0d output changes while the clock stood %b", label,
                        changes_while_stopped, level));
        clock_running = 1'b1;
    endtask

    // the offsets are aimed on the assumption that the trim rises with the code
    task automatic check_trim_rises();
        for (int code = 1; code < 32; code++)
            check(model.trim_offset_v[code] > model.trim_offset_v[code - 1],
                  $sformatf("trim offset rises from code %0d to %0d", code - 1, code));
    endtask

    // compared with an independent solve by tests/logic_test.tcl
    task automatic print_probes();
        real temperatures [0:2];
        real inputs [0:2];
        temperatures = '{-40.0, 27.0, 85.0};
        inputs = '{-5e-3, 0.0, 5e-3};
        for (int t = 0; t < 3; t++)
            for (int i = 0; i < 3; i++)
                $display("probe input_mv=%0.1f temp_c=%0.1f vref_v=%0.9f", inputs[i] * 1e3,
                         temperatures[t], model.reference(inputs[i], temperatures[t]));
    endtask

    initial begin
        if ($value$plusargs("expect_shift=%d", expect_shift))
            $display("logic_tb: expected codes shifted by %0d", expect_shift);
        if ($value$plusargs("force_unknown=%s", force_name))
            $display("logic_tb: %s forced unknown in the first reset", force_name);
        rst_n = 1'b1;
        ready = 1'bx;

        // reset alone defines every output
        #1 rst_n = 1'b0;
        count_outputs("in reset before a clock edge", 1'b1);
        repeat (2) sample_edge();
        count_outputs("in reset with the clock running", 1'b0);
        @(negedge clk);
        ready <= 1'b0;
        rst_n <= 1'b1;
        count_outputs("after reset release", 1'b0);
        check(cal === 1'b1 && done === 1'b0 && trim === 5'd16 && vref == 0.0,
              "reset values, first reset");

        check_trim_rises();
        print_probes();

        // every code as the answer
        for (int target = 0; target < 32; target++) begin
            string label;
            label = $sformatf("target %0d", target);
            aim_at(target);
            apply_reset();
            set_ready(1'b1);
            walk(target, 0, DONE_EDGE, label);
            check_hold(label);
        end

        // reset while deciding
        aim_at(26);
        apply_reset();
        set_ready(1'b1);
        walk(26, 0, FIRST_DECISION + 2, "reset while deciding");
        #(CLOCK_PERIOD / 4.0) rst_n = 1'b0;
        count_outputs("reset while deciding", 1'b0);
        check(cal === 1'b1 && done === 1'b0 && trim === 5'd16 && vref == 0.0,
              "asynchronous reset while deciding");
        @(negedge clk) rst_n <= 1'b1;
        count_outputs("after reset while deciding", 1'b0);
        walk(26, 0, DONE_EDGE, "search after reset while deciding");

        // ready drop while deciding
        aim_at(9);
        apply_reset();
        set_ready(1'b1);
        walk(9, 0, FIRST_DECISION + 1, "ready drop");
        check(trim !== 5'd16, "ready drop: two decisions taken");
        set_ready(1'b0);
        repeat (3) begin
            sample_edge();
            check(cal === 1'b1 && done === 1'b0 && trim === 5'd16, "ready low: back at code 16");
        end
        set_ready(1'b1);
        walk(9, 0, DONE_EDGE, "search after ready returns");

        // clock stopped low, then high
        aim_at(5);
        apply_reset();
        set_ready(1'b1);
        walk(5, 0, FIRST_DECISION + 1, "clock stopped low");
        stop_clock(1'b0, "clock stopped low");
        walk(5, FIRST_DECISION + 2, DONE_EDGE, "clock stopped low");

        aim_at(22);
        apply_reset();
        set_ready(1'b1);
        walk(22, 0, FIRST_DECISION + 2, "clock stopped high");
        stop_clock(1'b1, "clock stopped high");
        walk(22, FIRST_DECISION + 3, DONE_EDGE, "clock stopped high");

        summary();
    end

endmodule
