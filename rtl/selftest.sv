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
    logic [1:0] ref_reset_sync;
    logic       div_release;
    logic       div_run;
    logic       ref_run;

    always_ff @(posedge clkref or negedge enable)
        if (!enable) ref_reset_sync <= 2'b00;
        else         ref_reset_sync <= {ref_reset_sync[0], 1'b1};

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
    assign ref_run = ref_reset_sync[1];

    // ======================================================================
    //  Gray counter, CLKDIV domain
    // ======================================================================

    logic [13:0] div_binary;
    logic [13:0] div_gray;
    logic [13:0] div_next;

    assign div_next = div_binary + 14'd1;

    // Only the registered Gray value crosses domains, so one bit changes
    // per divided edge.
    always_ff @(posedge clkdiv or negedge div_run)
        if (!div_run) begin
            div_binary <= '0;
            div_gray   <= '0;
        end else begin
            div_binary <= div_next;
            div_gray   <= div_next ^ (div_next >> 1);
        end

    // ======================================================================
    //  Synchronisers into CLKREF
    // ======================================================================

    logic [13:0] gray_meta;
    logic [13:0] gray_sync;
    logic        ampok_meta;
    logic        ampok_sync;

    // The Gray synchroniser has no reset. It keeps sampling the held zero
    // count while ENABLE is low, so its first value after reset release is
    // already a real capture and the window need not wait for it.
    always_ff @(posedge clkref) begin
        gray_meta <= div_gray;
        gray_sync <= gray_meta;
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

    always_comb
        for (int i = 0; i < 14; i++)
            decoded[i] = ^(gray_sync >> i);

    // ======================================================================
    //  Window
    // ======================================================================

    logic [9:0]  last_tick;
    logic [9:0]  tick;
    logic [13:0] start;
    logic        primed;

    always_comb
        case (win)
            2'd0:    last_tick = 10'd1;
            2'd1:    last_tick = 10'd15;
            2'd2:    last_tick = 10'd127;
            default: last_tick = 10'd1023;
        endcase

    // The first window after reset release only sets the start sample. It
    // holds the divider's first edges, runts and the CLKDIV reset release,
    // so its count is never reported.
    always_ff @(posedge clkref or negedge ref_run)
        if (!ref_run) begin
            tick   <= '0;
            start  <= '0;
            primed <= 1'b0;
            count  <= '0;
            valid  <= 1'b0;
        end else if (tick >= last_tick) begin
            tick   <= '0;
            start  <= decoded;
            primed <= 1'b1;
            if (primed) begin
                count <= decoded - start;
                valid <= 1'b1;
            end
        end else begin
            tick <= tick + 10'd1;
        end

    // ======================================================================
    //  Limit check
    // ======================================================================

    always_ff @(posedge clkref or negedge ref_run)
        if (!ref_run) pass <= 1'b0;
        else          pass <= valid && ampok_sync && count >= limlo && count <= limhi;

endmodule
