// ----------------------------------------------------------------------------
// lna_model.sv   Real-number model of the LNA against trim code
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The figures follow the trim current I_t = (9 + code)/15 of nominal through
// x = log10((9 + code) / 24), from transistor figures at the fit codes 0, 8
// and 15 of one corner:
//
//   G(code)  = G15  + 20 (gain_slope  x + gain_bend  x^2)              [dB]
//   NF(code) = NF15 + 10 (noise_slope x + noise_bend x^2)              [dB]
//   c(code)  = c_a (c_b / c_a)^t,  t = (x - x_a) / (x_b - x_a)       [1/V^2]
//   vout     = a1 vin + a3 vin^3,  a1 = 10^(G/20),  a3 = c a1          [V]
//   IIP3     = 10 log10((4/3) / |c| / (2 * 50 ohm) / 1 mW)            [dBm]
//
// vin is the incident wave at the 50 ohm input (half the open-circuit source
// voltage) and vout the voltage across the 50 ohm load, so a1 in dB is S21.
// c is a3/a1, and c_a, c_b are the cubic_N parameters of the fit codes a and
// b on either side of code. Between them IIP3 in dBm is a straight line in
// x, which never leaves the two fitted values, while a quadratic through
// three codes overshoots where the transistors' IIP3 bends more than once.
// Across a change of sign, c itself is the straight line in x.
//
// PARAMETERS names a file of 'name value' lines, one for each of the nine
// names below, with '#' starting a comment line.

module lna_model #(
    parameter PARAMETERS = ""
) (
    input  logic [3:0] code,
    input  real        vin,
    output real        vout,
    output real        gain_db,
    output real        nf_db,
    output real        iip3_dbm
);

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    localparam int COUNT = 9;

    string names [COUNT] = '{"gain_15_db", "gain_slope", "gain_bend", "nf_15_db",
                             "noise_slope", "noise_bend", "cubic_0", "cubic_8", "cubic_15"};
    real   values [COUNT];
    bit    seen [COUNT];

    real gain_15_db, gain_slope, gain_bend, nf_15_db, noise_slope, noise_bend;
    real cubic_0, cubic_8, cubic_15;

    int    file, fields, found, number;
    string line, name, word, extra;
    real   value;

    initial begin
        file = $fopen(PARAMETERS, "r");
        if (file == 0)
            $fatal(1, "lna_model: cannot open parameter file '%s'", PARAMETERS);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if (line.len() > 0 && line[0] == "#")
                continue;

            // Exactly a name and a finite number, nothing after them
            fields = $sscanf(line, "%s %s %s", name, word, extra);
            if (fields != 2 || $sscanf(word, "%f%s", value, extra) != 1 || value != value || value - value != 0.0)
                $fatal(1, "lna_model: %s line %0d is not 'name value': %s", PARAMETERS, number, line);

            found = -1;
            for (int index = 0; index < COUNT; index++)
                if (names[index] == name)
                    found = index;
            if (found < 0)
                $fatal(1, "lna_model: %s line %0d has unknown name %s", PARAMETERS, number, name);
            if (seen[found])
                $fatal(1, "lna_model: %s line %0d repeats %s", PARAMETERS, number, name);
            seen[found]   = 1;
            values[found] = value;
        end
        $fclose(file);

        for (int index = 0; index < COUNT; index++)
            if (!seen[index])
                $fatal(1, "lna_model: %s has no %s", PARAMETERS, names[index]);

        gain_15_db  = values[0];
        gain_slope  = values[1];
        gain_bend   = values[2];
        nf_15_db    = values[3];
        noise_slope = values[4];
        noise_bend  = values[5];
        cubic_0     = values[6];
        cubic_8     = values[7];
        cubic_15    = values[8];
    end

    // ------------------------------------------------------------------------
    // Figures against code
    // ------------------------------------------------------------------------

    localparam real X_0  = $log10(9.0 / 24.0);
    localparam real X_8  = $log10(17.0 / 24.0);
    localparam real X_15 = 0.0;

    real x, x_a, x_b, t;
    real c_a, c_b, c;
    real a1, a3;

    always @* begin
        x       = $log10((9.0 + code) / 24.0);
        gain_db = gain_15_db + 20.0 * (gain_slope * x + gain_bend * x * x);
        nf_db   = nf_15_db + 10.0 * (noise_slope * x + noise_bend * x * x);

        // Fit codes either side
        if (code <= 8) begin
            x_a = X_0;  c_a = cubic_0;
            x_b = X_8;  c_b = cubic_8;
        end else begin
            x_a = X_8;  c_a = cubic_8;
            x_b = X_15; c_b = cubic_15;
        end
        t = (x - x_a) / (x_b - x_a);
        c = (c_a * c_b > 0.0) ? c_a * (c_b / c_a) ** t : c_a + t * (c_b - c_a);

        a1       = 10.0 ** (gain_db / 20.0);
        a3       = c * a1;
        iip3_dbm = (c == 0.0) ? 1.0e9 : 10.0 * $log10((4.0 / 3.0) / (c < 0.0 ? -c : c) / 100.0 / 1.0e-3);
        vout     = a1 * vin + a3 * vin * vin * vin;
    end

endmodule
