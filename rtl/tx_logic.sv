// Logic of the transmit slice: words, 2:1 stage, registers, sequencer, duty loop and self-test.
module tx_logic (
    input  logic        clk,        // ck265, 265.625 MHz
    input  logic        rst_n,
    input  logic        vdd_good,
    input  logic        vcc_good,

    // register bus
    input  logic [3:0]  bus_addr,
    input  logic [7:0]  bus_wdata,
    input  logic        bus_write,
    output logic [7:0]  bus_rdata,

    // words
    input  logic [63:0] word_in,
    input  logic [63:0] loop_word,  // returned stream for the PRBS checker
    output logic        ckw,        // word clock, 132.8125 MHz
    output logic        busy,

    // slice
    output logic [31:0] d,
    output logic [3:0]  mod,
    output logic [2:0]  tap,
    output logic [3:0]  bias,
    output logic        bias_en,
    output logic [4:0]  dcci,
    output logic [4:0]  dccq,
    output logic [5:0]  thr,
    input  logic        cmp
);

    localparam logic [3:0] MOD_TRAINING = 4'd15;

    // RESET AND CLOCKING
    logic reset_n;
    logic tick;

    sync_bit reset_sync (.clk, .rst_n, .async_in(1'b1), .sync_out(reset_n));

    // Every register moves on the rising clk edge where ckw rises, so the codes and thr change
    // with the comparator's own clock.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            ckw <= 1'b0;
        else
            ckw <= ~ckw;
    end

    assign tick = ~ckw;

    // SUPPLIES
    logic vdd_ok;
    logic vcc_ok;

    sync_bit vdd_sync (.clk, .rst_n(reset_n), .async_in(vdd_good), .sync_out(vdd_ok));
    sync_bit vcc_sync (.clk, .rst_n(reset_n), .async_in(vcc_good), .sync_out(vcc_ok));

    // REGISTERS
    logic        train_request;
    logic        train_accept;
    logic        selftest_request;
    logic        selftest_accept;
    logic        prbs_enable;
    logic        check_enable;
    logic        check_clear;
    logic        dcc_override;
    logic [3:0]  mod_set;
    logic [2:0]  tap_set;
    logic [3:0]  bias_set;
    logic        bias_enable;
    logic [4:0]  dcci_set;
    logic [4:0]  dccq_set;
    logic [2:0]  state;
    logic [3:0]  loop_flags;
    logic        train_timeout;
    logic        supply_timeout;
    logic [15:0] errors;
    logic [4:0]  trim_i;
    logic [4:0]  trim_q;
    logic [6:0]  selftest_difference;
    logic        selftest_rail;

    regbank registers (
        .clk, .rst_n(reset_n),
        .addr(bus_addr), .wdata(bus_wdata), .write(bus_write), .rdata(bus_rdata),
        .train_request, .train_accept, .selftest_request, .selftest_accept, .prbs_enable, .check_enable,
        .check_clear, .dcc_override,
        .mod(mod_set), .tap(tap_set), .bias(bias_set), .bias_enable, .dcci_set, .dccq_set,
        .dcci(trim_i), .dccq(trim_q), .state, .busy, .vdd_good(vdd_ok), .vcc_good(vcc_ok),
        .loop_flags, .train_timeout, .supply_timeout, .errors, .thr, .selftest_difference,
        .selftest_rail
    );

    // SEQUENCER
    logic train_start;
    logic train_abort;
    logic training;
    logic selftest;
    logic bias_allowed;
    logic loop_done;
    logic selftest_start;
    logic selftest_abort;
    logic selftest_done;

    bringup_seq sequencer (
        .clk, .rst_n(reset_n), .tick, .vdd_good(vdd_ok), .vcc_good(vcc_ok),
        .train_request, .loop_done, .selftest_request, .selftest_done, .state, .train_accept,
        .train_start, .train_abort, .selftest_accept, .selftest_start, .selftest_abort,
        .training, .selftest, .bias_allowed, .supply_timeout, .train_timeout
    );

    assign busy = training || selftest;

    // TRIP SEARCH
    // Training and self-test never run together, so they share one search and one thr register.
    logic       loop_run;
    logic       test_run;
    logic       found;
    logic [5:0] result;
    logic       rail;

    trip_search search (
        .clk, .rst_n(reset_n), .tick, .run(loop_run || test_run), .cmp, .found, .result, .rail, .thr
    );

    // DUTY-CYCLE LOOP
    logic [3:0] nibble;

    duty_loop loop (
        .clk, .rst_n(reset_n), .tick, .start(train_start), .abort(train_abort), .found, .result, .rail,
        .run(loop_run), .done(loop_done), .nibble, .trim_i, .trim_q, .flags(loop_flags)
    );

    // SELF-TEST
    logic [15:0] pattern;

    selftest test (
        .clk, .rst_n(reset_n), .tick, .start(selftest_start), .abort(selftest_abort), .found, .result,
        .rail, .run(test_run), .done(selftest_done), .pattern, .difference(selftest_difference),
        .rail_flag(selftest_rail)
    );

    // WORD SOURCE AND 2:1 STAGE
    logic [63:0] prbs_word;
    logic [63:0] word;

    prbs7_gen generator (.clk, .rst_n(reset_n), .enable(tick && prbs_enable), .word(prbs_word));

    always_comb begin
        if (training)
            word = {16{nibble}};
        else if (selftest)
            word = {4{pattern}};
        else if (prbs_enable)
            word = prbs_word;
        else
            word = word_in;
    end

    serial_2to1 serialiser (.clk, .rst_n(reset_n), .tick, .word, .d);

    prbs7_check check (
        .clk, .rst_n(reset_n), .tick, .enable(check_enable), .clear(check_clear), .word(loop_word),
        .errors
    );

    // SLICE CODES
    // Training runs at tap 0, bias off and the top modulation code, and the self-test at tap 0
    // and bias off. The register values are never overwritten, so they return afterwards.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mod     <= '0;
            tap     <= '0;
            bias    <= '0;
            bias_en <= 1'b0;
            dcci    <= 5'd16;
            dccq    <= 5'd16;
        end else begin
            mod     <= training ? MOD_TRAINING : mod_set;
            tap     <= busy ? 3'd0 : tap_set;
            bias    <= bias_set;
            bias_en <= bias_allowed && bias_enable;
            dcci    <= (dcc_override && !training) ? dcci_set : trim_i;
            dccq    <= (dcc_override && !training) ? dccq_set : trim_q;
        end
    end

endmodule
