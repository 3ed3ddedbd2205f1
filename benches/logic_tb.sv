// ==========================================================================
//  logic_tb.sv
//  Self-test logic around the real-number model of the macro
// ==========================================================================

`timescale 1ns / 1fs

module logic_tb;

    // ======================================================================
    //  Macro, logic and reference
    // ======================================================================

    localparam real REF_PERIOD = 20.0;     // 50 MHz
    localparam real BAND_LOW   = 59.0e9;
    localparam real BAND_HIGH  = 63.0e9;

    real  vdd         = 1.2;
    real  vddt        = 2.5;
    real  vtune       = 0.6;
    real  temperature = 27.0;
    bit   en          = 1'b0;
    bit   test        = 1'b0;
    logic [1:0] trim  = 2'd0;
    real  f_lo, a_tank, a_lo, amp;
    logic divout, ampok;

    logic        clkref = 1'b0;
    bit          ref_on = 1'b1;
    logic        runt   = 1'b0;
    logic [1:0]  win    = 2'd0;
    logic [13:0] limlo  = 14'd0;
    logic [13:0] limhi  = 14'd0;
    logic [13:0] count;
    logic        valid;
    logic        pass;

    wire clkdiv = divout | runt;
    wire enable = en & test;

    // A stopped reference finishes its high phase and stays low.
    always #(REF_PERIOD / 2.0)
        if (ref_on || clkref) clkref = ~clkref;

    drumlo_model model (
        .vdd    (vdd),
        .vddt   (vddt),
        .vtune  (vtune),
        .temp   (temperature),
        .en     (en),
        .test   (test),
        .trim   (trim),
        .f_lo   (f_lo),
        .a_tank (a_tank),
        .a_lo   (a_lo),
        .divout (divout),
        .amp    (amp),
        .ampok  (ampok)
    );

    selftest dut (
        .clkdiv (clkdiv),
        .ampok  (ampok),
        .clkref (clkref),
        .enable (enable),
        .win    (win),
        .limlo  (limlo),
        .limhi  (limhi),
        .count  (count),
        .valid  (valid),
        .pass   (pass)
    );

    // ======================================================================
    //  Helpers
    // ======================================================================

    int failures       = 0;
    int reset_unknowns = 0;

    task automatic check(input bit ok, input string text);
        if (!ok) failures++;
        $display("%-4s  %s", ok ? "ok" : "FAIL", text);
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    function automatic int window_cycles(input logic [1:0] code);
        return 2 << (3 * code);
    endfunction

    // Divided edges that one window holds at the model's own frequency
    function automatic real edges(input real frequency, input logic [1:0] code);
        return frequency * window_cycles(code) * REF_PERIOD * 1.0e-9 / 256.0;
    endfunction

    // Limits that pass 59 to 63 GHz whichever way a count rounds
    function automatic int band_low(input logic [1:0] code);
        return $rtoi($ceil(edges(BAND_LOW, code))) - 1;
    endfunction

    function automatic int band_high(input logic [1:0] code);
        return $rtoi($floor(edges(BAND_HIGH, code))) + 1;
    endfunction

    // Icarus 13 reports $isunknown of a concatenation as true with every bit
    // known, so the bits are tested one at a time.
    function automatic int unknown_bits();
        logic [15:0] outputs;
        int          n = 0;
        outputs = {count, valid, pass};
        for (int i = 0; i < 16; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) n++;
        return n;
    endfunction

    // ======================================================================
    //  Monitor
    // ======================================================================
    // The outputs are read at every falling reference edge. PASS must be
    // the verdict on the previous cycle's COUNT, VALID and AMPOK, and must
    // fall with VALID; it is compared once AMPOK has been steady for four
    // cycles, which covers its synchroniser.

    real enabled_at     = 0.0;
    real ampok_changed  = 0.0;
    real expected_count = 0.0;
    bit  track_count    = 1'b0;

    int  ref_edges   = 0;
    int  samples     = 0;
    int  valid_high  = 0;
    int  valid_falls = 0;
    int  pass_high   = 0;
    int  pass_errors = 0;
    int  unknowns    = 0;
    int  count_low   = 16383;
    int  count_high  = 0;
    int  first_count = -1;
    int  valid_edge  = -1;
    real valid_time  = 0.0;
    real error_max   = 0.0;

    logic        last_valid = 1'b0;
    logic        last_ampok = 1'b0;
    logic [13:0] last_count = '0;

    always @(ampok) ampok_changed = $realtime;

    always @(posedge clkref)
        if (enable) ref_edges++;

    always @(negedge clkref) begin
        logic wanted;
        samples++;
        unknowns += unknown_bits();
        if (valid === 1'b1) begin
            valid_high++;
            if (count < count_low)  count_low  = count;
            if (count > count_high) count_high = count;
            if (first_count < 0) begin
                first_count = count;
                valid_edge  = ref_edges;
                valid_time  = $realtime;
            end
            if (track_count && magnitude(count - expected_count) > error_max)
                error_max = magnitude(count - expected_count);
        end
        if (last_valid === 1'b1 && valid !== 1'b1) valid_falls++;
        if (pass === 1'b1) pass_high++;
        wanted = valid && last_valid && last_ampok
              && last_count >= limlo && last_count <= limhi;
        if ($realtime - ampok_changed > 4.0 * REF_PERIOD && pass !== wanted)
            pass_errors++;
        last_valid = valid;
        last_ampok = ampok;
        last_count = count;
    end

    task automatic clear_counts();
        samples     = 0;
        valid_high  = 0;
        valid_falls = 0;
        pass_high   = 0;
        pass_errors = 0;
        unknowns    = 0;
        count_low   = 16383;
        count_high  = 0;
        first_count = -1;
        valid_edge  = -1;
        error_max   = 0.0;
    endtask

    task automatic observe(input int cycles);
        repeat (cycles) @(negedge clkref);
        #0.001;
    endtask

    // Waits up to a number of reference cycles for VALID
    task automatic await_valid(input int cycles);
        for (int i = 0; i < cycles && valid !== 1'b1; i++)
            @(negedge clkref);
        #0.001;
    endtask

    // ======================================================================
    //  Stimulus
    // ======================================================================

    // ENABLE rises 3.7 ns after a reference edge, with EN and TEST together
    task automatic restart(input logic [1:0] code, input int low, input int high);
        en   = 1'b0;
        test = 1'b0;
        #50;
        win   = code;
        limlo = low;
        limhi = high;
        @(posedge clkref);
        #3.7;
        ref_edges  = 0;
        enabled_at = $realtime;
        clear_counts();
        en   = 1'b1;
        test = 1'b1;
    endtask

    // Bisection on VTUNE for every trim code, with the test path off. The
    // code that puts VTUNE nearest mid-range is kept.
    real tuned_f     [3];
    real tuned_vtune [3];
    bit  [1:0] tuned_trim [3];
    bit  tuned_ok    [3];

    task automatic tune(input real target, output bit ok, output logic [1:0] code_out,
                        output real vtune_out);
        real best = 1.0e9;
        en   = 1'b1;
        test = 1'b0;
        #(model.startup_ns + 1.0);
        for (int code = 0; code < 4; code++) begin
            real low = 0.1;
            real high = 1.1;
            real middle, f_first, f_last;
            trim  = code;
            vtune = low;
            #0.001 f_first = f_lo;
            vtune = high;
            #0.001 f_last = f_lo;
            if ((target - f_first) * (target - f_last) > 0.0) continue;
            repeat (60) begin
                middle = 0.5 * (low + high);
                vtune  = middle;
                #0.001;
                if ((f_lo - target) * (f_first - target) > 0.0) low  = middle;
                else                                            high = middle;
            end
            if (magnitude(middle - 0.6) < best) begin
                best      = magnitude(middle - 0.6);
                code_out  = code;
                vtune_out = middle;
            end
        end
        ok = best < 1.0e9;
        if (ok) begin
            trim  = code_out;
            vtune = vtune_out;
            #0.001;
            ok = magnitude(f_lo - target) < 1.0e6;
        end
        en = 1'b0;
        #1;
    endtask

    task automatic set_point(input int index);
        trim  = tuned_trim[index];
        vtune = tuned_vtune[index];
    endtask

    // Short pulses OR'ed onto the divided clock, as a divider's first
    // half-swing edges would give
    task automatic runts(input real from, input int number);
        fork
            begin
                #(from);
                repeat (number) begin
                    runt = 1'b1;
                    #0.15;
                    runt = 1'b0;
                    #0.35;
                end
            end
        join_none
    endtask

    // ======================================================================
    //  Cases
    // ======================================================================

    real    targets [3] = '{59.0e9, 61.0e9, 63.0e9};
    logic [1:0] dead_codes [3] = '{2'd3, 2'd0, 2'd1};
    real    late       [4] = '{20.0, 32.0, 34.5, 150.0};
    real    runt_at    [4] = '{17.0, 8.0, 8.0, 140.0};
    logic [1:0] late_codes [4] = '{2'd0, 2'd0, 2'd0, 2'd1};
    bit     in_first   [4] = '{1'b1, 1'b1, 1'b0, 1'b1};
    string  where      [4] = '{"mid first window", "end of first window",
                               "just after the first window", "mid first window"};
    real    g_pair_kept [4];
    real    startup_kept;
    int     periods;
    bit     ok;
    int     n;
    int     c;
    logic [1:0] code;
    real    setting;

    initial begin
        // ------------------------------------------------------------------
        //  Reset from power-up
        // ------------------------------------------------------------------
        // ENABLE is low from the start with no falling edge, as under
        // d_cosim, and every flop starts unknown.
        repeat (2) @(posedge clkref);
        #1;
        n = unknown_bits();
        reset_unknowns += n;
        $display("reset  %0d unknown output bits after ENABLE low for two reference cycles from power-up", n);

        // ------------------------------------------------------------------
        //  Tuning
        // ------------------------------------------------------------------
        for (int t = 0; t < 3; t++) begin
            tune(targets[t], tuned_ok[t], code, setting);
            tuned_trim[t]  = code;
            tuned_vtune[t] = setting;
            set_point(t);
            en = 1'b1;
            #(model.startup_ns + 1.0);
            tuned_f[t] = f_lo;
            en = 1'b0;
            #1;
            check(tuned_ok[t], $sformatf("model at %.0f GHz: TRIM %0d, VTUNE %.4f V, f_lo %.4f GHz",
                  targets[t] / 1.0e9, tuned_trim[t], tuned_vtune[t], tuned_f[t] / 1.0e9));
        end

        // ------------------------------------------------------------------
        //  Reset after each window size
        // ------------------------------------------------------------------
        set_point(1);
        for (int w = 0; w < 4; w++) begin
            restart(w, band_low(w), band_high(w));
            observe(3 * window_cycles(w) + 6);
            n = unknown_bits();
            reset_unknowns += n;
            $display("reset  %0d unknown output bits after three windows of %0d cycles",
                     n, window_cycles(w));
            en   = 1'b0;
            test = 1'b0;
            repeat (2) @(posedge clkref);
            #1;
            n = unknown_bits();
            reset_unknowns += n;
            $display("reset  %0d unknown output bits after ENABLE low for two reference cycles",
                     n);
        end

        // ------------------------------------------------------------------
        //  Counts at 59, 61 and 63 GHz for every window
        // ------------------------------------------------------------------
        for (int t = 0; t < 3; t++)
            for (int w = 0; w < 4; w++) begin
                set_point(t);
                restart(w, band_low(w), band_high(w));
                expected_count = edges(tuned_f[t], w);
                track_count    = 1'b1;
                await_valid(2 * window_cycles(w) + 8);
                observe(3 * window_cycles(w));
                track_count = 1'b0;
                check(valid_high > 0 && first_count >= 0 && error_max < 1.0,
                      $sformatf("%.0f GHz win %0d: counts %0d to %0d against %.3f, first %0d",
                                tuned_f[t] / 1.0e9, window_cycles(w), count_low, count_high,
                                expected_count, first_count));
                check(valid_edge >= 2 * window_cycles(w) && valid_edge <= 2 * window_cycles(w) + 4
                      && valid_falls == 0 && pass_high > 0 && pass_errors == 0,
                      $sformatf("%.0f GHz win %0d: VALID at reference edge %0d, PASS with limits %0d to %0d (%0d PASS errors)",
                                tuned_f[t] / 1.0e9, window_cycles(w), valid_edge,
                                band_low(w), band_high(w), pass_errors));
            end

        // ------------------------------------------------------------------
        //  Limits around a steady count
        // ------------------------------------------------------------------
        // The LO is put 0.0002 of an edge above a whole count at WIN 16, so
        // that every window reads the same count.
        begin
            logic [1:0] steady_trim;
            real        steady_vtune, steady_f;
            int         lows   [8];
            int         highs  [8];
            bit         passes [8];
            string      names  [8];
            tune(77.0002 * 256.0 / (16.0 * REF_PERIOD * 1.0e-9), ok, steady_trim, steady_vtune);
            trim  = steady_trim;
            vtune = steady_vtune;
            en = 1'b1;
            #(model.startup_ns + 1.0);
            steady_f = f_lo;
            c = $rtoi($floor(edges(steady_f, 1) + 0.5));
            check(ok && magnitude(edges(steady_f, 1) - c) < 0.001,
                  $sformatf("steady count: f_lo %.4f GHz, %.4f edges at win 16",
                            steady_f / 1.0e9, edges(steady_f, 1)));
            lows   = '{c,     c - 3, c,     c + 1, c - 3, c + 1, c,     16383};
            highs  = '{c + 3, c,     c,     c + 3, c - 1, c - 1, c - 1, 0};
            passes = '{1'b1,  1'b1,  1'b1,  1'b0,  1'b0,  1'b0,  1'b0,  1'b0};
            names  = '{"LIMLO at the count", "LIMHI at the count", "both limits at the count",
                       "LIMLO one above the count", "LIMHI one below the count",
                       "LIMLO above LIMHI around the count", "LIMLO at the count above LIMHI",
                       "LIMLO 16383 and LIMHI 0"};
            for (int k = 0; k < 8; k++) begin
                string verdict;
                if (passes[k]) verdict = "high";
                else           verdict = "low";
                restart(1, lows[k], highs[k]);
                await_valid(50);
                clear_counts();
                observe(48);
                check(count_low == c && count_high == c && valid_high == samples
                      && (passes[k] ? pass_high >= samples - 1 : pass_high == 0)
                      && pass_errors == 0,
                      $sformatf("%s: limits %0d to %0d, count %0d to %0d, PASS high %0d of %0d, expected %s",
                                names[k], lows[k], highs[k], count_low, count_high,
                                pass_high, samples, verdict));
            end
        end

        // A count that moves between windows: PASS follows it
        set_point(1);
        c = $rtoi($floor(edges(tuned_f[1], 0)));
        restart(0, c + 1, c + 1);
        await_valid(20);
        clear_counts();
        observe(60);
        check(count_low == c && count_high == c + 1 && pass_high > 0 && pass_high < samples
              && pass_errors == 0,
              $sformatf("count %0d to %0d with limits %0d to %0d: PASS high %0d of %0d, %0d PASS errors",
                        count_low, count_high, c + 1, c + 1, pass_high, samples, pass_errors));

        // ------------------------------------------------------------------
        //  Dead core with the divider free-running in band
        // ------------------------------------------------------------------
        // The pair's negative conductance is zeroed in the model's own table,
        // so the core cannot start and the divided clock runs at the first
        // stage's free-running rate.
        for (int i = 0; i < 4; i++) g_pair_kept[i] = model.g_pair[i];
        for (int i = 0; i < 4; i++) model.g_pair[i] = 0.0;
        set_point(1);
        for (int k = 0; k < 3; k++) begin
            code = dead_codes[k];
            restart(code, band_low(code), band_high(code));
            expected_count = edges(model.f_free, code);
            await_valid(2 * window_cycles(code) + 8);
            clear_counts();
            observe(2 * window_cycles(code));
            check(f_lo == 0.0 && ampok === 1'b0 && valid_high == samples
                  && count_low >= band_low(code) && count_high <= band_high(code),
                  $sformatf("dead core win %0d: f_lo %.1f GHz, AMPOK %b, count %0d to %0d within %0d to %0d",
                            window_cycles(code), f_lo / 1.0e9, ampok, count_low, count_high,
                            band_low(code), band_high(code)));
            check(pass_high == 0 && pass_errors == 0,
                  $sformatf("dead core win %0d: PASS low (high %0d of %0d)",
                            window_cycles(code), pass_high, samples));
        end
        for (int i = 0; i < 4; i++) model.g_pair[i] = g_pair_kept[i];

        // ------------------------------------------------------------------
        //  Weak core
        // ------------------------------------------------------------------
        // The model balances no tank amplitude below its lowest drive point,
        // so the balanced amplitude is set to give 0.25 V p-p at the port.
        set_point(1);
        restart(1, band_low(1), band_high(1));
        #0.01;
        model.a_final = 0.25 / model.buf_gain;
        await_valid(50);
        clear_counts();
        observe(48);
        check(magnitude(a_lo - 0.25) < 1.0e-6 && ampok === 1'b0 && valid_high == samples
              && count_low >= band_low(1) && count_high <= band_high(1),
              $sformatf("weak core: %.3f V p-p at the port, AMPOK %b, count %0d to %0d within %0d to %0d",
                        a_lo, ampok, count_low, count_high, band_low(1), band_high(1)));
        check(pass_high == 0 && pass_errors == 0,
              $sformatf("weak core: PASS low (high %0d of %0d)", pass_high, samples));

        // ------------------------------------------------------------------
        //  Late first divided edge and runts in the first window
        // ------------------------------------------------------------------
        // ENABLE rises 3.7 ns after a reference edge, so the first window
        // ends on the reference edge at 16.3 + 20 (WIN - 1) ns. The model's
        // start-up time places the first divided edge, and runts are
        // OR'ed onto the divided clock ahead of it.
        startup_kept = model.startup_ns;
        set_point(1);
        begin
            for (int k = 0; k < 4; k++) begin
                real first_edge, window_close;
                code = late_codes[k];
                model.startup_ns = late[k];
                first_edge   = late[k] + 128.0e9 / tuned_f[1];
                window_close = 16.3 + REF_PERIOD * (window_cycles(code) - 1);
                restart(code, band_low(code), band_high(code));
                expected_count = edges(tuned_f[1], code);
                track_count    = 1'b1;
                runts(runt_at[k], 6);
                await_valid(3 * window_cycles(code) + 8);
                observe(2 * window_cycles(code));
                track_count = 1'b0;
                check((first_edge < window_close) == in_first[k] && first_count >= 0
                      && magnitude(first_count - expected_count) < 1.0 && error_max < 1.0,
                      $sformatf("late edge, %s, win %0d: first divided edge %.1f ns, window closes %.1f ns, first count %0d against %.3f",
                                where[k], window_cycles(code), first_edge, window_close,
                                first_count, expected_count));
                check(valid_time - enabled_at >= first_edge + REF_PERIOD * window_cycles(code)
                      && pass_errors == 0,
                      $sformatf("late edge, %s, win %0d: VALID %.1f ns after ENABLE, a full window after the first divided edge",
                                where[k], window_cycles(code), valid_time - enabled_at));
            end
        end
        model.startup_ns = startup_kept;

        // ------------------------------------------------------------------
        //  ENABLE inside a window
        // ------------------------------------------------------------------
        set_point(1);
        restart(1, band_low(1), band_high(1));
        await_valid(50);
        observe(20);
        @(posedge clkref);
        #7;
        en = 1'b0;
        #0.01;
        check(count === 14'd0 && valid === 1'b0 && pass === 1'b0,
              $sformatf("ENABLE low inside a window: COUNT %0d, VALID %b, PASS %b at once",
                        count, valid, pass));
        #6;
        ref_edges  = 0;
        enabled_at = $realtime;
        clear_counts();
        expected_count = edges(tuned_f[1], 1);
        track_count    = 1'b1;
        en = 1'b1;
        await_valid(50);
        observe(48);
        track_count = 1'b0;
        check(valid_edge >= 32 && first_count >= 0 && error_max < 1.0 && pass_high > 0
              && pass_errors == 0,
              $sformatf("ENABLE back 6 ns later: VALID at reference edge %0d, first count %0d against %.3f",
                        valid_edge, first_count, expected_count));

        // ------------------------------------------------------------------
        //  Reference stopped
        // ------------------------------------------------------------------
        // Stopped before ENABLE rises, for 2 us
        set_point(1);
        en   = 1'b0;
        test = 1'b0;
        #50;
        win   = 2'd1;
        limlo = band_low(1);
        limhi = band_high(1);
        ref_on = 1'b0;
        #(REF_PERIOD);
        clear_counts();
        en   = 1'b1;
        test = 1'b1;
        n = 0;
        ok = 1'b1;
        repeat (20) begin
            #100;
            n += unknown_bits();
            if (count !== 14'd0 || valid !== 1'b0 || pass !== 1'b0) ok = 1'b0;
        end
        ref_edges = 0;
        expected_count = edges(tuned_f[1], 1);
        track_count    = 1'b1;
        ref_on = 1'b1;
        await_valid(50);
        observe(48);
        track_count = 1'b0;
        check(ok && n == 0 && unknowns == 0 && valid_edge >= 32 && error_max < 1.0
              && pass_high > 0 && pass_errors == 0,
              $sformatf("reference stopped at ENABLE: outputs low and known for 2 us, then VALID at edge %0d, counts %0d to %0d",
                        valid_edge, count_low, count_high));

        // Stopped inside a window for whole reference periods that bring the
        // count round to about 15 above its true value, with limits around
        // that value only. The stop starts 2 ns after a rising edge and the
        // next rising edge comes periods + 1 later.
        c = $rtoi($floor(edges(tuned_f[1], 1)));
        periods = $rtoi(16399.0 * 256.0 / tuned_f[1] / (REF_PERIOD * 1.0e-9) + 0.5);
        restart(1, c + 10, c + 20);
        await_valid(50);
        observe(5);
        @(posedge clkref);
        #2;
        ref_on = 1'b0;
        n = 0;
        ok = 1'b1;
        repeat (periods) begin
            #(REF_PERIOD);
            n += unknown_bits();
            if (pass !== 1'b0) ok = 1'b0;
        end
        #(REF_PERIOD - 7.0);
        clear_counts();
        expected_count = edges(tuned_f[1], 1);
        track_count    = 1'b1;
        ref_on = 1'b1;
        observe(6 * 16);
        track_count = 1'b0;
        check(ok && n == 0 && unknowns == 0 && pass_high == 0 && error_max < 1.0
              && valid_high > 0,
              $sformatf("reference stopped %0d periods inside a window, limits %0d to %0d: PASS high %0d times, counts %0d to %0d",
                        periods, c + 10, c + 20, pass_high, count_low, count_high));

        // Stopped for 1 us with band limits
        restart(1, band_low(1), band_high(1));
        await_valid(50);
        observe(21);
        #3;
        ref_on = 1'b0;
        #1000;
        n = unknown_bits();
        clear_counts();
        expected_count = edges(tuned_f[1], 1);
        track_count    = 1'b1;
        ref_on = 1'b1;
        observe(6 * 16);
        track_count = 1'b0;
        check(n == 0 && unknowns == 0 && error_max < 1.0 && valid_high > 0 && pass_high > 0
              && pass_errors == 0,
              $sformatf("reference stopped 1 us with limits %0d to %0d: counts %0d to %0d after it, PASS back",
                        band_low(1), band_high(1), count_low, count_high));

        // ------------------------------------------------------------------
        //  Figures
        // ------------------------------------------------------------------
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
