// ==========================================================================
//  model_tb.sv
//  One operating point of the real-number model
// ==========================================================================

`timescale 1ns / 1fs

module model_tb;

    real        vdd, vtune, temp;
    int         trim_code;
    logic       en = 1'b0;
    logic [1:0] trim;
    real        f_lo, a_tank, a_lo, amp;
    logic       divout, ampok;

    drumlo_model dut (
        .vdd    (vdd),
        .vddt   (2.5),
        .vtune  (vtune),
        .temp   (temp),
        .en     (en),
        .test   (1'b0),
        .trim   (trim),
        .f_lo   (f_lo),
        .a_tank (a_tank),
        .a_lo   (a_lo),
        .divout (divout),
        .amp    (amp),
        .ampok  (ampok)
    );

    initial begin
        if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vtune=%f", vtune) ||
            !$value$plusargs("temp=%f", temp) || !$value$plusargs("trim=%d", trim_code))
            $fatal(1, "model_tb: +vdd, +vtune, +temp and +trim are needed");
        trim = trim_code[1:0];
        #1 en = 1'b1;
        #20;
        $display("f_lo_hz = %.6e", f_lo);
        $display("a_tank_vpp = %.6e", a_tank);
        $display("a_lo_vpp = %.6e", a_lo);
        $finish;
    end

endmodule
