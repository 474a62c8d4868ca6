// Byte-wide register block of the transmit slice.
module regbank (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [7:0]  wdata,
    input  logic        write,
    output logic [7:0]  rdata,

    // controls
    output logic        train_request,
    input  logic        train_accept,
    output logic        selftest_request,
    input  logic        selftest_accept,
    output logic        prbs_enable,
    output logic        check_enable,
    output logic        check_clear,
    output logic        dcc_override,
    output logic [3:0]  mod,
    output logic [2:0]  tap,
    output logic [3:0]  bias,
    output logic        bias_enable,
    output logic [4:0]  dcci_set,
    output logic [4:0]  dccq_set,

    // status
    input  logic [4:0]  dcci,
    input  logic [4:0]  dccq,
    input  logic [2:0]  state,
    input  logic        busy,
    input  logic        vdd_good,
    input  logic        vcc_good,
    input  logic [3:0]  loop_flags,
    input  logic        train_timeout,
    input  logic        supply_timeout,
    input  logic [15:0] errors,
    input  logic [5:0]  thr,
    input  logic [6:0]  selftest_difference,
    input  logic        selftest_rail
);

    // ADDRESSES
    localparam logic [3:0] CTRL     = 4'h0;
    localparam logic [3:0] MOD      = 4'h1;
    localparam logic [3:0] TAP      = 4'h2;
    localparam logic [3:0] BIAS     = 4'h3;
    localparam logic [3:0] DCCI_SET = 4'h4;
    localparam logic [3:0] DCCQ_SET = 4'h5;
    localparam logic [3:0] DCCI     = 4'h6;
    localparam logic [3:0] DCCQ     = 4'h7;
    localparam logic [3:0] STATUS   = 4'h8;
    localparam logic [3:0] FLAGS    = 4'h9;
    localparam logic [3:0] ERRORS_L = 4'ha;
    localparam logic [3:0] ERRORS_H = 4'hb;
    localparam logic [3:0] THR      = 4'hc;
    localparam logic [3:0] SELFTEST = 4'hd;

    logic unused;  // bus bit that no register takes

    assign unused = wdata[6];

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_request    <= 1'b0;
            selftest_request <= 1'b0;
            prbs_enable      <= 1'b0;
            check_enable     <= 1'b0;
            check_clear      <= 1'b0;
            dcc_override     <= 1'b0;
            mod              <= '0;
            tap              <= '0;
            bias             <= '0;
            bias_enable      <= 1'b0;
            dcci_set         <= 5'd16;
            dccq_set         <= 5'd16;
        end else begin
            check_clear <= write && addr == CTRL && wdata[4];
            if (train_accept)
                train_request <= 1'b0;
            if (selftest_accept)
                selftest_request <= 1'b0;

            if (write) begin
                case (addr)
                    CTRL: begin
                        if (wdata[0])
                            train_request <= 1'b1;
                        if (wdata[5])
                            selftest_request <= 1'b1;
                        prbs_enable  <= wdata[1];
                        check_enable <= wdata[2];
                        dcc_override <= wdata[3];
                    end
                    MOD:      mod <= wdata[3:0];
                    TAP:      tap <= wdata[2:0];
                    BIAS: begin
                        bias        <= wdata[3:0];
                        bias_enable <= wdata[7];
                    end
                    DCCI_SET: dcci_set <= wdata[4:0];
                    DCCQ_SET: dccq_set <= wdata[4:0];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL:     rdata <= {2'b0, selftest_request, 1'b0, dcc_override, check_enable, prbs_enable,
                                        train_request};
                MOD:      rdata <= {4'b0, mod};
                TAP:      rdata <= {5'b0, tap};
                BIAS:     rdata <= {bias_enable, 3'b0, bias};
                DCCI_SET: rdata <= {3'b0, dcci_set};
                DCCQ_SET: rdata <= {3'b0, dccq_set};
                DCCI:     rdata <= {3'b0, dcci};
                DCCQ:     rdata <= {3'b0, dccq};
                STATUS:   rdata <= {2'b0, vcc_good, vdd_good, busy, state};
                FLAGS:    rdata <= {2'b0, supply_timeout, train_timeout, loop_flags};
                ERRORS_L: rdata <= errors[7:0];
                ERRORS_H: rdata <= errors[15:8];
                THR:      rdata <= {2'b0, thr};
                SELFTEST: rdata <= {selftest_rail, selftest_difference};
                default:  rdata <= '0;
            endcase
        end
    end

endmodule
