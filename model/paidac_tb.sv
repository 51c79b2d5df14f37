// ==== paidac_tb.sv: DC self-check of the Paidac model ====

`timescale 1ps/1fs

module paidac_tb;

    localparam int  BITS        = 7;
    localparam real PERIOD_PS   = 12500.0;   // 80 MS/s
    localparam int  HOLD        = 20;        // periods a code
    localparam real TOLERANCE_V = 1e-6;

    logic       clk;
    logic [6:0] code;
    real        outp;
    real        outn;

    paidac dac (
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

        if (!value.exists("load_ohm")) $fatal(1, "%s: parameter load_ohm is missing", file);
        load_ohm = value["load_ohm"];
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

    // ---- Holds -----------------------------------------------------------------------------------------------------
    int codes [4] = '{0, 63, 64, 127};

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
        $finish;
    end

endmodule
