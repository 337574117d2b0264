// ----------------------------------------------------------------------------
// sar_reset_tb.sv   reset test of trim_sar in Icarus
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic       en;
    logic [3:0] code;
    logic       strobe;
    logic       search;
    logic       done;
    logic       active;
    logic       wake;

    integer unknown_outputs = 0;
    integer wrong_reset_values = 0;
    integer samples = 0;

    trim_sar dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .en     (en),
        .code   (code),
        .strobe (strobe),
        .search (search),
        .done   (done),
        .active (active),
        .wake   (wake)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Output sampling
    // ------------------------------------------------------------------------
    // In reset the amplifier stays on (active high) and the gate switch open
    // (wake low), with the search outputs at zero.

    localparam logic [8:0] RESET_VALUES = 9'b0_1_0_0_0_0000;

    task automatic sample(input string where);
        logic [8:0] outputs;
        integer     bad;
        outputs = {wake, active, done, search, strobe, code};
        bad = 0;
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i]))
                bad++;
        if (bad > 0)
            $display("sar_reset: %0d unknown at %0t ns (%s), outputs %b",
                     bad, $time, where, outputs);
        unknown_outputs += bad;
        if (rst_n === 1'b0 && outputs !== RESET_VALUES) begin
            $display("sar_reset: outputs %b in reset at %0t ns (%s), expected %b",
                     outputs, $time, where, RESET_VALUES);
            wrong_reset_values++;
        end
        samples++;
    endtask

    // one sample in every half period once reset has acted
    task automatic run_cycles(input integer cycles, input string where);
        repeat (cycles) begin
            @(posedge clk); #1 sample(where);
            @(negedge clk); #1 sample(where);
        end
    endtask

    task automatic pulse_reset(input string where);
        #(PERIOD * 0.3) rst_n = 1'b0;
        #1 sample(where);
        @(posedge clk); #1 sample(where);
        #(PERIOD * 0.4) rst_n = 1'b1;
        #1 sample(where);
    endtask

    // ------------------------------------------------------------------------
    // Reset points
    // ------------------------------------------------------------------------

    // en is only ever unknown up to the middle of a search: after done active
    // follows it, so an unknown en there is an unknown input, not a reset fault.

    initial begin
        logic cmp_values [3];
        logic en_values [2];
        cmp_values = '{1'b0, 1'b1, 1'bx};
        en_values  = '{1'b1, 1'b0};

        foreach (cmp_values[k])
            foreach (en_values[j]) begin
                cmp = cmp_values[k];
                en  = en_values[j];

                // before any clock
                clock_on = 1'b0;
                clk      = 1'b0;
                rst_n    = 1'b1;
                #10 rst_n = 1'b0;
                #1 sample("before clock");
                #20 clock_on = 1'b1;
                run_cycles(2, "held before clock");
                @(negedge clk) rst_n = 1'b1;
                run_cycles(4, "search after first reset");

                // in the middle of a search
                pulse_reset("mid-search reset");
                run_cycles(14, "search after mid-search reset");

                // after done
                pulse_reset("reset after done");
                run_cycles(14, "search after late reset");

                // in standby
                en = 1'b0;
                run_cycles(4, "standby");
                pulse_reset("reset in standby");
                run_cycles(14, "search after standby reset");

                // while wake is high
                en = 1'b1;
                @(posedge wake);
                run_cycles(1, "wake");
                pulse_reset("reset in wake");
                run_cycles(14, "search after wake reset");

                // unknown en up to the middle of a search
                en = 1'bx;
                pulse_reset("reset with en unknown");
                run_cycles(6, "search with en unknown");
                en = en_values[j];
                run_cycles(10, "search after en is known");

                clock_on = 1'b0;
                #(PERIOD);
            end

        if (samples < 100) begin
            $display("sar_reset: only %0d samples taken", samples);
            $fatal(1);
        end
        $display("wrong_reset_values = %0d", wrong_reset_values);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $display("sar_reset: timeout");
        $fatal(1);
    end

endmodule
