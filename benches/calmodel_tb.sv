`timescale 1ns/1ps

module calmodel_tb;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam int  EDGE_LIMIT = 200;
    localparam int  BISECTIONS = 80;
    localparam int  FIT_PASSES = 12;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ready = 1'b0;
    wire  cal;
    wire  done;
    wire  [4:0] trim;
    real  vref;
    real  vref_error;

    real loop_input_v, loop_vref_v, loop_weight, load_nominal, low, high, middle, weight;
    int  edge_count = 0;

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

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    always @(posedge clk) begin
        edge_count++;
        if (edge_count > EDGE_LIMIT)
            $fatal(1, "calmodel_tb: no done within %0d edges", EDGE_LIMIT);
    end

    function automatic real required(input string name);
        string text, rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "calmodel_tb: +%s is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "calmodel_tb: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real loop_vref(input real units);
        model.n2 = units;
        return model.reference(loop_input_v, model.temp_c);
    endfunction

    initial begin
        loop_input_v = required("loop_input_v");
        loop_vref_v = required("loop_vref_v");
        loop_weight = required("loop_weight");
        #1;
        load_nominal = model.rl1_ohm;

        // the sample's vref at code 16 sets Q2's effective unit count, which carries the array
        // and resistor mismatch that the calibration cannot see, and its weight sets the loads'
        // scale, through the drop i1 rl1 that an input moves the collector ratio against
        for (int pass = 0; pass < FIT_PASSES; pass++) begin
            low = model.n2 / 4.0;
            high = model.n2 * 4.0;
            if (!(loop_vref(low) < loop_vref_v && loop_vref(high) > loop_vref_v))
                $fatal(1, "calmodel_tb: no Q2 unit count between %g and %g gives vref %g V",
                       low, high, loop_vref_v);
            for (int i = 0; i < BISECTIONS; i++) begin
                middle = 0.5 * (low + high);
                if (loop_vref(middle) < loop_vref_v)
                    low = middle;
                else
                    high = middle;
            end
            model.n2 = 0.5 * (low + high);
            weight = (model.reference(loop_input_v + 1e-4, model.temp_c)
                      - model.reference(loop_input_v - 1e-4, model.temp_c)) / 2e-4;
            model.rl1_ohm = model.rl1_ohm * weight / loop_weight;
            model.rl2_ohm = model.rl2_ohm * weight / loop_weight;
        end
        if ($abs(weight / loop_weight - 1.0) > 1e-4 || $abs(loop_vref(model.n2) - loop_vref_v) > 1e-7)
            $fatal(1, "calmodel_tb: the fit did not settle (weight %g against %g)", weight, loop_weight);

        // power-up: reset released, then ready
        #(2 * CLOCK_PERIOD) rst_n = 1'b1;
        #(2 * CLOCK_PERIOD) ready = 1'b1;
        wait (done === 1'b1);
        #(CLOCK_PERIOD);

        $display("model_units = %0.6f", model.n2);
        $display("model_load_scale = %0.6f", model.rl1_ohm / load_nominal);
        $display("model_weight = %0.6f", weight);
        $display("model_code = %0d", trim);
        $display("cal_error_mv = %0.6f", vref_error * 1e3);
        $finish(0);
    end

endmodule
