// ----------------------------------------------------------------------------
// sar_bench_tb.sv   self-checking search bench around the LNA model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The analog side is lna_model at each corner, read from its parameter file.
// The bench comparator says gm is above target when the model's gain at the
// code on the pins is above the target gain, and resolves on strobe.

module sar_bench_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    parameter string PARAMETER_FOLDER = "model/parameters";
    parameter int    SEED             = 7;

    localparam real PERIOD          = 100.0;
    localparam real TARGET_DB       = 13.0;
    localparam real TARGET_FRACTION = 0.5;    // sweep target within a code step
    localparam real STOP_NS         = 2500.0; // clock pause, a whole number of periods
    localparam int  CORNERS         = 4;
    localparam int  DONE_EDGE       = 10;
    localparam int  SYNC_EDGES      = 2;
    localparam int  WAKE_CLOCKS     = 3;
    localparam int  MSB_STROBE_EDGE = 3;
    localparam real REQUEST_NS      = 2000.0; // standby from the MSB strobe
    localparam int  TOGGLE_STEPS    = 20;

    // Times of en in ns, from the MSB strobe's rise (strobe_offsets), from
    // reset release (pulse_starts) and from the falling clock edge after edge
    // 14 (toggle steps). en never moves on a rising clock edge.
    real  strobe_offsets [0:2] = '{1.0, 50.0, 99.0};
    real  pulse_starts   [0:2] = '{60.0, 140.0, 640.0};
    real  pulse_widths   [0:5] = '{20.0, 50.0, 100.0, 150.0, 300.0, 700.0};
    logic toggle_levels  [0:TOGGLE_STEPS - 1] = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1,
                                                  0, 1, 0, 1, 0, 1, 0, 1, 0, 1};
    real  toggle_ns      [0:TOGGLE_STEPS - 1] = '{500.0, 800.0, 100.0, 400.0, 30.0,
                                                  310.0, 40.0,  160.0, 130.0, 60.0,
                                                  600.0, 100.0, 500.0, 100.0, 100.0,
                                                  1000.0, 521.0, 598.0, 500.0, 502.0};

    localparam int MODEL      = 0;
    localparam int STUCK_LOW  = 1;
    localparam int STUCK_HIGH = 2;

    logic       clk = 1'b0;
    logic       clock_run = 1'b1;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       en = 1'b1;
    logic [3:0] code;
    logic       strobe;
    logic       search;
    logic       done;
    logic       active;
    logic       wake;
    logic [3:0] undisturbed [0:CORNERS - 1];

    int     corner = 0;
    int     mode = MODEL;
    real    target_db = TARGET_DB;
    real    gain_table [0:CORNERS * 16 - 1];
    integer failures = 0;
    integer checks = 0;
    integer seed = SEED;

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

    // The clock toggles on a fixed 50 ns grid while clock_run is high, so a
    // pause never leaves a phase shorter than half a period.
    initial forever begin
        #(PERIOD / 2);
        if (clock_run)
            clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Models of the four corners
    // ------------------------------------------------------------------------
    // The models read the code on the pins during a search and table_code
    // while the bench builds its own table of gain against code.

    logic       reading = 1'b1;
    logic [3:0] table_code = 4'd15;
    logic [3:0] model_code;
    real        gain_tt, gain_ss_cold, gain_ss_hot, gain_ff_cold;
    real        vout [0:3];
    real        nf [0:3];
    real        iip3 [0:3];

    assign model_code = reading ? table_code : code;

    lna_model #(.PARAMETERS({PARAMETER_FOLDER, "/tt.txt"})) model_tt (
        .code (model_code), .vin (0.0), .vout (vout[0]),
        .gain_db (gain_tt), .nf_db (nf[0]), .iip3_dbm (iip3[0])
    );
    lna_model #(.PARAMETERS({PARAMETER_FOLDER, "/ss_cold.txt"})) model_ss_cold (
        .code (model_code), .vin (0.0), .vout (vout[1]),
        .gain_db (gain_ss_cold), .nf_db (nf[1]), .iip3_dbm (iip3[1])
    );
    lna_model #(.PARAMETERS({PARAMETER_FOLDER, "/ss_hot.txt"})) model_ss_hot (
        .code (model_code), .vin (0.0), .vout (vout[2]),
        .gain_db (gain_ss_hot), .nf_db (nf[2]), .iip3_dbm (iip3[2])
    );
    lna_model #(.PARAMETERS({PARAMETER_FOLDER, "/ff_cold.txt"})) model_ff_cold (
        .code (model_code), .vin (0.0), .vout (vout[3]),
        .gain_db (gain_ff_cold), .nf_db (nf[3]), .iip3_dbm (iip3[3])
    );

    function automatic string corner_name(input int index);
        case (index)
            0:       return "tt";
            1:       return "ss_cold";
            2:       return "ss_hot";
            default: return "ff_cold";
        endcase
    endfunction

    function automatic real model_gain(input int index);
        case (index)
            0:       return gain_tt;
            1:       return gain_ss_cold;
            2:       return gain_ss_hot;
            default: return gain_ff_cold;
        endcase
    endfunction

    function automatic real gain_of(input integer value);
        return gain_table[corner * 16 + value];
    endfunction

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator latch
    // ------------------------------------------------------------------------
    // The latch resolves a little after strobe rises and holds until the next
    // strobe. While search is low the comparator is unpowered, so cmp is
    // random there to catch any use of it outside a strobe.

    function automatic logic latch_decision();
        case (mode)
            STUCK_LOW:  return 1'b0;
            STUCK_HIGH: return 1'b1;
            default:    return model_gain(corner) > target_db;
        endcase
    endfunction

    always @(posedge strobe) cmp <= #5 latch_decision();
    always @(negedge search) cmp <= #5 $urandom(seed) & 1;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // what the bench comparator reads at a code, from the bench's own table
    function automatic logic trips(input logic [3:0] value);
        case (mode)
            STUCK_LOW:  return 1'b0;
            STUCK_HIGH: return 1'b1;
            default:    return gain_of(value) > target_db;
        endcase
    endfunction

    // code after the first decided bits, bit by bit
    function automatic logic [3:0] reference_code(input integer decided);
        logic [3:0] value;
        value = 4'b0000;
        for (int bit_index = 3; bit_index > 3 - decided; bit_index--) begin
            value[bit_index] = 1'b1;
            if (trips(value))
                value[bit_index] = 1'b0;
        end
        return value;
    endfunction

    function automatic logic [3:0] expected_result();
        return reference_code(4);
    endfunction

    // largest code whose gain stays at or below the target
    function automatic integer largest_below_target();
        integer best = 0;
        for (int value = 0; value < 16; value++)
            if (gain_of(value) <= target_db)
                best = value;
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Standby reference
    // ------------------------------------------------------------------------
    // Edge n is the nth rising clock edge after reset is released. active is
    // high up to the edge after done and then takes en as sampled SYNC_EDGES
    // edges earlier. wake is high for WAKE_CLOCKS clocks from every edge that
    // raises active. The bench never moves en on a rising clock edge.

    integer edges = 0;
    logic   en_sampled [1:SYNC_EDGES];
    logic   active_expected = 1'b1;
    logic   active_after_edge;
    logic   wake_expected = 1'b0;
    integer wake_end = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges           = 0;
            for (int k = 1; k <= SYNC_EDGES; k++)
                en_sampled[k] = 1'b0;
            active_expected = 1'b1;
            wake_expected   = 1'b0;
            wake_end        = 0;
        end else begin
            edges++;
            active_after_edge = edges <= DONE_EDGE || en_sampled[SYNC_EDGES];
            if (!active_expected && active_after_edge)
                wake_end = edges + WAKE_CLOCKS;
            active_expected = active_after_edge;
            wake_expected   = edges < wake_end;
            for (int k = SYNC_EDGES; k > 1; k--)
                en_sampled[k] = en_sampled[k - 1];
            en_sampled[1] = en;
        end
    end

    // ------------------------------------------------------------------------
    // Standby monitors
    // ------------------------------------------------------------------------
    // wake must rise together with active and fall WAKE_CLOCKS periods after
    // the last rise of active, unless a reset cuts it. The bench clock has no
    // delay to the outputs, so the times are exact.

    realtime active_rise_time = 0.0;
    realtime active_change_time = 0.0;
    integer  active_changes = 0;
    integer  search_starts = 0;

    always @(active) begin
        active_change_time = $realtime;
        active_changes++;
        if (active === 1'b1)
            active_rise_time = $realtime;
    end

    always @(posedge search) search_starts++;

    always @(posedge wake) begin
        #1;
        checks++;
        if (active_rise_time != $realtime - 1.0)
            fail($sformatf("wake rose %.1f ns after active", $realtime - 1.0 - active_rise_time));
    end

    always @(negedge wake) begin
        if (rst_n === 1'b1) begin
            checks++;
            if ($realtime - active_rise_time != WAKE_CLOCKS * PERIOD)
                fail($sformatf("wake fell %.1f ns after active rose", $realtime - active_rise_time));
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        $display("sar_bench: FAIL %s at %0t", what, $realtime);
    endtask

    // active and wake are held to the standby reference in every check
    task automatic expect_outputs(input string what, input logic [3:0] want_code,
                                  input logic want_strobe, input logic want_search,
                                  input logic want_done);
        checks++;
        if ({code, strobe, search, done, active, wake}
                !== {want_code, want_strobe, want_search, want_done, active_expected, wake_expected})
            fail($sformatf({"%s: code %b strobe %b search %b done %b active %b wake %b, ",
                            "expected %b %b %b %b %b %b"},
                           what, code, strobe, search, done, active, wake,
                           want_code, want_strobe, want_search, want_done,
                           active_expected, wake_expected));
    endtask

    // the standby pins on their own, against values given by the case
    task automatic expect_standby(input string what, input logic want_active, input logic want_wake);
        checks++;
        if ({active, wake} !== {want_active, want_wake})
            fail($sformatf("%s: active %b wake %b, expected %b %b",
                           what, active, wake, want_active, want_wake));
    endtask

    // Outputs after clock edge n of a search (n = 1 is the first edge after
    // reset is released), from the bit-by-bit reference.
    task automatic expect_cycle(input integer n, input string what);
        logic [3:0] reference;
        integer     decided;
        decided = (n < 4) ? 0 : (n - 2) / 2;
        if (decided > 4)
            decided = 4;
        reference = reference_code(decided);
        if (n >= 2 && decided < 4)
            reference[3 - decided] = 1'b1;
        expect_outputs(what, (n < 2) ? 4'b0000 : reference,
                       (n >= 3 && n <= 9 && n % 2 == 1),
                       (n >= 1 && n <= 9),
                       (n >= 10));
    endtask

    // every case ends here: a defined code, the expected one, with done
    // Icarus 13 misreads $isunknown of a concatenation, so it takes a copy.
    task automatic expect_settled(input string what, input logic [3:0] want);
        logic [4:0] settled;
        settled = {code, done};
        checks++;
        if ($isunknown(settled))
            fail($sformatf("%s: code %b done %b not defined", what, code, done));
        else if (done !== 1'b1 || code !== want)
            fail($sformatf("%s: code %0d done %b, expected code %0d with done", what, code, done, want));
        expect_outputs(what, want, 1'b0, 1'b0, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // Sequence steps
    // ------------------------------------------------------------------------

    task automatic start_search();
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        expect_outputs("in reset", 4'b0000, 1'b0, 1'b0, 1'b0);
        search_starts = 0;
        @(negedge clk) rst_n = 1'b1;
    endtask

    // follows edges first to last of a search, sampled mid-cycle
    task automatic follow(input integer first, input integer last, input string what);
        for (int n = first; n <= last; n++) begin
            @(negedge clk);
            expect_cycle(n, what);
        end
    endtask

    // holds the clock for STOP_NS, checking that nothing moves
    task automatic pause_clock(input integer edge_count, input string what);
        clock_run = 1'b0;
        repeat (5) begin
            #(STOP_NS / 5);
            expect_cycle(edge_count, what);
        end
        clock_run = 1'b1;
    endtask

    // a search that en must not disturb, held to the code of the same corner
    // with en high
    task automatic expect_undisturbed(input string what);
        checks++;
        if (search_starts != 1)
            fail($sformatf("%s: %0d searches since reset", what, search_starts));
        expect_settled(what, undisturbed[corner]);
    endtask

    // search edges with en moved by the case, active high and wake low to done
    task automatic follow_request(input integer last, input string what);
        for (int n = 1; n <= last; n++) begin
            @(negedge clk);
            expect_cycle(n, what);
            if (n <= DONE_EDGE)
                expect_standby($sformatf("%s, edge %0d", what, n), 1'b1, 1'b0);
        end
    endtask

    task automatic report_case(input string what, input integer failures_before);
        $display("sar_bench: %s at %s, %0d failures", what, corner_name(corner),
                 failures - failures_before);
    endtask

    // target between code position and the next, below code 0 and above 15 too
    function automatic real target_at(input integer position);
        if (position < 0)
            return gain_of(0) - TARGET_FRACTION * (gain_of(1) - gain_of(0));
        if (position > 14)
            return gain_of(15) + TARGET_FRACTION * (gain_of(15) - gain_of(14));
        return gain_of(position) + TARGET_FRACTION * (gain_of(position + 1) - gain_of(position));
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // a missing file must fail here even if a model would not stop
        for (int index = 0; index < CORNERS; index++) begin
            int file;
            file = $fopen({PARAMETER_FOLDER, "/", corner_name(index), ".txt"}, "r");
            checks++;
            if (file == 0)
                fail($sformatf("no parameter file for %s in %s", corner_name(index), PARAMETER_FOLDER));
            else
                $fclose(file);
        end

        // gain of every code at every corner, read from the models, with
        // finite NF and IIP3 beside it
        #1;
        for (int value = 0; value < 16; value++) begin
            table_code = value[3:0];
            #1;
            for (int index = 0; index < CORNERS; index++) begin
                gain_table[index * 16 + value] = model_gain(index);
                checks++;
                if (!finite(nf[index]) || !finite(iip3[index]))
                    fail($sformatf("%s at code %0d gives NF %f dB and IIP3 %f dBm",
                                   corner_name(index), value, nf[index], iip3[index]));
            end
        end
        reading = 1'b0;

        // Finite gain at every corner, rising with code at tt, where the
        // threshold sweep runs. At ss_hot the fitted gain bends over above
        // code 9, as the transistors' S21 at codes 8 and 15 does, while the
        // replica's gm that the chip compares still rises with current.
        for (int index = 0; index < CORNERS; index++) begin
            corner = index;
            for (int value = 0; value < 16; value++) begin
                checks++;
                if (gain_of(value) != gain_of(value) || gain_of(value) > 1.0e3 || gain_of(value) < -1.0e3)
                    fail($sformatf("%s gain at code %0d is %f", corner_name(index), value, gain_of(value)));
                else if (index == 0 && value > 0 && gain_of(value) <= gain_of(value - 1))
                    fail($sformatf("%s gain falls from code %0d to %0d", corner_name(index), value - 1, value));
            end
        end

        // every threshold position at tt, below code 0 to above code 15
        corner = 0;
        mode = MODEL;
        for (int position = -1; position <= 15; position++) begin
            target_db = target_at(position);
            start_search();
            follow(1, 14, "search");
            expect_settled($sformatf("threshold above code %0d", position), largest_below_target());
        end

        // every corner at the 13 dB target
        target_db = TARGET_DB;
        for (int index = 0; index < CORNERS; index++) begin
            corner = index;
            start_search();
            follow(1, 14, $sformatf("%s search", corner_name(index)));
            expect_settled($sformatf("%s result", corner_name(index)), expected_result());
            checks++;
            if (expected_result() != largest_below_target())
                fail($sformatf("%s search rule gives %0d, largest code under target %0d",
                               corner_name(index), expected_result(), largest_below_target()));
            $display("sar_bench: %s settles at code %0d, model gain %.3f dB against %.1f dB",
                     corner_name(index), code, gain_of(code), target_db);
            undisturbed[index] = code;
        end

        // comparator stuck at one value
        corner = 0;
        mode = STUCK_HIGH;
        start_search();
        follow(1, 14, "cmp stuck at 1");
        expect_settled("cmp stuck at 1", 4'd0);
        mode = STUCK_LOW;
        start_search();
        follow(1, 14, "cmp stuck at 0");
        expect_settled("cmp stuck at 0", 4'd15);
        mode = MODEL;

        // reset in mid-search restarts it, at every edge of the search
        target_db = target_at(6);
        for (int stop = 1; stop <= 10; stop++) begin
            start_search();
            follow(1, stop, "before restart");
            #(PERIOD / 4) rst_n = 1'b0;
            #1 expect_outputs("asynchronous reset", 4'b0000, 1'b0, 1'b0, 1'b0);
            @(negedge clk);
            expect_outputs("held in reset", 4'b0000, 1'b0, 1'b0, 1'b0);
            @(negedge clk) rst_n = 1'b1;
            follow(1, 12, "restarted search");
            expect_settled("restarted result", expected_result());
        end

        // clock paused after every edge of the search, low and high
        for (int stop = 1; stop <= 10; stop++) begin
            start_search();
            follow(1, stop, "before pause");
            #(PERIOD / 4) pause_clock(stop, "clock paused low");
            follow(stop + 1, 14, "after low pause");
            expect_settled($sformatf("paused low after edge %0d", stop), expected_result());

            start_search();
            follow(1, stop, "before pause");
            @(posedge clk);
            #(PERIOD / 4) pause_clock(stop + 1, "clock paused high");
            follow(stop + 1, 14, "after high pause");
            expect_settled($sformatf("paused high after edge %0d", stop), expected_result());
        end

        // reset while the clock is paused, then a full search
        target_db = TARGET_DB;
        start_search();
        follow(1, 5, "before paused reset");
        #(PERIOD / 4) clock_run = 1'b0;
        #(STOP_NS / 2) rst_n = 1'b0;
        #1 expect_outputs("reset without clock", 4'b0000, 1'b0, 1'b0, 1'b0);
        #(STOP_NS / 2) rst_n = 1'b1;
        #(PERIOD) clock_run = 1'b1;
        follow(1, 14, "search after paused reset");
        expect_settled("paused reset result", expected_result());

        // code holds after done
        repeat (50) begin
            @(negedge clk);
            expect_outputs("hold", expected_result(), 1'b0, 1'b0, 1'b1);
        end

        // ====================================================================
        // Standby request at every corner
        // ====================================================================

        target_db = TARGET_DB;
        mode = MODEL;
        for (int index = 0; index < CORNERS; index++) begin
            integer  failures_before;
            integer  return_edge;
            integer  changes_before;
            integer  last_edge;
            realtime step_start;
            realtime latency;
            string   what;

            corner = index;

            // en low at reset release
            failures_before = failures;
            en = 1'b0;
            start_search();
            for (int n = 1; n <= DONE_EDGE + 10; n++) begin
                @(negedge clk);
                expect_cycle(n, "en low at release");
                expect_standby($sformatf("en low at release, edge %0d", n), n <= DONE_EDGE, 1'b0);
            end
            expect_undisturbed("en low at release");
            report_case("en low at release", failures_before);

            // en falling at the MSB strobe and rising 2 us later
            failures_before = failures;
            return_edge = MSB_STROBE_EDGE + $rtoi(REQUEST_NS / PERIOD) + 1 + SYNC_EDGES;
            foreach (strobe_offsets[k]) begin
                what = $sformatf("standby %.0f ns into the MSB strobe", strobe_offsets[k]);
                en = 1'b1;
                start_search();
                fork
                    begin
                        @(posedge strobe);
                        #(strobe_offsets[k]) en = 1'b0;
                        #(REQUEST_NS) en = 1'b1;
                    end
                    for (int n = 1; n <= return_edge + WAKE_CLOCKS + 3; n++) begin
                        @(negedge clk);
                        expect_cycle(n, what);
                        expect_standby($sformatf("%s, edge %0d", what, n),
                                       n <= DONE_EDGE || n >= return_edge,
                                       n >= return_edge && n < return_edge + WAKE_CLOCKS);
                    end
                join
                expect_undisturbed(what);
            end
            report_case("standby at the MSB strobe", failures_before);

            // en pulses shorter than the search, low on high en and high on low
            failures_before = failures;
            for (int polarity = 0; polarity < 2; polarity++)
                foreach (pulse_widths[w])
                    foreach (pulse_starts[t]) begin
                        what = $sformatf("%s pulse of %.0f ns at %.0f ns",
                                         polarity ? "high" : "low", pulse_widths[w], pulse_starts[t]);
                        en = (polarity == 0);
                        start_search();
                        fork
                            begin
                                #(pulse_starts[t]) en = ~en;
                                #(pulse_widths[w]) en = ~en;
                            end
                            follow_request(DONE_EDGE + 14, what);
                        join
                        expect_undisturbed(what);
                    end
            report_case("en pulses during the search", failures_before);

            // en toggling after done
            failures_before = failures;
            en = 1'b1;
            start_search();
            follow_request(14, "before toggling");
            last_edge = 14 + SYNC_EDGES + WAKE_CLOCKS + 2;
            foreach (toggle_ns[k])
                last_edge += $rtoi(toggle_ns[k] / PERIOD) + 1;
            fork
                foreach (toggle_ns[k]) begin
                    step_start = $realtime;
                    changes_before = active_changes;
                    en = toggle_levels[k];
                    #(toggle_ns[k]);

                    // after a settled level, one change of active 2 to 3 clocks on
                    if (k > 0 && toggle_ns[k] >= 400.0 && toggle_ns[k - 1] >= 400.0) begin
                        latency = active_change_time - step_start;
                        checks++;
                        if (active_changes - changes_before != 1
                                || latency <= SYNC_EDGES * PERIOD
                                || latency > (SYNC_EDGES + 1) * PERIOD)
                            fail($sformatf("en to %b: %0d changes of active, the last %.1f ns on",
                                           toggle_levels[k], active_changes - changes_before,
                                           latency));
                    end
                end
                for (int n = 15; n <= last_edge; n++) begin
                    @(negedge clk);
                    expect_cycle(n, "en toggling after done");
                end
            join
            expect_undisturbed("en toggling after done");
            report_case("en toggling after done", failures_before);
        end
        en = 1'b1;

        if (checks < 1000) begin
            $display("sar_bench: only %0d checks made", checks);
            $fatal(1);
        end
        $display("sar_bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #10ms;
        $display("sar_bench: timeout");
        $fatal(1);
    end

endmodule
