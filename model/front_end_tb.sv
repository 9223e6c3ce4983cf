// Long record of the front end model: heartbeat on the carrier, ambient steps
`timescale 1ns / 1ps

module front_end_tb;

    localparam real DT = 1e-6;
    localparam real CARRIER = 10e3;
    localparam real HEARTBEAT = 1.2;
    localparam real DEPTH = 0.1;
    localparam real PULSE = 0.02;
    localparam int  PERIOD_STEPS = 100;
    localparam int  SETTLE_PERIODS = 10000;   // 1 s before each window
    localparam int  WINDOW_PERIODS = 25000;   // 2.5 s, three heartbeats
    localparam int  PERIODS = SETTLE_PERIODS + WINDOW_PERIODS;
    localparam int  SEGMENTS = 5;
    localparam real PI = 3.14159265358979;

    // the specification's gain, ratio and start-up limits
    localparam real GAIN_4N_MIN = 20.0;     // mV/nA
    localparam real RATIO_MIN_DB = 40.0;
    localparam real SETTLE_MAX = 20e-3;     // s

    real ambient [SEGMENTS] = '{4e-9, 100e-9, 4e-6, 100e-9, 4e-9};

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

    real level_mean [PERIODS];
    real amplitude [PERIODS];
    real gain [SEGMENTS];
    int failures = 0;

    initial begin
        string path;
        real t;

        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE");
        read_parameters(path);
        dut.start(ambient[0]);
        t = 0.0;

        for (int segment = 0; segment < SEGMENTS; segment++) begin
            real in_i, in_q, out_i, out_q;
            real final_level, final_amplitude, settle;
            in_i = 0.0; in_q = 0.0; out_i = 0.0; out_q = 0.0;

            for (int period = 0; period < PERIODS; period++) begin
                real sum, period_i, period_q;
                sum = 0.0; period_i = 0.0; period_q = 0.0;

                for (int k = 0; k < PERIOD_STEPS; k++) begin
                    real phase, carrier;
                    phase = 2.0 * PI * CARRIER * t;
                    carrier = DEPTH * ambient[segment]
                            * (1.0 + PULSE * $sin(2.0 * PI * HEARTBEAT * t)) * $sin(phase);
                    i_photo = ambient[segment] + carrier;
                    @(negedge clk);
                    t += DT;

                    sum += v_out;
                    period_i += v_buffered * $sin(phase);
                    period_q += v_buffered * $cos(phase);
                    if (period >= SETTLE_PERIODS) begin
                        in_i += carrier * $sin(phase);
                        in_q += carrier * $cos(phase);
                        out_i += v_buffered * $sin(phase);
                        out_q += v_buffered * $cos(phase);
                    end
                end

                level_mean[period] = sum / PERIOD_STEPS;
                amplitude[period] = 2.0 * $sqrt(period_i ** 2 + period_q ** 2) / PERIOD_STEPS;
            end

            // gain in mV/nA over the window
            gain[segment] = 1e-6 * $sqrt(out_i ** 2 + out_q ** 2) / $sqrt(in_i ** 2 + in_q ** 2);

            // settling: the last period outside 10 mV and 1 dB of the final
            final_level = level_mean[PERIODS-1];
            final_amplitude = 0.0;
            for (int period = SETTLE_PERIODS; period < PERIODS; period++)
                final_amplitude += amplitude[period] / WINDOW_PERIODS;
            settle = 0.0;
            for (int period = 0; period < PERIODS; period++) begin
                real miss_db, miss_level;
                miss_db = 20.0 * $log10(amplitude[period] / final_amplitude);
                miss_level = level_mean[period] - final_level;
                if (miss_level > 10e-3 || miss_level < -10e-3 || miss_db > 1.0 || miss_db < -1.0)
                    settle = (period + 1) / CARRIER;
            end

            $display("segment %0d ambient %g gain_mv_per_na %g settle_ms %g vgn %g vout %g",
                     segment, ambient[segment], gain[segment], 1e3 * settle, v_gn, final_level);
            if (!(settle <= SETTLE_MAX) || !(gain[segment] > 0.0)) begin
                failures++;
                $display("FAIL: segment %0d settles in %g ms with a gain of %g mV/nA",
                         segment, 1e3 * settle, gain[segment]);
            end
        end

        // gain checks: the rows' limits, and the same gain on the way back
        if (!(gain[0] >= GAIN_4N_MIN)) begin
            failures++;
            $display("FAIL: gain at 4 nA %g mV/nA", gain[0]);
        end
        if (!(20.0 * $log10(gain[0] / gain[2]) >= RATIO_MIN_DB)) begin
            failures++;
            $display("FAIL: gain ratio %g dB", 20.0 * $log10(gain[0] / gain[2]));
        end
        for (int segment = 3; segment < SEGMENTS; segment++) begin
            real back;
            back = 20.0 * $log10(gain[segment] / gain[SEGMENTS - 1 - segment]);
            if (!(back <= 0.1 && back >= -0.1)) begin
                failures++;
                $display("FAIL: segment %0d differs by %g dB from segment %0d", segment, back,
                         SEGMENTS - 1 - segment);
            end
        end

        $display("gain_4n = %g", gain[0]);
        $display("gain_100n = %g", gain[1]);
        $display("gain_4u = %g", gain[2]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
