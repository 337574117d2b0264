// ----------------------------------------------------------------------------
// lna_model_tb.sv   Model figures at one code from a parameter file
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module lna_model_tb #(
    parameter PARAMETERS = ""
);

    logic [3:0] code;
    real        vin;
    real        vout, gain_db, nf_db, iip3_dbm;

    lna_model #(.PARAMETERS(PARAMETERS)) dut (
        .code     (code),
        .vin      (vin),
        .vout     (vout),
        .gain_db  (gain_db),
        .nf_db    (nf_db),
        .iip3_dbm (iip3_dbm)
    );

    // ------------------------------------------------------------------------
    // Tones through the real-valued path
    // ------------------------------------------------------------------------
    // 1 mV and 10 mV at 4 GHz, 64 samples a period over 16 periods, each
    // correlated against the tone. The fundamental of a1 A + a3 A^3 is exactly
    // (a1 + 0.75 a3 A^2) A, so the two tones give a1 and a3 of the path.

    localparam real TONE_HZ = 4.0e9;
    localparam real SMALL   = 1.0e-3;
    localparam real LARGE   = 1.0e-2;
    localparam int  SAMPLES = 64 * 16;
    localparam real PI      = 3.14159265358979;

    int  code_value;
    real small_gain, large_gain, path_a3, path_a1;

    task automatic tone_gain(input real amplitude, output real gain);
        real in_phase, quadrature, phase;
        in_phase   = 0.0;
        quadrature = 0.0;
        for (int sample = 0; sample < SAMPLES; sample++) begin
            phase = 2.0 * PI * sample / 64.0;
            vin   = amplitude * $sin(phase);
            #(1.0e12 / TONE_HZ / 64.0);
            in_phase   = in_phase + vout * $sin(phase);
            quadrature = quadrature + vout * $cos(phase);
        end
        gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / SAMPLES / amplitude;
    endtask

    initial begin
        if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 15)
            $fatal(1, "lna_model_tb: +code=N with N from 0 to 15 is needed");
        code = code_value[3:0];
        vin  = 0.0;

        tone_gain(SMALL, small_gain);
        tone_gain(LARGE, large_gain);
        path_a3 = (large_gain - small_gain) / (0.75 * (LARGE * LARGE - SMALL * SMALL));
        path_a1 = small_gain - 0.75 * path_a3 * SMALL * SMALL;

        $display("model_s21_db = %.6f", gain_db);
        $display("model_nf_db = %.6f", nf_db);
        $display("model_path_gain_db = %.6f", 20.0 * $log10(path_a1));
        $display("model_path_cubic = %.6g", path_a3 / path_a1);
        $display("iip3_dbm = %.6f", iip3_dbm);
        $finish;
    end

endmodule
