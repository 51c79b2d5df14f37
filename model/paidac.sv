// ==== paidac.sv: real-number model of the Paidac DAC ====

`timescale 1ps/1fs

module paidac #(
    parameter string PARAMS = "paidac.params",   // overridden by +paidac_params=FILE
    parameter real   STEP_S = 1e-12              // publication tick, s
) (
    input  logic       clk,
    input  logic [6:0] code,
    output real        outp,
    output real        outn
);

    localparam int  BITS     = 7;
    localparam real PS_PER_S = 1.0e12;

    typedef string words_t[$];

    // ---- Parameters ------------------------------------------------------------------------------------------------
    real load_ohm;
    real tau_empty_s;
    real tau_per_unit_s;
    real tau_per_unit2_s;
    real steer_unit_vs;              // direction-dependent switching charge, V*s a unit moving to OUTP
    real toggle_tau_s;               // constant of the toggle charge's drive into the outputs
    real current_a      [BITS];
    real conductance_s  [BITS];
    real delay_rise_s   [BITS];
    real delay_fall_s   [BITS];
    real toggle_vs      [BITS];      // toggle cost: direction-independent switching charge, V*s a unit

    // The player's period is a run-time argument, so it writes its tick here before the first clock edge.
    real step_s = STEP_S;

    // ---- State -----------------------------------------------------------------------------------------------------
    logic [BITS-1:0] latched;        // latch outputs
    logic [BITS-1:0] steered;        // switch states, 1: to OUTP
    int              edges;          // rising edges so far
    int              newest  [BITS]; // edge of each bit's last switching

    real start_s;                    // last event
    real start_p, start_n;           // output levels at start_s
    real drive_p, drive_n;           // toggle drives at start_s, V
    real final_p, final_n;           // levels the outputs relax towards
    real tau_p,   tau_n;             // output time constants
    /* verilator lint_off UNUSEDSIGNAL */  // only the player reads it, by a hierarchical name
    real published_ps;               // last publication
    /* verilator lint_on UNUSEDSIGNAL */

    // ---- Parameter file --------------------------------------------------------------------------------------------
    function automatic words_t split(string line);
        words_t words;
        string  word = "";
        for (int i = 0; i < line.len(); i++) begin
            byte character = line.getc(i);
            if (character inside {" ", "\t", "\n", "\r", "\f", "\v"}) begin
                if (word.len() > 0) words.push_back(word);
                word = "";
            end else begin
                word = {word, string'(character)};
            end
        end
        if (word.len() > 0) words.push_back(word);
        return words;
    endfunction

    function automatic string joined(words_t words);
        string line = words[0];
        for (int i = 1; i < words.size(); i++) line = {line, " ", words[i]};
        return line;
    endfunction

    // [+-] digits [. digits] [e [+-] digits], with at least one digit in the mantissa
    function automatic bit is_number(string text);
        int  i      = 0;
        int  digits = 0;
        if (i < text.len() && text.getc(i) inside {"+", "-"}) i++;
        while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin i++; digits++; end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && text.getc(i) inside {"e", "E"}) begin
            i++;
            digits = 0;
            if (i < text.len() && text.getc(i) inside {"+", "-"}) i++;
            while (i < text.len() && text.getc(i) inside {["0":"9"]}) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic words_t parameter_names();
        words_t names = '{"load_ohm", "tau_empty_s", "tau_per_unit_s", "tau_per_unit2_s", "steer_unit_vs",
                          "toggle_tau_s"};
        for (int k = 0; k < BITS; k++) begin
            names.push_back($sformatf("bit%0d_current_a", k));
            names.push_back($sformatf("bit%0d_conductance_s", k));
            names.push_back($sformatf("bit%0d_delay_rise_s", k));
            names.push_back($sformatf("bit%0d_delay_fall_s", k));
            names.push_back($sformatf("bit%0d_toggle_vs", k));
        end
        return names;
    endfunction

    task automatic read_parameters(string file);
        words_t names = parameter_names();
        bit     known   [string];
        real    value   [string];
        int     line_of [string];
        words_t words;
        string  line;
        int     handle;
        int     number = 0;
        real    least_conductance = 0.0;

        foreach (names[i]) known[names[i]] = 1;

        // Lines
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "%s: cannot open the parameter file", file);
        while ($fgets(line, handle) > 0) begin
            number++;
            words = split(line);
            if (words.size() == 0 || words[0].getc(0) == "#") continue;
            if (words.size() != 2)
                $fatal(1, "%s:%0d: not a `name value' line: %s", file, number, joined(words));
            if (!known.exists(words[0]))
                $fatal(1, "%s:%0d: unknown parameter %s", file, number, words[0]);
            if (value.exists(words[0]))
                $fatal(1, "%s:%0d: parameter %s repeated (first on line %0d)", file, number, words[0],
                       line_of[words[0]]);
            if (!is_number(words[1]))
                $fatal(1, "%s:%0d: parameter %s: %s is not a number", file, number, words[0], words[1]);
            value[words[0]]   = words[1].atoreal();
            line_of[words[0]] = number;
        end
        $fclose(handle);

        // Every name once
        foreach (names[i])
            if (!value.exists(names[i])) $fatal(1, "%s: parameter %s is missing", file, names[i]);

        // Values
        load_ohm       = value["load_ohm"];
        tau_empty_s    = value["tau_empty_s"];
        tau_per_unit_s = value["tau_per_unit_s"];
        tau_per_unit2_s = value["tau_per_unit2_s"];
        steer_unit_vs  = value["steer_unit_vs"];
        toggle_tau_s   = value["toggle_tau_s"];
        for (int k = 0; k < BITS; k++) begin
            current_a[k]      = value[$sformatf("bit%0d_current_a", k)];
            conductance_s[k]  = value[$sformatf("bit%0d_conductance_s", k)];
            delay_rise_s[k]   = value[$sformatf("bit%0d_delay_rise_s", k)];
            delay_fall_s[k]   = value[$sformatf("bit%0d_delay_fall_s", k)];
            toggle_vs[k]      = value[$sformatf("bit%0d_toggle_vs", k)];
        end

        // Ranges
        if (load_ohm <= 0.0)    $fatal(1, "%s: parameter load_ohm is %g, not positive", file, load_ohm);
        if (tau_empty_s <= 0.0) $fatal(1, "%s: parameter tau_empty_s is %g, not positive", file, tau_empty_s);
        if (toggle_tau_s <= 0.0) $fatal(1, "%s: parameter toggle_tau_s is %g, not positive", file, toggle_tau_s);
        for (int k = 0; k < BITS; k++) begin
            if (delay_rise_s[k] < 0.0)
                $fatal(1, "%s: parameter bit%0d_delay_rise_s is %g, negative", file, k, delay_rise_s[k]);
            if (delay_fall_s[k] < 0.0)
                $fatal(1, "%s: parameter bit%0d_delay_fall_s is %g, negative", file, k, delay_fall_s[k]);
            if (conductance_s[k] < 0.0) least_conductance += conductance_s[k];
        end

        // Every steering solvable
        for (int units = 0; units < 2 ** BITS; units++)
            if (time_constant(BITS'(units)) <= 0.0)
                $fatal(1, "%s: parameters tau_*_s leave %0d units a time constant of %g s, not positive",
                       file, units, time_constant(BITS'(units)));
        if (1.0 + load_ohm * least_conductance <= 0.0)
            $fatal(1, "%s: parameters bit*_conductance_s: the negative ones make 1 + load_ohm * G %g, not positive",
                   file, 1.0 + load_ohm * least_conductance);
    endtask

    // ---- Equations -------------------------------------------------------------------------------------------------
    // V_inf = R I / (1 + R G) over the bits steered to one output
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

    // tau = tau_empty + tau_per_unit n + tau_per_unit2 n^2, where n is the binary value of the steered bits
    function automatic real time_constant(logic [BITS-1:0] steered_here);
        real units = real'(steered_here);
        return tau_empty_s + tau_per_unit_s * units + tau_per_unit2_s * units * units;
    endfunction

    // Switching charge of bit k, n = 2^k units, moving to OUTP (s = +1) or to OUTN (s = -1), as differential areas:
    //   direction-dependent  A_s = s n steer_unit   (the same for every unit, so that the units of a major carry that
    //                                                move apart cancel but for one, as the transistors' do)
    //   toggle cost          A_t = n toggle_k       (the same whichever way the units move)
    function automatic real steer_charge(logic [2:0] k, logic value);
        real units = real'(1 << k);
        return value ? units * steer_unit_vs : -units * steer_unit_vs;
    endfunction

    function automatic real toggle_charge(logic [2:0] k);
        return real'(1 << k) * toggle_vs[k];
    endfunction

    // V(t) between events, exact, on one output: tau dV/dt = V_inf + u(t) - V, with the toggle drive
    // u(t) = u0 exp(-t / tq), tq = toggle_tau:
    //   V(t) = V_inf + (V0 - V_inf) exp(-t / tau) + u0 tq / (tq - tau) (exp(-t / tq) - exp(-t / tau))
    // and, where the two constants meet, its limit u0 (t / tau) exp(-t / tau).
    function automatic real level(real start, real final_level, real tau, real drive_v, real elapsed_s);
        real decay = $exp(-elapsed_s / tau);
        real driven;
        if (toggle_tau_s - tau < 1e-6 * tau && tau - toggle_tau_s < 1e-6 * tau)
            driven = drive_v * elapsed_s / tau * decay;
        else
            driven = drive_v * toggle_tau_s / (toggle_tau_s - tau) * ($exp(-elapsed_s / toggle_tau_s) - decay);
        return final_level + (start - final_level) * decay + driven;
    endfunction

    // u(t) = u0 exp(-t / toggle_tau)
    function automatic real drive(real start, real elapsed_s);
        return start * $exp(-elapsed_s / toggle_tau_s);
    endfunction

    function automatic real now_s();
        return $realtime / PS_PER_S;
    endfunction

    // ---- Events ----------------------------------------------------------------------------------------------------
    function automatic void aim_outputs();
        final_p = settled(steered);
        final_n = settled(~steered);
        tau_p   = time_constant(steered);
        tau_n   = time_constant(~steered);
    endfunction

    function automatic void advance(real instant_s);
        start_p = level(start_p, final_p, tau_p, drive_p, instant_s - start_s);
        start_n = level(start_n, final_n, tau_n, drive_n, instant_s - start_s);
        drive_p = drive(drive_p, instant_s - start_s);
        drive_n = drive(drive_n, instant_s - start_s);
        start_s = instant_s;
    endfunction

    function automatic void publish(real instant_s);
        outp         = level(start_p, final_p, tau_p, drive_p, instant_s - start_s);
        outn         = level(start_n, final_n, tau_n, drive_n, instant_s - start_s);
        published_ps = instant_s * PS_PER_S;
    endfunction

    task automatic switch_bit(logic [2:0] k, logic value, int edge_index, real delay_s);
        real area_vs;
        #(delay_s * PS_PER_S);

        // Rise and fall delays that differ by more than a clock period let a later edge's switching overtake an
        // earlier one; the overtaken one is dropped, so that the bit ends at the newest edge's value.
        if (edge_index < newest[k]) return;
        newest[k] = edge_index;
        if (steered[k] == value) return;

        // Old steering to now
        advance(now_s());

        // Move the bit
        steered[k] = value;
        aim_outputs();

        // Half of each area on each output. The direction-dependent charge kicks the level, which then decays with
        // the output's constant (area = kick x tau); the toggle charge starts a drive that decays with its own
        // constant through the output's pole (area = u0 x toggle_tau).
        area_vs  = steer_charge(k, value);
        start_p += area_vs / (2.0 * tau_p);
        start_n -= area_vs / (2.0 * tau_n);
        area_vs  = toggle_charge(k);
        drive_p += area_vs / (2.0 * toggle_tau_s);
        drive_n -= area_vs / (2.0 * toggle_tau_s);

        publish(now_s());
    endtask

    // ---- Start -----------------------------------------------------------------------------------------------------
    initial begin
        string file;
        file = PARAMS;
        void'($value$plusargs("paidac_params=%s", file));
        if (file.len() == 0) $fatal(1, "paidac: no parameter file: give +paidac_params=FILE");
        read_parameters(file);

        // Every bit to OUTN, settled
        latched = '0;
        steered = '0;
        edges   = 0;
        foreach (newest[k]) newest[k] = 0;
        aim_outputs();
        start_s = 0.0;
        start_p = final_p;
        start_n = final_n;
        drive_p = 0.0;
        drive_n = 0.0;
        publish(now_s());
    end

    // ---- Latch -----------------------------------------------------------------------------------------------------
    always @(posedge clk) begin
        edges <= edges + 1;
        for (int k = 0; k < BITS; k++) begin
            if (code[k] != latched[k]) begin
                fork
                    automatic logic [2:0] bit_index = 3'(k);
                    automatic logic       value      = code[k];
                    automatic int         edge_index = edges + 1;
                    automatic real        delay_s    = code[k] ? delay_rise_s[bit_index] : delay_fall_s[bit_index];
                    switch_bit(bit_index, value, edge_index, delay_s);
                join_none
            end
        end
        latched <= code;
    end

    // ---- Tick ------------------------------------------------------------------------------------------------------
    // Ticks are counted from the first rising edge, not added up, so that they stay on that edge's grid; before it
    // the outputs hold their settled start.
    initial begin
        real    origin_ps;
        longint count;
        @(posedge clk);
        if (step_s <= 0.0) $fatal(1, "paidac: the tick %g s is not positive", step_s);
        origin_ps = $realtime;
        count     = 0;
        forever begin
            #(origin_ps + real'(count) * step_s * PS_PER_S - $realtime);
            publish(now_s());
            count++;
        end
    end

endmodule
