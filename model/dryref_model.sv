`timescale 1ns/1ps

module dryref_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    output logic       cal,
    output logic [4:0] trim,
    output logic       done,
    output real        vref,
    output real        vref_error
);

    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;
    localparam real CELSIUS_ZERO = 273.15;
    localparam real VREF_NOMINAL = 1.220;
    localparam int  SOLVE_ITERATIONS = 60;

    // unit npn13G2
    real is_a, nf, tnf_per_k, xti, eg_ev, tnom_c, temp_c;

    // arrays and resistors
    real n1, n2, beta1, beta2, xtb, r1_ohm, r2_ohm, rl1_ohm, rl2_ohm, ra_ohm, rb_ohm;
    real tc1_per_k, tc2_per_k2;

    // amplifier and trim
    real vos_v, vos_shift_v;
    real trim_offset_v [0:31];

    bit   loaded = 1'b0;
    logic cmp;

    dryref_cal logic_core (
        .clk   (clk),
        .rst_n (rst_n),
        .ready (ready),
        .cmp   (cmp),
        .cal   (cal),
        .trim  (trim),
        .done  (done)
    );

    function automatic real required(input string name);
        string text, rest;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "dryref_model: +%s is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "dryref_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    task automatic read_trim_table(input string path);
        int    file, count;
        string line, word, rest;
        real   value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dryref_model: cannot open trim table %s", path);
        count = 0;
        while ($fgets(line, file)) begin
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%f%s", value, rest) != 1 || value != value)
                $fatal(1, "dryref_model: %s: not a number: %s", path, line);
            if (count == 32)
                $fatal(1, "dryref_model: %s holds more than 32 values", path);
            trim_offset_v[count] = value;
            count++;
        end
        $fclose(file);
        if (count != 32)
            $fatal(1, "dryref_model: %s holds %0d values, not 32", path, count);
    endtask

    // each bit steers its current to one side of the load or the other
    task automatic read_trim_bits();
        real step [0:4];
        for (int i = 0; i < 5; i++)
            step[i] = required($sformatf("trim_bit%0d_v", i));
        for (int code = 0; code < 32; code++) begin
            trim_offset_v[code] = 0.0;
            for (int i = 0; i < 5; i++)
                trim_offset_v[code] += (code[i] ? 0.5 : -0.5) * step[i];
        end
    endtask

    function automatic real resistor(input real nominal, input real celsius);
        real delta;
        delta = celsius - tnom_c;
        return nominal * (1.0 + tc1_per_k * delta + tc2_per_k2 * delta * delta);
    endfunction

    function automatic real emission(input real celsius);
        return nf * (1.0 + tnf_per_k * (celsius - tnom_c));
    endfunction

    // VBIC temperature law of the kit's npn13G2: is scales as (rt^xti exp(eg (rt - 1) / vt))^(1 / nf)
    function automatic real vbe(input real emitter_current, input real celsius);
        real kelvin, ratio, vt, saturation;
        kelvin = celsius + CELSIUS_ZERO;
        ratio = kelvin / (tnom_c + CELSIUS_ZERO);
        vt = BOLTZMANN_OVER_Q * kelvin;
        saturation = is_a * ((ratio ** xti) * $exp(eg_ev * (ratio - 1.0) / vt)) ** (1.0 / nf);
        return emission(celsius) * vt * $ln(emitter_current / saturation);
    endfunction

    function automatic real current_gain(input real beta, input real celsius);
        return beta * ((celsius + CELSIUS_ZERO) / (tnom_c + CELSIUS_ZERO)) ** xtb;
    endfunction

    // closed-loop reference for an amplifier input v(inp) - v(inn) of input_v
    function automatic real reference(input real input_v, input real celsius);
        real nvt, r1, r2, rl1, rl2, ra, rb, emitter1, emitter2, ratio, i1, i2, previous, vbg, base;
        nvt = emission(celsius) * BOLTZMANN_OVER_Q * (celsius + CELSIUS_ZERO);
        r1 = resistor(r1_ohm, celsius);
        r2 = resistor(r2_ohm, celsius);
        rl1 = resistor(rl1_ohm, celsius);
        rl2 = resistor(rl2_ohm, celsius);
        ra = resistor(ra_ohm, celsius);
        rb = resistor(rb_ohm, celsius);

        // emitter current over collector current of each array
        emitter1 = 1.0 + 1.0 / current_gain(beta1, celsius);
        emitter2 = 1.0 + 1.0 / current_gain(beta2, celsius);

        // the loop holds i2 rl2 - i1 rl1 at input_v with the collector currents, which moves
        // their ratio by about input_v / (i1 rl1), and delta vbe of the two emitter currents
        // drives Q2's emitter current through r1
        ratio = rl2 / rl1 * emitter1 / emitter2;
        i2 = nvt * $ln(ratio * n2 / n1) / r1 / emitter2;
        previous = 0.0;
        for (int i = 0; i < SOLVE_ITERATIONS && i2 != previous; i++) begin
            previous = i2;
            ratio = (rl2 - input_v / i2) / rl1 * emitter1 / emitter2;
            if (!(ratio > 0.0))
                $fatal(1, "dryref_model: no Q1 current at an input of %g V", input_v);
            i2 = nvt * $ln(ratio * n2 / n1) / r1 / emitter2;
        end
        if (!(i2 > 0.0) || $abs(i2 - previous) > 1e-12 * i2)
            $fatal(1, "dryref_model: core did not settle at an input of %g V", input_v);
        i1 = (i2 * rl2 - input_v) / rl1;

        // both emitter currents in r2, and the base currents drawn from vbg through ra
        vbg = vbe(i1 * emitter1 / n1, celsius) + (i1 * emitter1 + i2 * emitter2) * r2;
        base = i1 * (emitter1 - 1.0) + i2 * (emitter2 - 1.0);
        return vbg * (1.0 + ra / rb) + base * ra;
    endfunction

    initial begin
        string path, source;
        bit    from_table, from_bits;

        is_a = required("is_a");
        nf = required("nf");
        tnf_per_k = required("tnf_per_k");
        xti = required("xti");
        eg_ev = required("eg_ev");
        tnom_c = required("tnom_c");
        temp_c = required("temp_c");
        n1 = required("n1");
        n2 = required("n2");
        beta1 = required("beta1");
        beta2 = required("beta2");
        xtb = required("xtb");
        r1_ohm = required("r1_ohm");
        r2_ohm = required("r2_ohm");
        rl1_ohm = required("rl1_ohm");
        rl2_ohm = required("rl2_ohm");
        ra_ohm = required("ra_ohm");
        rb_ohm = required("rb_ohm");
        tc1_per_k = required("tc1_per_k");
        tc2_per_k2 = required("tc2_per_k2");
        vos_v = required("vos_v");
        vos_shift_v = required("vos_shift_v");

        from_table = $value$plusargs("trim_table=%s", path);
        from_bits = $test$plusargs("trim_bit");
        if (from_table == from_bits)
            $fatal(1, "dryref_model: give either +trim_table or +trim_bit0_v to +trim_bit4_v");
        if (from_table) begin
            read_trim_table(path);
            source = path;
        end else begin
            read_trim_bits();
            source = "bit steps";
        end
        $display("dryref_model: trim from %s, code 0 at %0.4f mV, code 31 at %0.4f mV",
                 source, trim_offset_v[0] * 1e3, trim_offset_v[31] * 1e3);
        loaded = 1'b1;
    end

    // inputs shorted, so the comparator reads the sign of the offset with the trim's share
    always @(negedge clk)
        if (cal)
            cmp <= (vos_v + trim_offset_v[trim] < 0.0);

    // calibrating, the amplifier is off vref and the divider discharges it
    always @(loaded, cal, trim, vos_v, vos_shift_v, temp_c) begin
        if (!loaded || $isunknown(cal) || (cal === 1'b0 && $isunknown(trim)))
            vref = 0.0 / 0.0;
        else if (cal)
            vref = 0.0;
        else
            vref = reference(vos_v + vos_shift_v + trim_offset_v[trim], temp_c);
        vref_error = vref - VREF_NOMINAL;
    end

endmodule
