// Bring-up sequencer from supplies good to training, self-test and mission mode.
module bringup_seq #(
    parameter int SUPPLY_TIMEOUT = 16384,  // word clocks
    parameter int SUPPLY_SETTLE  = 256,
    parameter int TRAIN_TIMEOUT  = 8192
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tick,            // word clock edge
    input  logic       vdd_good,
    input  logic       vcc_good,
    input  logic       train_request,
    input  logic       loop_done,
    input  logic       selftest_request,
    input  logic       selftest_done,
    output logic [2:0] state,
    output logic       train_accept,    // clears the request
    output logic       train_start,
    output logic       train_abort,
    output logic       selftest_accept,
    output logic       selftest_start,
    output logic       selftest_abort,
    output logic       training,
    output logic       selftest,
    output logic       bias_allowed,
    output logic       supply_timeout,
    output logic       train_timeout
);

    localparam logic [2:0] OFF      = 3'd0;
    localparam logic [2:0] SETTLE   = 3'd1;
    localparam logic [2:0] READY    = 3'd2;
    localparam logic [2:0] TRAIN    = 3'd3;
    localparam logic [2:0] SELFTEST = 3'd4;

    logic [15:0] count;
    logic        supplies;
    logic        train_end;
    logic        test_next;  // self-test follows this tick

    assign supplies     = vdd_good && vcc_good;
    assign training     = state == TRAIN;
    assign selftest     = state == SELFTEST;
    assign bias_allowed = state == READY && vcc_good;
    assign train_accept = tick && state == READY && supplies && train_request;
    assign train_end    = loop_done || count == 16'(TRAIN_TIMEOUT - 1);

    // A self-test requested with a training follows it straight away, so the bias stays off
    // between the two.
    assign test_next = selftest_request && ((state == READY && !train_request) || (training && train_end));
    assign selftest_accept = tick && supplies && test_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            count          <= '0;
            train_start    <= 1'b0;
            train_abort    <= 1'b0;
            selftest_start <= 1'b0;
            selftest_abort <= 1'b0;
            supply_timeout <= 1'b0;
            train_timeout  <= 1'b0;
        end else if (tick) begin
            train_start    <= 1'b0;
            train_abort    <= 1'b0;
            selftest_start <= 1'b0;
            selftest_abort <= 1'b0;
            count          <= count + 1'b1;

            if (!supplies && state != OFF) begin
                state          <= OFF;
                count          <= '0;
                train_abort    <= training;
                selftest_abort <= selftest;
            end else begin
                case (state)
                    OFF: begin
                        if (supplies) begin
                            state <= SETTLE;
                            count <= '0;
                        end else if (count == 16'(SUPPLY_TIMEOUT - 1)) begin
                            supply_timeout <= 1'b1;
                        end else if (count == 16'hffff) begin
                            count <= count;
                        end
                    end

                    SETTLE:
                        if (count == 16'(SUPPLY_SETTLE - 1))
                            state <= READY;

                    READY:
                        if (train_request) begin
                            state         <= TRAIN;
                            count         <= '0;
                            train_start   <= 1'b1;
                            train_timeout <= 1'b0;
                        end else if (test_next) begin
                            state          <= SELFTEST;
                            selftest_start <= 1'b1;
                        end

                    TRAIN:
                        if (train_end) begin
                            state          <= test_next ? SELFTEST : READY;
                            count          <= '0;
                            selftest_start <= test_next;
                            if (!loop_done) begin
                                train_abort   <= 1'b1;
                                train_timeout <= 1'b1;
                            end
                        end

                    SELFTEST:
                        if (selftest_done)
                            state <= READY;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
