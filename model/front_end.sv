// Real-number model of the mendrange front end
//
// Each clock tick advances the signal path by one time step DT: the pd pole,
// the bypass law that splits the photocurrent between P0 and the leg, the
// filter node vgn with C and the N1 diode, the output node vout with N2's
// sink, its rds and its capacitance, the servo that trims the current into
// vgn, and the unity-gain buffer. Every parameter comes from block runs of
// the transistors at one corner, as tables against the ambient level.
module front_end_model #(
    parameter int  LEVELS = 6,
    parameter real DT = 1e-6
) (
    input  logic clk,
    input  real  i_photo,
    output real  v_gn,
    output real  v_out,
    output real  v_buffered
);

    // block-run tables, indexed by level; filled by the bench before the run
    real level          [LEVELS];  // ambient photocurrent (A)
    real f_pd           [LEVELS];  // pd pole (Hz)
    real f_law          [LEVELS];  // corner of the law's own loop (Hz)
    real to_filter      [LEVELS];  // P1 current over the photocurrent
    real to_output      [LEVELS];  // P2 current over the photocurrent
    real carrier_output [LEVELS];  // P2 carrier over the photocurrent's carrier
    real i_n1           [LEVELS];  // N1 current (A)
    real v_n1           [LEVELS];  // vgn at that current (V)
    real n_ut           [LEVELS];  // I_N1 / gm(N1) (V)
    real r_out          [LEVELS];  // resistance at vout (Ohm)
    real g_buffer       [LEVELS];  // buffer's closed-loop gain
    real f_buffer       [LEVELS];  // buffer's pole (Hz)
    real g_servo        [LEVELS];  // servo transconductance, vout - vgn to trim (S)
    real f_servo        [LEVELS];  // servo's dominant pole (Hz)

    real c_filter;    // capacitance at vgn (F)
    real c_out;       // capacitance at vout (F)
    real v_dd;

    // state
    real i_pd;        // photocurrent after the pd pole
    real i_level;     // the level the law sees
    real i_trim;      // servo current into vgn

    localparam real PI = 3.14159265358979;

    // table position of a current, clamped to the ends, as index and fraction
    function automatic void locate(input real current, output int k, output real f);
        real x;
        x = $ln(current);
        if (x <= $ln(level[0])) begin
            k = 0;
            f = 0.0;
        end else if (x >= $ln(level[LEVELS-1])) begin
            k = LEVELS - 2;
            f = 1.0;
        end else begin
            k = 0;
            while (x > $ln(level[k+1])) k++;
            f = (x - $ln(level[k])) / ($ln(level[k+1]) - $ln(level[k]));
        end
    endfunction

    // log-linear interpolation of a table at a located position
    function automatic real between(input real values [LEVELS], input int k, input real f);
        return values[k] * $pow(values[k+1] / values[k], f);
    endfunction

    // a table at a current
    function automatic real at_level(input real values [LEVELS], input real current);
        int k;
        real f;
        locate(current, k, f);
        return between(values, k, f);
    endfunction

    // one first-order step towards a target with corner f
    function automatic real settle_to(input real state, input real target, input real f);
        return target + (state - target) * $exp(-2.0 * PI * f * DT);
    endfunction

    // N1 as a diode: exponential about the nearest operating point
    function automatic int n1_point(input real v);
        int k;
        k = 0;
        while (k < LEVELS - 1 && v > 0.5 * (v_n1[k] + v_n1[k+1])) k++;
        return k;
    endfunction

    function automatic real n1_current(input real v);
        int k;
        k = n1_point(v);
        return i_n1[k] * $exp((v - v_n1[k]) / n_ut[k]);
    endfunction

    function automatic real n1_slope(input real v);
        return n_ut[n1_point(v)];
    endfunction

    // start at the operating point of a level
    task automatic start(input real current);
        i_pd = current;
        i_level = current;
        i_trim = 0.0;
        v_gn = at_level(v_n1, current);
        v_out = v_gn;
        v_buffered = at_level(g_buffer, current) * v_out;
    endtask

    always @(posedge clk) begin
        int k;
        real f, ratio, i_filter, i_output, i_diode, i_sink;
        real resistance, tau, v_target;

        // the level the law sees, and the tables there
        locate(i_level, k, f);

        // pd pole and the law's own loop
        i_pd = settle_to(i_pd, i_photo, between(f_pd, k, f));
        i_level = settle_to(i_level, i_pd, between(f_law, k, f));

        // bypass law: P0's share of the level, and its share of what the
        // law's loop is too slow to follow; P1 and P2 copy P0 alike
        ratio = between(to_output, k, f) / between(to_filter, k, f);
        i_output = between(to_output, k, f) * i_level
                 + between(carrier_output, k, f) * (i_pd - i_level);
        i_filter = i_output / ratio;

        // filter node: C dv/dt = I_P1 + I_trim - I_N1(vgn), with N1 taken at
        // the end of the step (linearised), which stays stable through steps
        i_diode = n1_current(v_gn);
        v_gn = v_gn + DT * (i_filter + i_trim - i_diode)
                    / (c_filter + DT * i_diode / n1_slope(v_gn));
        i_diode = n1_current(v_gn);

        // output node: N2 copies I_N1 in the P2/P1 ratio, less its rds
        i_sink = ratio * i_diode;
        resistance = between(r_out, k, f);
        tau = resistance * c_out;
        v_target = v_gn + resistance * (i_output - i_sink);
        v_out = v_target + (v_out - v_target) * $exp(-DT / tau);
        if (v_out > v_dd) v_out = v_dd;
        if (v_out < 0.0) v_out = 0.0;

        // servo: one pole from vout - vgn to the trim current
        i_trim = settle_to(i_trim, between(g_servo, k, f) * (v_out - v_gn), between(f_servo, k, f));

        // buffer: closed-loop gain and pole
        v_buffered = settle_to(v_buffered, between(g_buffer, k, f) * v_out, between(f_buffer, k, f));
    end

endmodule
