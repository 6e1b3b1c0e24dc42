`timescale 1ns/1ps

module modeltc_tb;

    localparam int EDGE_LIMIT = 100;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic ready = 1'b0;
    logic cal, done;
    logic [4:0] trim;
    real vref, vref_error;

    dryref_model dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .ready      (ready),
        .cal        (cal),
        .trim       (trim),
        .done       (done),
        .vref       (vref),
        .vref_error (vref_error)
    );

    // 100 kHz
    always #5000 clk = ~clk;

    initial begin
        string path, line, rest;
        int    file, rows, edges;
        real   celsius, input_v;

        if (!$value$plusargs("loop_table=%s", path))
            $fatal(1, "modeltc_tb: +loop_table is missing");

        #12000 rst_n = 1'b1;
        ready = 1'b1;
        edges = 0;
        while (done !== 1'b1) begin
            @(posedge clk);
            edges++;
            if (edges > EDGE_LIMIT)
                $fatal(1, "modeltc_tb: no done within %0d edges", EDGE_LIMIT);
        end
        @(negedge clk);

        // the transistors' closed-loop input at each temperature is the model's vos, so the
        // trim's share, already in that input, is given as zero steps
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "modeltc_tb: cannot open %s", path);
        rows = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%f %f%s", celsius, input_v, rest) != 2)
                $fatal(1, "modeltc_tb: %s: not two numbers: %s", path, line);
            dut.temp_c = celsius;
            dut.vos_v = input_v;
            #1;
            if (vref != vref)
                $fatal(1, "modeltc_tb: vref is not a number at %0.1f C", celsius);
            $display("model temp_c=%0.3f input_v=%0.6e vref_v=%0.9f", celsius, input_v, vref);
            rows++;
        end
        $fclose(file);
        $display("model rows=%0d code=%0d", rows, trim);
        $finish;
    end

endmodule
