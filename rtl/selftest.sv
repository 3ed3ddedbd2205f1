// ==========================================================================
//  selftest.sv
//  Divided-clock counter and limit check for production test
// ==========================================================================

`timescale 1ns / 1ps

module selftest (
    input  logic        clkdiv,
    input  logic        ampok,
    input  logic        clkref,
    input  logic        enable,
    input  logic [1:0]  win,
    input  logic [13:0] limlo,
    input  logic [13:0] limhi,
    output logic [13:0] count,
    output logic        valid,
    output logic        pass
);

    // ======================================================================
    //  Reset synchronisers
    // ======================================================================

    logic [1:0] div_reset_sync;
    logic [2:0] ref_reset_sync;
    logic       div_release;
    logic       div_run;
    logic       ref_run;

    // Two stages synchronise ENABLE. The third delays the window by the
    // registered Gray decode, so that the first window closes on the sample
    // taken at the WIN-th reference edge after ENABLE.
    always_ff @(posedge clkref or negedge enable)
        if (!enable) ref_reset_sync <= 3'b000;
        else         ref_reset_sync <= {ref_reset_sync[1:0], 1'b1};

    // The CLKDIV side is cleared by a CLKREF flop that follows ENABLE low at
    // once. CLKDIV is stopped while disabled, and a simulation that starts
    // with ENABLE already low (d_cosim) gives no falling edge, so only a
    // CLKREF edge can clear this side there.
    always_ff @(posedge clkref or negedge enable)
        if (!enable) div_release <= 1'b0;
        else         div_release <= 1'b1;

    always_ff @(posedge clkdiv or negedge div_release)
        if (!div_release) div_reset_sync <= 2'b00;
        else              div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign div_run = div_reset_sync[1];
    assign ref_run = ref_reset_sync[2];

    // ======================================================================
    //  Reference watchdog
    // ======================================================================

    logic       ref_toggle;
    logic [2:0] toggle_sync;
    logic [3:0] quiet;
    logic       stale;

    // The toggle starts with ENABLE, ahead of the CLKDIV reset release, so
    // that the watchdog never sees a still reference at start-up.
    always_ff @(posedge clkref or negedge enable)
        if (!enable) ref_toggle <= 1'b0;
        else         ref_toggle <= ~ref_toggle;

    // Divided edges since the toggle last moved, held at 15
    always_ff @(posedge clkdiv or negedge div_run)
        if (!div_run) begin
            toggle_sync <= '0;
            quiet       <= '0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], ref_toggle};
            if (toggle_sync[2] != toggle_sync[1]) quiet <= '0;
            else if (!stale)                      quiet <= quiet + 4'd1;
        end

    assign stale = &quiet;

    // ======================================================================
    //  Gray counter, CLKDIV domain
    // ======================================================================

    logic [13:0] div_binary;
    logic [13:0] div_gray;
    logic [13:0] div_next;
    logic        div_stale;

    assign div_next = div_binary + 14'd1;

    // The count, the stale flag and div_run cross together as one word, so
    // at most one of them changes at a divided edge: the edge that sets or
    // clears the flag is not counted, and the count holds while it is set.
    always_ff @(posedge clkdiv or negedge div_run)
        if (!div_run) begin
            div_binary <= '0;
            div_gray   <= '0;
            div_stale  <= 1'b0;
        end else if (div_stale != stale) begin
            div_stale  <= stale;
        end else if (!div_stale) begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end

    // ======================================================================
    //  Synchronisers into CLKREF
    // ======================================================================

    logic [13:0] gray_meta;
    logic [13:0] gray_sync;
    logic        run_meta;
    logic        run_sync;
    logic        stale_meta;
    logic        stale_sync;
    logic        ampok_meta;
    logic        ampok_sync;

    // The word synchroniser has no reset. It keeps sampling the held zero
    // count while ENABLE is low, so its first value after reset release is
    // already a real capture and the window need not wait for it.
    always_ff @(posedge clkref) begin
        gray_meta  <= div_gray;
        gray_sync  <= gray_meta;
        run_meta   <= div_run;
        run_sync   <= run_meta;
        stale_meta <= div_stale;
        stale_sync <= stale_meta;
    end

    always_ff @(posedge clkref or negedge ref_run)
        if (!ref_run) begin
            ampok_meta <= 1'b0;
            ampok_sync <= 1'b0;
        end else begin
            ampok_meta <= ampok;
            ampok_sync <= ampok_meta;
        end

    // ======================================================================
    //  Gray decode
    // ======================================================================

    logic [13:0] decoded;
    logic [13:0] sample;
    logic        sample_run;
    logic        sample_stale;

    always_comb
        for (int i = 0; i < 14; i++)
            decoded[i] = ^(gray_sync >> i);

    // Registered to keep the decode out of the subtraction's cycle
    always_ff @(posedge clkref) begin
        sample       <= decoded;
        sample_run   <= run_sync;
        sample_stale <= stale_sync;
    end

    // ======================================================================
    //  Window and limit check
    // ======================================================================

    logic [9:0]  last_tick;
    logic [9:0]  tick;
    logic [9:0]  tick_next;
    logic        window_end;
    logic [13:0] start;
    logic        start_run;
    logic        primed;
    logic [13:0] measured;

    always_comb
        case (win)
            2'd0:    last_tick = 10'd1;
            2'd1:    last_tick = 10'd15;
            2'd2:    last_tick = 10'd127;
            default: last_tick = 10'd1023;
        endcase

    // The last cycle of a window is registered, so that the tick compare
    // does not drive the wide enables of the start and count registers.
    assign tick_next = window_end ? 10'd0 : tick + 10'd1;
    assign measured  = sample - start;

    function automatic logic in_limits(input logic [13:0] value);
        return value >= limlo && value <= limhi;
    endfunction

    // The first window after reset release only sets the start sample. It
    // holds the divider's first edges, runts and the CLKDIV reset release,
    // so its count is never reported. A window is also dropped when the
    // CLKDIV reset was released inside it (a late first divided edge), and
    // when the watchdog saw the reference stop, so that no window counts
    // the edges of a stop. VALID and PASS fall together.
    always_ff @(posedge clkref or negedge ref_run)
        if (!ref_run) begin
            tick       <= '0;
            window_end <= 1'b0;
            start      <= '0;
            start_run  <= 1'b0;
            primed     <= 1'b0;
            count      <= '0;
            valid      <= 1'b0;
            pass       <= 1'b0;
        end else begin
            tick       <= tick_next;
            window_end <= tick_next >= last_tick;
            if (sample_stale) begin
                primed <= 1'b0;
                count  <= '0;
                valid  <= 1'b0;
                pass   <= 1'b0;
            end else if (window_end) begin
                start     <= sample;
                start_run <= sample_run;
                primed    <= 1'b1;
                if (primed && start_run == sample_run) begin
                    count <= measured;
                    valid <= 1'b1;
                    pass  <= valid && ampok_sync && in_limits(count);
                end else begin
                    count <= '0;
                    valid <= 1'b0;
                    pass  <= 1'b0;
                end
            end else begin
                pass <= valid && ampok_sync && in_limits(count);
            end
        end

endmodule
