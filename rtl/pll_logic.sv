module pll_logic #(
    parameter int K = 2590,
    parameter int START_CYCLES = 50,
    // the pump holds the forced tap stiffly, so a count needs only VCP and VTUNE settled
    parameter int GAIN_SETTLE_CYCLES = 16,
    // about 2.5 time constants of C2 through R2, so the loop is released close to mid-rail
    parameter int RELEASE_SETTLE_CYCLES = 64
) (
    input  logic        LCLK,
    input  logic        FDIVL,
    input  logic        RST_N,
    output logic [6:0]  BAND,
    output logic [5:0]  ICP,
    output logic        FRC,
    output logic [1:0]  FSEL,
    output logic        EN_BIAS,
    output logic        EN_VCO,
    output logic        EN_CP,
    output logic        GATE,
    output logic        CLR,
    input  logic [13:0] Q,
    output logic        LOCK,
    output logic        ERR,
    input  logic [3:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WE,
    output logic [15:0] REG_RDATA
);

    localparam logic [3:0] ADDR_CONTROL      = 4'h0;
    localparam logic [3:0] ADDR_MANUAL_BAND  = 4'h1;
    localparam logic [3:0] ADDR_MANUAL_ICP   = 4'h2;
    localparam logic [3:0] ADDR_BAND         = 4'h3;
    localparam logic [3:0] ADDR_ICP          = 4'h4;
    localparam logic [3:0] ADDR_SEARCH_COUNT = 4'h5;
    localparam logic [3:0] ADDR_COUNT_LOW    = 4'h6;
    localparam logic [3:0] ADDR_COUNT_HIGH   = 4'h7;
    localparam logic [3:0] ADDR_STATUS       = 4'h8;
    localparam logic [3:0] ADDR_SLIP_COUNT   = 4'h9;

    logic rst_n;

    sync_bit reset_sync (
        .clk(LCLK),
        .rst_n(RST_N),
        .d(1'b1),
        .q(rst_n)
    );

    // registers
    logic       enable_bias, enable_vco, enable_cp, manual;
    logic [6:0] manual_band;
    logic [5:0] manual_icp;
    logic       restart, loss;
    logic [7:0] slip_count;

    logic        locked, lost, window_error, stall_event, gap, track;
    logic        gain_fault, trim_saturated;
    logic [3:0]  state_code;
    logic [13:0] search_count, count_low, count_high;

    logic write_control, write_status, write_slip_count;
    assign write_control = REG_WE && REG_ADDR == ADDR_CONTROL;
    assign write_status = REG_WE && REG_ADDR == ADDR_STATUS;
    assign write_slip_count = REG_WE && REG_ADDR == ADDR_SLIP_COUNT;

    always_ff @(posedge LCLK or negedge rst_n) begin
        if (!rst_n) begin
            enable_bias <= 1'b1;
            enable_vco <= 1'b1;
            enable_cp <= 1'b1;
            manual <= 1'b0;
            manual_band <= 7'd64;
            manual_icp <= 6'd35;
            restart <= 1'b0;
            loss <= 1'b0;
            slip_count <= '0;
        end else begin
            restart <= write_control && REG_WDATA[4];
            if (write_control)
                {manual, enable_cp, enable_vco, enable_bias} <= REG_WDATA[3:0];
            if (REG_WE && REG_ADDR == ADDR_MANUAL_BAND)
                manual_band <= REG_WDATA[6:0];
            if (REG_WE && REG_ADDR == ADDR_MANUAL_ICP)
                manual_icp <= REG_WDATA[5:0];

            // sticky loss of lock, write one to clear
            if (lost || (stall_event && locked))
                loss <= 1'b1;
            else if (write_status && REG_WDATA[2])
                loss <= 1'b0;

            // slips in lock, the one that drops LOCK included, saturating, cleared by any write
            if (write_slip_count)
                slip_count <= '0;
            else if (window_error && slip_count != 8'hFF)
                slip_count <= slip_count + 8'd1;
        end
    end

    // read back
    always_ff @(posedge LCLK or negedge rst_n) begin
        if (!rst_n) begin
            REG_RDATA <= '0;
        end else begin
            case (REG_ADDR)
                ADDR_CONTROL:      REG_RDATA <= {12'd0, manual, enable_cp, enable_vco, enable_bias};
                ADDR_MANUAL_BAND:  REG_RDATA <= {9'd0, manual_band};
                ADDR_MANUAL_ICP:   REG_RDATA <= {10'd0, manual_icp};
                ADDR_BAND:         REG_RDATA <= {9'd0, BAND};
                ADDR_ICP:          REG_RDATA <= {10'd0, ICP};
                ADDR_SEARCH_COUNT: REG_RDATA <= {2'd0, search_count};
                ADDR_COUNT_LOW:    REG_RDATA <= {2'd0, count_low};
                ADDR_COUNT_HIGH:   REG_RDATA <= {2'd0, count_high};
                ADDR_STATUS:       REG_RDATA <= {7'd0, trim_saturated, state_code, gain_fault, loss, ERR, locked};
                ADDR_SLIP_COUNT:   REG_RDATA <= {8'd0, slip_count};
                default:           REG_RDATA <= '0;
            endcase
        end
    end

    always_ff @(posedge LCLK or negedge rst_n) begin
        if (!rst_n) begin
            EN_BIAS <= 1'b0;
            EN_VCO <= 1'b0;
            EN_CP <= 1'b0;
        end else begin
            EN_BIAS <= enable_bias;
            EN_VCO <= enable_vco;
            EN_CP <= enable_cp;
        end
    end

    calibration #(
        .K(K),
        .START_CYCLES(START_CYCLES),
        .GAIN_SETTLE_CYCLES(GAIN_SETTLE_CYCLES),
        .RELEASE_SETTLE_CYCLES(RELEASE_SETTLE_CYCLES)
    ) sequencer (
        .clk(LCLK),
        .rst_n(rst_n),
        .enabled(enable_bias && enable_vco && enable_cp),
        .manual(manual),
        .pump_enabled(EN_BIAS && EN_CP),
        .manual_band(manual_band),
        .manual_icp(manual_icp),
        .restart(restart),
        .locked(locked),
        .lost(lost),
        .stall_event(stall_event),
        .gap(gap),
        .q(Q),
        .band(BAND),
        .icp(ICP),
        .frc(FRC),
        .fsel(FSEL),
        .gate(GATE),
        .clr(CLR),
        .err(ERR),
        .track(track),
        .gain_fault(gain_fault),
        .trim_saturated(trim_saturated),
        .state_code(state_code),
        .search_count(search_count),
        .count_low(count_low),
        .count_high(count_high)
    );

    lock_detect detector (
        .lclk(LCLK),
        .lclk_rst_n(rst_n),
        .rst_n(RST_N),
        .fdivl(FDIVL),
        .track(track),
        .locked(locked),
        .lost(lost),
        .window_error(window_error),
        .stall_event(stall_event),
        .gap(gap),
        .lock_out(LOCK)
    );

endmodule
