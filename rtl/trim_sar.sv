// ----------------------------------------------------------------------------
// trim_sar.sv   4-bit successive-approximation gm trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       en,
    output logic [3:0] code,
    output logic       strobe,
    output logic       search,
    output logic       done,
    output logic       active,
    output logic       wake
);

    // ------------------------------------------------------------------------
    // State encoding
    // ------------------------------------------------------------------------

    typedef enum logic [2:0] {
        START   = 3'd0,
        POWER   = 3'd1,
        SETTLE  = 3'd2,
        DECIDE  = 3'd3,
        HOLD    = 3'd4
    } state_t;

    state_t     state;
    logic [3:0] trial;

    // ------------------------------------------------------------------------
    // Search sequence
    // ------------------------------------------------------------------------
    // cmp comes straight from the comparator latch and has no synchroniser.
    // It is read only at the clock edge that ends a strobe, after the latch
    // has had a full clock period (100 ns) to resolve against a regeneration
    // time constant of tens of picoseconds, and the latch holds its decision
    // until strobe falls, which happens a clock-to-output delay after that
    // edge. The sampled value is therefore stable at every register that uses
    // it, and a synchroniser would only add a clock of latency per bit.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= START;
            trial  <= 4'b0000;
            code   <= 4'b0000;
            strobe <= 1'b0;
            search <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)

                // power up the replica and comparator
                START: begin
                    search <= 1'b1;
                    state  <= POWER;
                end

                // first trial bit
                POWER: begin
                    trial <= 4'b1000;
                    code  <= 4'b1000;
                    state <= SETTLE;
                end

                // bias settled, latch the comparator
                SETTLE: begin
                    strobe <= 1'b1;
                    state  <= DECIDE;
                end

                // keep or clear the trial bit, try the next one
                DECIDE: begin
                    strobe <= 1'b0;
                    if (cmp)
                        code <= (code & ~trial) | (trial >> 1);
                    else
                        code <= code | (trial >> 1);
                    trial <= trial >> 1;
                    if (trial[0]) begin
                        search <= 1'b0;
                        done   <= 1'b1;
                        state  <= HOLD;
                    end else begin
                        state  <= SETTLE;
                    end
                end

                // code holds until the next reset
                default: begin
                    state <= HOLD;
                end

            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Standby request
    // ------------------------------------------------------------------------
    // en comes from another clock domain and is read only behind two flops.
    // active is set in reset and held until done, so a standby request during
    // the search waits for the code and no en pulse can reach the search.
    // active and wake leave straight from flops because they drive macro pins.

    logic       en_meta;
    logic       en_sync;
    logic       active_next;
    logic [1:0] wake_left;

    assign active_next = en_sync | ~done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            active    <= 1'b1;
            wake      <= 1'b0;
            wake_left <= 2'd0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            active  <= active_next;

            // three clocks of wake after active rises
            // No wake at power-up, because active is high from reset on.
            if (!active && active_next) begin
                wake      <= 1'b1;
                wake_left <= 2'd2;
            end else if (wake_left != 2'd0) begin
                wake_left <= wake_left - 2'd1;
            end else begin
                wake      <= 1'b0;
            end
        end
    end

endmodule
