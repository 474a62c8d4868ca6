// Modulation-amplitude self-test from the trip points of a nine-ones and a seven-ones pattern.
module selftest (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              tick,        // word clock edge
    input  logic              start,
    input  logic              abort,
    input  logic              found,       // trip search ended at the last tick
    input  logic [5:0]        result,
    input  logic              rail,
    output logic              run,         // trip searches wanted
    output logic              done,        // one tick after the second search
    output logic [15:0]       pattern,     // first sent bit in bit 0
    output logic signed [6:0] difference,  // nine-ones trip less seven-ones trip
    output logic              rail_flag    // either search ended at code 0 or 63
);

    // The extra one and the missing one fall in the slots that start at the rising and the
    // falling edge of I. Those two slots always add up to half a period, so the difference does
    // not follow the duty cycle of either clock.
    localparam logic [15:0] NINE_ONES  = 16'h01ff;  // 1111111110000000
    localparam logic [15:0] SEVEN_ONES = 16'h03f8;  // 0001111111000000

    logic       seven;      // seven-ones pattern on
    logic [5:0] code_nine;
    logic       rail_nine;

    assign pattern = seven ? SEVEN_ONES : NINE_ONES;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run        <= 1'b0;
            done       <= 1'b0;
            seven      <= 1'b0;
            code_nine  <= '0;
            rail_nine  <= 1'b0;
            difference <= '0;
            rail_flag  <= 1'b0;
        end else if (tick) begin
            done <= 1'b0;

            if (abort) begin
                run   <= 1'b0;
                seven <= 1'b0;
            end else if (start) begin
                run   <= 1'b1;
                seven <= 1'b0;
            end else if (run && found && !seven) begin
                code_nine <= result;
                rail_nine <= rail;
                seven     <= 1'b1;
            end else if (run && found) begin
                difference <= $signed({1'b0, code_nine}) - $signed({1'b0, result});
                rail_flag  <= rail_nine || rail;
                run        <= 1'b0;
                seven      <= 1'b0;
                done       <= 1'b1;
            end
        end
    end

endmodule
