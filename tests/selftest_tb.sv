// ==========================================================================
//  selftest_tb.sv
//  Self-checking testbench for the self-test logic
// ==========================================================================

`timescale 1ns / 1ps

module selftest_tb;

    // ======================================================================
    //  Clocks and stimulus
    // ======================================================================

    localparam real REF_HALF = 10.0;     // 50 MHz
    localparam real DIV_HALF = 2.098;    // 61 GHz / 256, 238.3 MHz

    logic        clkref = 1'b0;
    logic        clkdiv;
    logic        ampok  = 1'b0;
    logic        enable = 1'b0;
    logic [1:0]  win    = 2'd0;
    logic [13:0] limlo  = 14'd0;
    logic [13:0] limhi  = 14'd0;
    logic [13:0] count;
    logic        valid;
    logic        pass;

    real  div_half  = DIV_HALF;
    bit   div_on    = 1'b0;
    logic div_clock = 1'b0;
    logic runt      = 1'b0;

    always #(REF_HALF) clkref = ~clkref;

    always @(posedge div_on) begin
        while (div_on) begin
            #(div_half);
            if (div_on) div_clock = ~div_clock;
        end
        div_clock = 1'b0;
    end

    assign clkdiv = div_clock | runt;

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
    //  Bookkeeping
    // ======================================================================

    int passed   = 0;
    int failed   = 0;
    int unknowns = 0;

    task automatic check(input bit ok, input string text);
        if (ok) passed++;
        else    failed++;
        $display("%-4s  %s", ok ? "ok" : "FAIL", text);
    endtask

    // Icarus 13 reports $isunknown of this concatenation as true with
    // every bit known, so the reduction XOR is compared with x instead.
    function automatic bit unknown_output();
        return (^{count, valid, pass}) === 1'bx;
    endfunction

    always @(negedge clkref)
        if (unknown_output()) unknowns++;

    // Outputs seen at falling CLKREF edges over a number of cycles
    int valid_high, valid_low, pass_high, pass_low;
    int count_low, count_high;

    task automatic observe(input int cycles);
        valid_high = 0;
        valid_low  = 0;
        pass_high  = 0;
        pass_low   = 0;
        count_low  = 16383;
        count_high = 0;
        repeat (cycles) begin
            @(negedge clkref);
            if (valid) begin
                valid_high++;
                if (count < count_low)  count_low  = count;
                if (count > count_high) count_high = count;
            end else begin
                valid_low++;
            end
            if (pass) pass_high++;
            else      pass_low++;
        end
    endtask

    function automatic int window_cycles(input logic [1:0] code);
        return 2 << (3 * code);
    endfunction

    // Divided edges in one window, rounded down and up
    function automatic int expected_low(input logic [1:0] code, input real half);
        return $rtoi(window_cycles(code) * 2.0 * REF_HALF / (2.0 * half));
    endfunction

    // Enable is raised away from a CLKREF edge, with the divided clock
    // running from then on when clock_on is set.
    task automatic restart(input logic [1:0] code, input int low, input int high,
                           input logic amplitude_good, input bit clock_on);
        enable = 1'b0;
        div_on = 1'b0;
        #50;
        win      = code;
        limlo    = low;
        limhi    = high;
        ampok    = amplitude_good;
        div_half = DIV_HALF;
        @(posedge clkref);
        #3.7;
        div_on = clock_on;
        enable = 1'b1;
    endtask

    // ======================================================================
    //  Cases
    // ======================================================================

    int  expected;
    int  cycles;
    real clock_start;

    // Enable starts low without a falling edge and the divided clock starts
    // only with enable, as under d_cosim, so the first CLKREF edge must
    // clear both domains.
    initial begin
        #15;

        // reset
        check(!unknown_output() && count == 0 && !valid && !pass,
              "reset: outputs known and low after the first reference edge");

        // normal windows
        for (int code = 0; code < 4; code++) begin
            cycles   = window_cycles(code);
            expected = expected_low(code, DIV_HALF);
            restart(code, expected - 1, expected + 2, 1'b1, 1'b1);
            observe(2 * cycles + 1);
            check(valid_high == 0,
                  $sformatf("win %0d: valid low through the first window", code));
            observe(6);
            observe(3 * cycles);
            check(valid_low == 0,
                  $sformatf("win %0d: valid high after the second window", code));
            check(count_low >= expected && count_high <= expected + 1,
                  $sformatf("win %0d: count %0d to %0d, expected %0d or %0d",
                            code, count_low, count_high, expected, expected + 1));
            check(pass_low == 0,
                  $sformatf("win %0d: pass high with limits %0d to %0d",
                            code, expected - 1, expected + 2));
        end

        // enable low resets at once
        enable = 1'b0;
        #1;
        check(count == 0 && !valid && !pass, "enable low clears outputs without a clock");
        observe(10);
        check(valid_high == 0 && pass_high == 0 && count == 0,
              "enable low holds outputs low with clocks running");

        // exact limits, 200 MHz locked to CLKREF gives exactly 8 edges
        for (int variant = 0; variant < 3; variant++) begin
            int low, high;
            case (variant)
                0: begin low = 8; high = 8;  end
                1: begin low = 9; high = 20; end
                2: begin low = 0; high = 7;  end
            endcase
            restart(2'd0, low, high, 1'b1, 1'b0);
            div_half = 2.5;
            @(posedge clkref);
            #0.7;
            div_on = 1'b1;
            observe(20);
            observe(20);
            check(count_low == 8 && count_high == 8 && valid_low == 0,
                  $sformatf("locked clock: count %0d to %0d, expected 8",
                            count_low, count_high));
            if (variant == 0)
                check(pass_low == 0, "limits 8 to 8: pass high");
            else
                check(pass_high == 0,
                      $sformatf("limits %0d to %0d: pass low", low, high));
        end

        // count out of limits
        expected = expected_low(2'd0, DIV_HALF);
        restart(2'd0, expected + 2, expected + 4, 1'b1, 1'b1);
        observe(40);
        check(valid_high > 0 && pass_high == 0, "count below limits: pass low");
        restart(2'd0, expected - 4, expected - 1, 1'b1, 1'b1);
        observe(40);
        check(valid_high > 0 && pass_high == 0, "count above limits: pass low");

        // dead core, divider free-running in band
        restart(2'd0, 8, 11, 1'b0, 1'b1);
        observe(12);
        observe(40);
        check(valid_low == 0 && count_low >= 8 && count_high <= 11,
              $sformatf("dead core win 0: count %0d to %0d in limits",
                        count_low, count_high));
        check(pass_high == 0, "dead core win 0: pass low with ampok low");
        ampok = 1'b1;
        observe(10);
        check(pass_high > 0, "dead core win 0: pass follows ampok");
        ampok = 1'b0;
        observe(6);
        observe(10);
        check(pass_high == 0, "dead core win 0: pass falls with ampok");

        // R5 case, 60 GHz free-running at WIN 1024 against 59 to 63 GHz
        restart(2'd3, 4720, 5040, 1'b0, 1'b1);
        div_half = 256.0 / 60.0 / 2.0;
        observe(3 * 1024 + 8);
        observe(1024);
        check(valid_low == 0 && count_low >= 4720 && count_high <= 5040,
              $sformatf("dead core win 3: count %0d to %0d in limits",
                        count_low, count_high));
        check(pass_high == 0, "dead core win 3: pass low with ampok low");

        // weak core, 0.25 V at 58 GHz: below the AMPOK threshold, with the
        // divider free-running at a 61 GHz rate inside the limits
        restart(2'd1, 74, 78, 1'b0, 1'b1);
        div_half = 256.0 / 61.0 / 2.0;
        observe(3 * 16 + 8);
        observe(16);
        check(valid_low == 0 && count_low >= 74 && count_high <= 78,
              $sformatf("weak core win 1: count %0d to %0d in limits",
                        count_low, count_high));
        check(pass_high == 0, "weak core win 1: pass low with ampok low");

        // divided clock starting late, half way into a window
        restart(2'd0, 8, 11, 1'b1, 1'b0);
        @(posedge valid);
        check(count == 0, "late clock: first count is zero");
        repeat (3) @(posedge clkref);
        #10;
        clock_start = $realtime;
        div_on = 1'b1;
        pass_high = 0;
        while ($realtime < clock_start + 2.0 * 2.0 * REF_HALF) begin
            @(negedge clkref);
            if (pass) pass_high++;
        end
        check(pass_high == 0, "late clock: no pass within one window of the start");
        observe(10);
        observe(20);
        check(pass_high > 0 && count_low >= 9 && count_high <= 10,
              $sformatf("late clock: pass once clean, count %0d to %0d",
                        count_low, count_high));

        // runts and a late clock inside the first window
        restart(2'd0, 8, 11, 1'b1, 1'b0);
        #5;
        repeat (6) begin
            runt = 1'b1;
            #0.15;
            runt = 1'b0;
            #0.35;
        end
        #22;
        div_on = 1'b1;
        observe(30);
        check(valid_high > 0 && count_low >= 9 && count_high <= 10,
              $sformatf("runts: every reported count clean, %0d to %0d",
                        count_low, count_high));
        check(pass_high > 0, "runts: pass once clean");

        // unknowns
        enable = 1'b0;
        #1;
        check(unknowns == 0 && !unknown_output(),
              $sformatf("no unknown output after reset (%0d seen)", unknowns));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "selftest_tb: %0d checks failed", failed);
        $finish;
    end

endmodule
