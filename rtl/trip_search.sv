// Threshold search for the comparator trip point of the pattern on the slice.
module trip_search #(
    parameter int SETTLE_WORDS = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,    // word clock edge
    input  logic       run,     // one search after another while high
    input  logic       cmp,
    output logic       found,   // a search ended at the last tick
    output logic [5:0] result,
    output logic       rail,
    output logic [5:0] thr
);

    localparam logic [5:0] THR_MIDDLE = 6'd32;
    localparam int         COUNT_BITS = $clog2(SETTLE_WORDS);

    logic                  searching;
    logic [COUNT_BITS-1:0] settle_count;
    logic [2:0]            bit_index;
    logic                  waited;        // decision due at the next tick
    logic [5:0]            code;          // bits decided so far
    logic [5:0]            decision;
    logic                  last;          // last decision of a search at this tick

    assign decision = cmp ? thr : code;
    assign last     = run && searching && waited && bit_index == 3'd0;
    assign rail     = (result == 6'd0) || (result == 6'd63);

    // RESULT
    // The result is registered for the caller, because the duty-cycle trim does not fit behind
    // the comparator in two clk periods. The caller acts one tick after the last decision.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            found  <= 1'b0;
            result <= '0;
        end else if (tick) begin
            found <= last;
            if (last)
                result <= decision;
        end
    end

    // SETTLE AND SEARCH
    // The caller sets a new pattern or code at the tick of found, so the settling count holds at
    // zero through that tick and then runs from it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching    <= 1'b0;
            settle_count <= '0;
            bit_index    <= '0;
            waited       <= 1'b0;
            code         <= '0;
            thr          <= THR_MIDDLE;
        end else if (tick) begin
            if (!run || last) begin
                searching    <= 1'b0;
                settle_count <= '0;
                thr          <= THR_MIDDLE;
            end else if (!searching) begin
                if (!found)
                    settle_count <= settle_count + 1'b1;
                if (settle_count == COUNT_BITS'(SETTLE_WORDS - 1)) begin
                    searching <= 1'b1;
                    bit_index <= 3'd5;
                    code      <= '0;
                    waited    <= 1'b0;
                end
            end else begin
                // One decision every two ticks, because the comparator decides at the tick
                // after thr changes and the result is sampled at the tick after that.
                waited <= ~waited;
                if (waited) begin
                    code      <= decision;
                    thr       <= decision | (6'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                end
            end
        end
    end

endmodule
