// ==== paidac_play.sv: plays a code file through the Paidac model ====

`timescale 1ps/1fs

module paidac_play;

    localparam longint FS_PER_PS = 1000;

    logic       clk  = 1'b0;
    logic [6:0] code = '0;
    real        outp;
    real        outn;

    // The model takes its file from +paidac_params; with none it stops, as this harness does.
    paidac #(.PARAMS("")) dac (
        .clk  (clk),
        .code (code),
        .outp (outp),
        .outn (outn)
    );

    // ---- Arguments -------------------------------------------------------------------------------------------------
    string  params_file;
    string  codes_file;
    string  out_file;
    longint period_ps;
    longint first_edge_ps;
    longint start_edge;
    longint periods;
    longint points;
    int     codes [$];

    function automatic longint integer_argument(string name);
        longint value;
        if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "paidac_play: give +%s=N", name);
        return value;
    endfunction

    function automatic string file_argument(string name);
        string value;
        if (!$value$plusargs({name, "=%s"}, value)) $fatal(1, "paidac_play: give +%s=FILE", name);
        return value;
    endfunction

    // ---- Code file -------------------------------------------------------------------------------------------------
    task automatic read_codes(string file);
        string line;
        int    number = 0;
        int    handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "%s: cannot open the code file", file);
        while ($fgets(line, handle) > 0) begin
            int value = 0;
            int last  = line.len();
            bit valid;
            number++;
            if (line.getc(0) == "#") continue;
            while (last > 0 && line.getc(last - 1) inside {"\n", "\r"}) last--;

            // Digits only, stopped at 128 so that no run of digits overflows
            valid = last > 0;
            for (int i = 0; i < last; i++) begin
                if (!(line.getc(i) inside {["0":"9"]}) || value > 127) valid = 0;
                else value = 10 * value + int'(line.getc(i)) - int'("0");
            end
            if (!valid || value > 127)
                $fatal(1, "%s:%0d: not a code 0 to 127: \"%s\"", file, number, line.substr(0, last - 1));
            codes.push_back(value);
        end
        $fclose(handle);
    endtask

    // ---- Time ------------------------------------------------------------------------------------------------------
    task automatic wait_until(longint instant_fs);
        #(real'(instant_fs) / real'(FS_PER_PS) - $realtime);
    endtask

    function automatic longint edge_fs(longint edge_index);
        return (first_edge_ps + edge_index * period_ps) * FS_PER_PS;
    endfunction

    // ---- Run -------------------------------------------------------------------------------------------------------
    initial begin
        params_file   = file_argument("paidac_params");
        codes_file    = file_argument("codes");
        out_file      = file_argument("out");
        period_ps     = integer_argument("period_ps");
        first_edge_ps = integer_argument("first_edge_ps");
        start_edge    = integer_argument("start");
        periods       = integer_argument("periods");
        points        = integer_argument("points");

        // Ranges
        if (period_ps <= 0) $fatal(1, "paidac_play: +period_ps=%0d is not positive", period_ps);
        if (periods <= 0)   $fatal(1, "paidac_play: +periods=%0d is not positive", periods);
        if (points <= 0)    $fatal(1, "paidac_play: +points=%0d is not positive", points);
        if (start_edge < 0) $fatal(1, "paidac_play: +start=%0d is negative", start_edge);
        if (2 * first_edge_ps < period_ps)
            $fatal(1, "paidac_play: +first_edge_ps=%0d leaves code 0 no half period before the first edge",
                   first_edge_ps);

        // The model ticks at the sample instants only if they lie on whole femtoseconds.
        if ((period_ps * FS_PER_PS) % points != 0)
            $fatal(1, "paidac_play: %0d points a period of %0d ps are not whole femtoseconds apart", points, period_ps);

        read_codes(codes_file);
        if (start_edge + periods > longint'(codes.size()))
            $fatal(1, "paidac_play: a record of %0d periods from edge %0d needs %0d codes, %s holds %0d", periods,
                   start_edge, start_edge + periods, codes_file, codes.size());

        // Before the first edge, when the model reads it
        dac.step_s = real'(period_ps) / real'(points) / 1.0e12;

        fork
            play();
            record();
        join_none
    end

    // Code k from half a period before edge k (code 0 from time 0), taken at edge k
    task automatic play();
        code = 7'(codes[0]);
        foreach (codes[k]) begin
            if (k > 0) begin
                wait_until(edge_fs(longint'(k)) - period_ps * FS_PER_PS / 2);
                clk  = 1'b0;
                code = 7'(codes[k]);
            end
            wait_until(edge_fs(longint'(k)));
            clk = 1'b1;
        end
    endtask

    // Each sample is read 1 fs after its instant, when the model's tick at that instant has published.
    task automatic record();
        longint instant_fs;
        int     handle = $fopen(out_file, "w");
        if (handle == 0) $fatal(1, "%s: cannot open the record for writing", out_file);
        $fwrite(handle, "# Generated by model/paidac_play.sv; do not edit. Codes %s, parameters %s, edges %0d to %0d, ",
                codes_file, params_file, start_edge, start_edge + periods - 1);
        $fwrite(handle, "%0d points a period. Columns: time_s outp_v outn_v\n", points);

        for (longint i = 0; i < periods * points; i++) begin
            instant_fs = edge_fs(start_edge) + i * period_ps * FS_PER_PS / points;
            wait_until(instant_fs + 1);

            // Published at the instant itself
            if (longint'(dac.published_ps * real'(FS_PER_PS)) != instant_fs)
                $fatal(1, "paidac_play: sample %0d at %0d fs: the model last published at %.3f fs", i, instant_fs,
                       dac.published_ps * real'(FS_PER_PS));

            $fwrite(handle, "%.12e %.12e %.12e\n", real'(instant_fs) * 1.0e-15, outp, outn);
        end

        $fclose(handle);
        $finish;
    endtask

endmodule
