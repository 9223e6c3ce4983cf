// Model sweeps: gain at every half decade of ambient, and a long spectrum
`timescale 1ns / 1ps

module front_end_sweep_tb;

    localparam real DT = 1e-6;
    localparam real CARRIER = 10e3;
    localparam real HEARTBEAT = 1.2;
    localparam real DEPTH = 0.1;
    localparam real PULSE = 0.02;
    localparam int  PERIOD_STEPS = 100;
    localparam int  LEVELS = 8;
    localparam real PI = 3.14159265358979;

    logic clk;
    initial clk = 1'b0;
    real i_photo;
    real v_gn, v_out, v_buffered;

    front_end_model #(.DT(DT)) dut (
        .clk(clk), .i_photo(i_photo),
        .v_gn(v_gn), .v_out(v_out), .v_buffered(v_buffered)
    );

    always #500 clk = ~clk;

    `include "front_end_parameters.svh"

    // complex amplitude of the output and the input's carrier at one frequency
    real out_i [7], out_q [7], in_i [7], in_q [7];
    real tone [7];

    task automatic run(input real ambient, input real pulse, input int settle_periods,
                       input int window_periods, input int tones);
        real t;
        t = 0.0;
        for (int n = 0; n < tones; n++) begin
            out_i[n] = 0.0; out_q[n] = 0.0; in_i[n] = 0.0; in_q[n] = 0.0;
        end
        for (int period = 0; period < settle_periods + window_periods; period++) begin
            for (int k = 0; k < PERIOD_STEPS; k++) begin
                real carrier;
                carrier = DEPTH * ambient * (1.0 + pulse * $sin(2.0 * PI * HEARTBEAT * t))
                        * $sin(2.0 * PI * CARRIER * t);
                i_photo = ambient + carrier;
                @(negedge clk);
                if (period >= settle_periods) begin
                    for (int n = 0; n < tones; n++) begin
                        real phase;
                        phase = 2.0 * PI * tone[n] * t;
                        out_i[n] += v_buffered * $sin(phase);
                        out_q[n] += v_buffered * $cos(phase);
                        in_i[n] += carrier * $sin(phase);
                        in_q[n] += carrier * $cos(phase);
                    end
                end
                t += DT;
            end
        end
    endtask

    function automatic real magnitude(input real i, input real q);
        return $sqrt(i ** 2 + q ** 2);
    endfunction

    initial begin
        string path;
        real ambient;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        read_parameters(path);

        // gain against ambient, 0.3 s to settle and 0.2 s to measure each
        tone[0] = CARRIER;
        for (int level = 0; level < LEVELS; level++) begin
            ambient = 4e-9 * 10.0 ** (0.5 * level);
            dut.start(ambient);
            run(ambient, 0.0, 3000, 2000, 1);
            $display("sweep %g gain_mv_per_na %g", ambient,
                     1e-6 * magnitude(out_i[0], out_q[0]) / magnitude(in_i[0], in_q[0]));
        end

        // spectrum at 100 nA over 10 s: carrier, heartbeat sidebands, harmonics
        tone = '{CARRIER, CARRIER - HEARTBEAT, CARRIER + HEARTBEAT,
                 CARRIER - 2.0 * HEARTBEAT, CARRIER + 2.0 * HEARTBEAT,
                 2.0 * CARRIER, 3.0 * CARRIER};
        dut.start(100e-9);
        run(100e-9, PULSE, 10000, 100000, 7);
        for (int n = 1; n < 7; n++)
            $display("spectrum %g out_dbc %g in_dbc %g", tone[n],
                     20.0 * $log10(magnitude(out_i[n], out_q[n]) / magnitude(out_i[0], out_q[0])),
                     20.0 * $log10((magnitude(in_i[n], in_q[n]) + 1e-30) / magnitude(in_i[0], in_q[0])));
        $finish;
    end

endmodule
