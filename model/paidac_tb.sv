// ==== paidac_tb.sv: self-check of the Paidac model: DC levels, and the switching charge of one bit's steps ====

`timescale 1ps/1fs

module paidac_tb;

    localparam int  BITS        = 7;
    localparam real PERIOD_PS   = 12500.0;   // 80 MS/s
    localparam int  HOLD        = 20;        // periods a code
    localparam real TOLERANCE_V = 1e-6;
    localparam real STEP_PS     = 0.1;       // the model's publication tick here, and the areas' integration step
    localparam int  AREA_HOLD   = 2;         // periods integrated after a step: 12 of the slowest constant
    localparam real TOLERANCE   = 1e-3;      // an area's tolerance, relative to the largest of its terms

    logic       clk;
    logic [6:0] code;
    real        outp;
    real        outn;

    paidac #(.STEP_S(STEP_PS * 1e-12)) dac (
        .clk  (clk),
        .code (code),
        .outp (outp),
        .outn (outn)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD_PS / 2.0) clk = ~clk;
    end

    // ---- Parameters, read apart from the model ---------------------------------------------------------------------
    real load_ohm;
    real current_a     [BITS];
    real conductance_s [BITS];
    real tau_empty_s;
    real tau_per_unit_s;
    real tau_per_unit2_s;
    real steer_unit_vs;
    real toggle6_vs;
    real delay6_rise_s;
    real delay6_fall_s;

    task automatic read_parameters(string file);
        real   value [string];
        string line;
        string name;
        real   number;
        int    handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "%s: cannot open the parameter file", file);
        while ($fgets(line, handle) > 0) begin
            if ($sscanf(line, "%s %f", name, number) == 2 && name.getc(0) != "#") value[name] = number;
        end
        $fclose(handle);

        for (int i = 0; i < 8; i++) begin
            name = i == 0 ? "load_ohm" : i == 1 ? "tau_empty_s" : i == 2 ? "tau_per_unit_s"
                 : i == 3 ? "tau_per_unit2_s" : i == 4 ? "steer_unit_vs" : i == 5 ? "bit6_toggle_vs"
                 : i == 6 ? "bit6_delay_fall_s" : "bit6_delay_rise_s";
            if (!value.exists(name)) $fatal(1, "%s: parameter %s is missing", file, name);
        end
        load_ohm      = value["load_ohm"];
        tau_empty_s     = value["tau_empty_s"];
        tau_per_unit_s  = value["tau_per_unit_s"];
        tau_per_unit2_s = value["tau_per_unit2_s"];
        steer_unit_vs   = value["steer_unit_vs"];
        toggle6_vs      = value["bit6_toggle_vs"];
        delay6_fall_s   = value["bit6_delay_fall_s"];
        delay6_rise_s   = value["bit6_delay_rise_s"];
        for (int k = 0; k < BITS; k++) begin
            name = $sformatf("bit%0d_current_a", k);
            if (!value.exists(name)) $fatal(1, "%s: parameter %s is missing", file, name);
            current_a[k] = value[name];
            name = $sformatf("bit%0d_conductance_s", k);
            if (!value.exists(name)) $fatal(1, "%s: parameter %s is missing", file, name);
            conductance_s[k] = value[name];
        end
    endtask

    // ---- DC solution -----------------------------------------------------------------------------------------------
    function automatic real settled(logic [BITS-1:0] steered_here);
        real current     = 0.0;
        real conductance = 0.0;
        for (int k = 0; k < BITS; k++) begin
            if (steered_here[k]) begin
                current     += current_a[k];
                conductance += conductance_s[k];
            end
        end
        return load_ohm * current / (1.0 + load_ohm * conductance);
    endfunction

    function automatic real time_constant(int units);
        return tau_empty_s + tau_per_unit_s * units + tau_per_unit2_s * units * units;
    endfunction

    // ---- Areas -----------------------------------------------------------------------------------------------------
    // A step of bit 6 alone from `from_code` to `to_code` (one event, so every term is exact): from the clock edge on,
    // outp - outn less its final level has the area
    //   (P0 - P1) (d + tau_p) - (N0 - N1) (d + tau_n) + 64 (toggle_6 + s steer_unit)
    // where d is the bit's delay, tau_p and tau_n the outputs' constants after the step, s = +1 for the bit turning
    // on (its units to OUTP) and -1 for it turning off. The two steps' sum checks the toggle cost, their difference
    // the direction-dependent charge.
    function automatic real expected_area(logic [6:0] from_code, logic [6:0] to_code);
        bit  rise  = to_code > from_code;
        real d     = rise ? delay6_rise_s : delay6_fall_s;
        real p0    = settled(from_code);
        real p1    = settled(to_code);
        real n0    = settled(~from_code);
        real n1    = settled(~to_code);
        logic [6:0] off_code = ~to_code;
        real moved = 64.0 * (toggle6_vs + (rise ? steer_unit_vs : -steer_unit_vs));
        return (p0 - p1) * (d + time_constant(int'(to_code))) - (n0 - n1) * (d + time_constant(int'(off_code)))
               + moved;
    endfunction

    // Trapezoids of STEP_PS over AREA_HOLD periods from the clock edge that takes `to_code`, the model read half a
    // tick after each of its publications, then the rest of the hold
    task automatic measured_area(logic [6:0] to_code, output real area_vs);
        real final_v = settled(to_code) - settled(~to_code);
        real last_v;
        real now_v;
        area_vs = 0.0;
        @(negedge clk);
        code = to_code;
        @(posedge clk);
        #(STEP_PS / 2.0);
        last_v = outp - outn - final_v;
        repeat (int'(AREA_HOLD * PERIOD_PS / STEP_PS)) begin
            #(STEP_PS);
            now_v    = outp - outn - final_v;
            area_vs += 0.5 * (last_v + now_v) * STEP_PS * 1e-12;
            last_v   = now_v;
        end
        repeat (HOLD - AREA_HOLD) @(negedge clk);
    endtask

    // ---- Holds -----------------------------------------------------------------------------------------------------
    int codes [4] = '{0, 63, 64, 127};
    int step_from [2] = '{0, 64};   // bit 6 on, then off
    int step_to   [2] = '{64, 0};

    initial begin
        string file;
        real   expected_v;
        real   measured_v;
        int    misses;
        int    checks;

        if (!$value$plusargs("paidac_params=%s", file)) $fatal(1, "paidac_tb: give +paidac_params=FILE");
        misses = 0;
        checks = 0;
        code   = '0;

        foreach (codes[i]) begin
            @(negedge clk);
            code = 7'(codes[i]);
            repeat (HOLD) @(negedge clk);

            // The model has read the file at time 0, so a bad file has stopped the run before this.
            if (checks == 0) read_parameters(file);

            // End of hold, before the next code
            expected_v = settled(7'(codes[i])) - settled(~7'(codes[i]));
            measured_v = outp - outn;
            checks++;
            if (measured_v - expected_v <= TOLERANCE_V && expected_v - measured_v <= TOLERANCE_V) begin
                $display("PASS code %3d: outp-outn %.9f V, DC %.9f V", codes[i], measured_v, expected_v);
            end else begin
                $display("FAIL code %3d: outp-outn %.9f V, DC %.9f V, off by %.3g V", codes[i], measured_v,
                         expected_v, measured_v - expected_v);
                misses++;
            end
        end

        if (misses > 0) $fatal(1, "paidac_tb: %0d of %0d codes off their DC value", misses, checks);
        $display("paidac_tb: all %0d codes within %g V of their DC value", checks, TOLERANCE_V);

        // Bit 6 on and off again, from code 127's hold: to 0 first, settled
        @(negedge clk);
        code = '0;
        repeat (HOLD) @(negedge clk);
        foreach (step_to[i]) begin
            real scale;
            measured_v = 0.0;
            measured_area(7'(step_to[i]), measured_v);
            expected_v = expected_area(7'(step_from[i]), 7'(step_to[i]));
            scale = 64.0 * (toggle6_vs < 0 ? -toggle6_vs : toggle6_vs);
            scale = scale + 64.0 * (steer_unit_vs < 0 ? -steer_unit_vs : steer_unit_vs);
            if ((measured_v - expected_v) <= TOLERANCE * scale && (expected_v - measured_v) <= TOLERANCE * scale) begin
                $display("PASS step %0d to %0d: area %.6e V*s, expected %.6e V*s", step_from[i], step_to[i], measured_v,
                         expected_v);
            end else begin
                $display("FAIL step %0d to %0d: area %.6e V*s, expected %.6e V*s", step_from[i], step_to[i], measured_v,
                         expected_v);
                misses++;
            end
        end
        if (misses > 0) $fatal(1, "paidac_tb: %0d of 2 steps of bit 6 off their switching charge", misses);
        $display("paidac_tb: both steps of bit 6 within %g of their switching charge", TOLERANCE);
        $finish;
    end

endmodule
