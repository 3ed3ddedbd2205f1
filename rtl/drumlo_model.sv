// ==========================================================================
//  drumlo_model.sv
//  Real-number model of the drumlo analog macro
// ==========================================================================
//
// Frequency is the tank's resonance, the zero of the imaginary part of the
// differential admittance between P and N:
//
//   Im Y_L(w) + w C = 0,  Y_L = 1 / (R_L + j w L),  C = C_var + C_bank
//                                 + C_pair + C_buf + C_wire
//
// Amplitude is the describing-function balance of the pair against the
// tank's loss, G_pair(A, I_tail) + G_L + G_var + G_bank + G_buf = 0, with
// the pair's conductance and capacitance taken from driven runs of the pair
// at its tail current and four amplitudes. C_wire, what the extraction adds,
// comes from driven runs of the extracted core and its schematic with the
// pair conducting, at the same amplitudes. The supply reaches frequency
// through the tail current, the varactor bias lines and the LO buffer's
// input, as in the circuit. Every parameter is read from a file written by
// the model bench (+drumlo_params=FILE), one "name i j value" a line
// (i and j index a table, 0 0 for a single value).

`timescale 1ns / 1fs

module drumlo_model (
    input  real        vdd,
    input  real        vddt,
    input  real        vtune,
    input  real        temp,
    input  logic       en,
    input  logic       test,
    input  logic [1:0] trim,
    output real        f_lo,
    output real        a_tank,
    output real        a_lo,
    output logic       divout,
    output real        amp,
    output logic       ampok
);

    // ======================================================================
    //  Parameters
    // ======================================================================

    localparam int  NTUNE = 11;
    localparam int  NAMP  = 4;
    localparam real PI    = 3.14159265358979;
    localparam real KB_Q  = 8.617333e-5;

    // corner of the parameter set
    real vdd0, temp0;

    // inductor, series form
    real l_ind, r_ind;

    // varactors over VTUNE 0.1 to 1.1 V at the drive amplitudes
    real vtune_grid [NTUNE];
    real c_var      [NAMP][NTUNE];
    real g_var      [NAMP][NTUNE];
    real dc_var_dvb;
    real vcma0, vcmb0, vfix0;
    real dvcma_dvdd, dvcmb_dvdd, dvfix_dvdd;

    // band bank per code
    real c_bank [4];
    real g_bank [4];

    // pair at the tail current and at 1.1 times it
    real amp_grid [NAMP];
    real c_pair   [NAMP];
    real g_pair   [NAMP];
    real dc_pair_di [NAMP];
    real dg_pair_di [NAMP];

    // tail current per code and its supply slope
    real i_tail [4];
    real di_tail_dvdd;

    // LO buffer input and port gain
    real c_buf [NAMP];
    real g_buf [NAMP];
    real dc_buf_dvdd;
    real buf_gain;

    // wiring from the extraction at the drive amplitudes
    real c_wire [NAMP];

    // temperature slopes of the whole capacitance and of the pair's loss
    real dc_dtemp;
    real dg_dtemp;

    // test path
    real ampok_threshold;
    real divider_min;
    real f_free;
    real detector_coupling;
    real startup_ns;

    // ======================================================================
    //  Parameter file
    // ======================================================================

    string params_file;
    bit    params_loaded = 1'b0;
    int    params_count  = 0;

    function automatic void set_param(input string name, input int i, input int j,
                                      input real value);
        params_count++;
        if      (name == "vdd0")                           vdd0 = value;
        else if (name == "temp0")                          temp0 = value;
        else if (name == "l_ind")                          l_ind = value;
        else if (name == "r_ind")                          r_ind = value;
        else if (name == "dc_var_dvb")                     dc_var_dvb = value;
        else if (name == "vcma0")                          vcma0 = value;
        else if (name == "vcmb0")                          vcmb0 = value;
        else if (name == "vfix0")                          vfix0 = value;
        else if (name == "dvcma_dvdd")                     dvcma_dvdd = value;
        else if (name == "dvcmb_dvdd")                     dvcmb_dvdd = value;
        else if (name == "dvfix_dvdd")                     dvfix_dvdd = value;
        else if (name == "di_tail_dvdd")                   di_tail_dvdd = value;
        else if (name == "dc_buf_dvdd")                    dc_buf_dvdd = value;
        else if (name == "buf_gain")                       buf_gain = value;
        else if (name == "dc_dtemp")                       dc_dtemp = value;
        else if (name == "dg_dtemp")                       dg_dtemp = value;
        else if (name == "ampok_threshold")                ampok_threshold = value;
        else if (name == "divider_min")                    divider_min = value;
        else if (name == "f_free")                         f_free = value;
        else if (name == "detector_coupling")              detector_coupling = value;
        else if (name == "startup_ns")                     startup_ns = value;
        else if (name == "vtune_grid" && i < NTUNE)        vtune_grid[i] = value;
        else if (name == "c_var" && i < NAMP && j < NTUNE) c_var[i][j] = value;
        else if (name == "g_var" && i < NAMP && j < NTUNE) g_var[i][j] = value;
        else if (name == "c_bank" && i < 4)                c_bank[i] = value;
        else if (name == "g_bank" && i < 4)                g_bank[i] = value;
        else if (name == "i_tail" && i < 4)                i_tail[i] = value;
        else if (name == "amp_grid" && i < NAMP)           amp_grid[i] = value;
        else if (name == "c_pair" && i < NAMP)             c_pair[i] = value;
        else if (name == "g_pair" && i < NAMP)             g_pair[i] = value;
        else if (name == "dc_pair_di" && i < NAMP)         dc_pair_di[i] = value;
        else if (name == "dg_pair_di" && i < NAMP)         dg_pair_di[i] = value;
        else if (name == "c_buf" && i < NAMP)              c_buf[i] = value;
        else if (name == "g_buf" && i < NAMP)              g_buf[i] = value;
        else if (name == "c_wire" && i < NAMP)             c_wire[i] = value;
        else $fatal(1, "drumlo_model: unknown parameter %s in %s", name, params_file);
    endfunction

    // Every scalar above, every table entry and nothing else
    localparam int PARAMS_EXPECTED = 21 + NTUNE + 2 * NAMP * NTUNE + 4 * 3 + NAMP * 8;

    initial begin
        int    fd, status, i, j;
        string name, line;
        real   value;

        if (!$value$plusargs("drumlo_params=%s", params_file))
            $fatal(1, "drumlo_model: no +drumlo_params=FILE given");
        fd = $fopen(params_file, "r");
        if (fd == 0)
            $fatal(1, "drumlo_model: cannot open %s", params_file);
        while (!$feof(fd)) begin
            status = $fgets(line, fd);
            if (status == 0 || line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %d %d %f", name, i, j, value) != 4)
                $fatal(1, "drumlo_model: unparsed line in %s: %s", params_file, line);
            set_param(name, i, j, value);
        end
        $fclose(fd);
        if (params_count != PARAMS_EXPECTED)
            $fatal(1, "drumlo_model: %s holds %0d parameters, expected %0d",
                   params_file, params_count, PARAMS_EXPECTED);
        params_loaded = 1'b1;
    end

    // ======================================================================
    //  Tables
    // ======================================================================

    // Segment of x on a grid and the fraction along it, held at the ends
    function automatic int segment(input real x, input bit tune);
        int k = 0;
        int n = tune ? NTUNE : NAMP;
        while (k < n - 2 && x > (tune ? vtune_grid[k + 1] : amp_grid[k + 1])) k++;
        return k;
    endfunction

    function automatic real fraction(input real x, input bit tune, input int k);
        real x0 = tune ? vtune_grid[k]     : amp_grid[k];
        real x1 = tune ? vtune_grid[k + 1] : amp_grid[k + 1];
        real t  = (x - x0) / (x1 - x0);
        return t < 0.0 ? 0.0 : (t > 1.0 ? 1.0 : t);
    endfunction

    // Varactor block at a tuning voltage and amplitude, bilinear
    function automatic real varactor(input real v, input real a, input bit conductance);
        int  i, j;
        real s, t, low, high;
        i = segment(a, 1'b0);
        s = fraction(a, 1'b0, i);
        j = segment(v, 1'b1);
        t = fraction(v, 1'b1, j);
        if (conductance) begin
            low  = g_var[i][j]     + t * (g_var[i][j + 1]     - g_var[i][j]);
            high = g_var[i + 1][j] + t * (g_var[i + 1][j + 1] - g_var[i + 1][j]);
        end else begin
            low  = c_var[i][j]     + t * (c_var[i][j + 1]     - c_var[i][j]);
            high = c_var[i + 1][j] + t * (c_var[i + 1][j + 1] - c_var[i + 1][j]);
        end
        return low + s * (high - low);
    endfunction

    // A table over amplitude, named by its index
    localparam int C_PAIR = 0, G_PAIR = 1, DC_PAIR = 2, DG_PAIR = 3, C_BUF = 4, G_BUF = 5,
                   C_WIRE = 6;

    function automatic real entry(input int which, input int i);
        case (which)
            C_PAIR:  return c_pair[i];
            G_PAIR:  return g_pair[i];
            DC_PAIR: return dc_pair_di[i];
            DG_PAIR: return dg_pair_di[i];
            C_BUF:   return c_buf[i];
            C_WIRE:  return c_wire[i];
            default: return g_buf[i];
        endcase
    endfunction

    function automatic real on_amplitude(input real a, input int which);
        int  i;
        real s;
        i = segment(a, 1'b0);
        s = fraction(a, 1'b0, i);
        return entry(which, i) + s * (entry(which, i + 1) - entry(which, i));
    endfunction

    // ======================================================================
    //  Operating point
    // ======================================================================

    real c_total, i_now;

    // Pair conductance and capacitance at amplitude a and tail current i
    function automatic real pair_g(input real a, input real i);
        return on_amplitude(a, G_PAIR) + on_amplitude(a, DG_PAIR) * (i - i_tail[trim]);
    endfunction

    function automatic real pair_c(input real a, input real i);
        return on_amplitude(a, C_PAIR) + on_amplitude(a, DC_PAIR) * (i - i_tail[trim]);
    endfunction

    // The tuning voltage that pair A sees moves against VCMA, and pair B's
    // bias is the difference of VCMB and VFIX.
    function automatic real var_c(input real a);
        real dv  = vdd - vdd0;
        real v_a = vtune - dvcma_dvdd * dv;
        real d_b = (dvcmb_dvdd - dvfix_dvdd) * dv;
        return varactor(v_a, a, 1'b0) + dc_var_dvb * d_b;
    endfunction

    function automatic real loss(input real a);
        real v_a = vtune - dvcma_dvdd * (vdd - vdd0);
        return varactor(v_a, a, 1'b1) + g_bank[trim] + on_amplitude(a, G_BUF);
    endfunction

    // Net conductance: negative while the pair still has gain to spare
    function automatic real net_g(input real a, input real w);
        real g_ind = r_ind / (r_ind * r_ind + w * w * l_ind * l_ind);
        return pair_g(a, i_now) + loss(a) + g_ind + dg_dtemp * (temp - temp0);
    endfunction

    function automatic real capacitance(input real a);
        return var_c(a) + c_bank[trim] + pair_c(a, i_now)
             + on_amplitude(a, C_BUF) + dc_buf_dvdd * (vdd - vdd0)
             + on_amplitude(a, C_WIRE)
             + dc_dtemp * (temp - temp0);
    endfunction

    // Resonance of the series R-L against C: w^2 = 1/(L C) - (R/L)^2
    function automatic real resonance(input real c);
        real w2 = 1.0 / (l_ind * c) - (r_ind / l_ind) ** 2;
        return w2 > 0.0 ? $sqrt(w2) : 0.0;
    endfunction

    // Amplitude by bisection on the net conductance over the drive range,
    // with frequency found again at each step. Zero when the tank has no
    // resonance (an open inductor) or the pair cannot overcome the loss at
    // the smallest driven amplitude.
    task automatic balance(output real f, output real a);
        real lo_a = amp_grid[0];
        real hi_a = amp_grid[NAMP - 1];
        real w;
        i_now = i_tail[trim] + di_tail_dvdd * (vdd - vdd0);
        w = resonance(capacitance(lo_a));
        if (w <= 0.0 || net_g(lo_a, w) >= 0.0) begin
            f = 0.0;
            a = 0.0;
            return;
        end
        w = resonance(capacitance(hi_a));
        if (net_g(hi_a, w) < 0.0) begin
            a = hi_a;
        end else begin
            repeat (40) begin
                a = 0.5 * (lo_a + hi_a);
                w = resonance(capacitance(a));
                if (net_g(a, w) < 0.0) lo_a = a;
                else                   hi_a = a;
            end
        end
        c_total = capacitance(a);
        f = resonance(c_total) / (2.0 * PI);
    endtask

    // ======================================================================
    //  Outputs
    // ======================================================================

    real f_final, a_final;
    bit  running = 1'b0;

    always @(vdd, vtune, temp, trim, en, params_loaded) begin
        if (params_loaded && en) begin
            balance(f_final, a_final);
        end else begin
            f_final = 0.0;
            a_final = 0.0;
        end
    end

    // The LO is held off for the start-up time after EN rises.
    always @(posedge en or negedge en) begin
        running = 1'b0;
        if (en) begin
            #(startup_ns);
            if (en) running = 1'b1;
        end
    end

    assign f_lo   = running ? f_final : 0.0;
    assign a_tank = running ? a_final : 0.0;
    assign a_lo   = a_tank * buf_gain;

    // Detector level n VT ln I0(k A / n VT), with n = 1 and A the single-
    // sided peak at the detector's input; I0 from its series.
    function automatic real detector(input real a_pp);
        real vt = KB_Q * (temp + 273.15);
        real x  = detector_coupling * 0.25 * a_pp / vt;
        real term = 1.0;
        real sum  = 1.0;
        if (x > 30.0)
            return vt * (x - 0.5 * $ln(2.0 * PI * x));
        for (int k = 1; k < 80; k++) begin
            term = term * (x / (2.0 * k)) ** 2;
            sum  = sum + term;
        end
        return vt * $ln(sum);
    endfunction

    assign amp   = (en && test) ? detector(a_lo) : 0.0;
    assign ampok = en && test && a_lo >= ampok_threshold;

    // Divided clock: LO/256 while the port swing drives the divider, the
    // first stage's free-running rate otherwise
    real f_divider;

    assign f_divider = (a_lo >= divider_min) ? f_lo : f_free;

    initial divout = 1'b0;

    always begin
        wait (en && test && vddt > 2.0 && running);
        while (en && test && vddt > 2.0 && running && f_divider > 0.0) begin
            #(128.0e9 / f_divider);
            divout = ~divout;
        end
        divout = 1'b0;
        @(en, test, running, f_divider);
    end

endmodule
