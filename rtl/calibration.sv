module calibration #(
    parameter int K = 2590,
    parameter int START_CYCLES = 50,
    parameter int GAIN_SETTLE_CYCLES = 16,
    parameter int RELEASE_SETTLE_CYCLES = 64,
    parameter int PUMP_START_CYCLES = 400,
    parameter int GAIN_WINDOW = 768,
    parameter int VERIFY_WINDOW = 256,
    parameter int READ_DELAY = 3,
    parameter int ERR_COUNTS = 5,
    parameter int HALF_MATCH = 2,
    parameter int STEP_DIVISOR = 80,
    parameter int REACH_SPARE = 2,
    parameter int ACQUIRE_CYCLES = 1024
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enabled,
    input  logic        manual,
    input  logic        pump_enabled,
    input  logic [6:0]  manual_band,
    input  logic [5:0]  manual_icp,
    input  logic        restart,
    input  logic        locked,
    input  logic        lost,
    input  logic        stall_event,
    input  logic        gap,
    input  logic [13:0] q,
    output logic [6:0]  band,
    output logic [5:0]  icp,
    output logic        frc,
    output logic [1:0]  fsel,
    output logic        gate,
    output logic        clr,
    output logic        err,
    output logic        track,
    output logic        gain_fault,
    output logic        trim_saturated,
    output logic [3:0]  state_code,
    output logic [13:0] search_count,
    output logic [13:0] count_low,
    output logic [13:0] count_high
);

    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        SEARCH    = 4'd1,
        VERIFY    = 4'd2,
        GAIN_LOW  = 4'd3,
        GAIN_HIGH = 4'd4,
        TRIM      = 4'd5,
        TRACK     = 4'd6,
        FAIL      = 4'd7,
        MANUAL    = 4'd8
    } state_t;

    typedef enum logic [2:0] {
        SETTLE,
        CLEAR,
        COUNT,
        READ,
        DECIDE
    } phase_t;

    localparam logic [1:0] FORCE_HALF = 2'b00;
    localparam logic [1:0] FORCE_LOW = 2'b01;
    localparam logic [1:0] FORCE_HIGH = 2'b10;

    state_t      state;
    phase_t      phase;
    logic [11:0] timer;
    logic [2:0]  step;
    logic [13:0] count;
    logic        broken;
    logic        missed;
    logic        relock;

    // Verifying and gain counts are taken in halves. A half completes the count when it
    // lies within HALF_MATCH of either of the two halves before it, so a half lengthened
    // by a missing reference edge (four counts) or taken while VTUNE still moved is
    // left out at the cost of one more half.
    logic [1:0]  halves;
    logic [13:0] last_half, older_half;
    logic        halved, near_last, near_older;
    logic [14:0] measured;
    assign halved = state == VERIFY || state == GAIN_LOW || state == GAIN_HIGH;

    function automatic logic near(input logic [13:0] a, input logic [13:0] b);
        logic [14:0] offset;
        offset = {1'b0, a} - {1'b0, b} + 15'(HALF_MATCH);
        return offset <= 15'(2 * HALF_MATCH);
    endfunction

    logic [13:0] pair_half;
    assign near_last = halves != 2'd0 && near(count, last_half);
    assign near_older = halves == 2'd2 && near(count, older_half);
    assign pair_half = !halved ? '0 : near_last ? last_half : older_half;
    assign measured = {1'b0, pair_half} + {1'b0, count};

    logic [5:0]  trim_code;
    logic [14:0] trim_remainder;
    logic [20:0] trim_step;
    logic [2:0]  trim_bit;
    logic        trim_busy;
    logic        icp_written;

    // The pump needs 1.2 us to start after its enable, and C2, left near a rail by a
    // disabled pump, needs about 4 us of forcing through R2 to come within a millivolt.
    logic [8:0]  pump_age;
    logic        pump_ready;
    assign pump_ready = pump_age == 9'(PUMP_START_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pump_age <= '0;
        else if (!pump_enabled)
            pump_age <= '0;
        else if (!pump_ready)
            pump_age <= pump_age + 9'd1;
    end

    // window of the whole count
    function automatic logic [11:0] window_of(input state_t which, input logic [2:0] search_step);
        if (which == GAIN_LOW || which == GAIN_HIGH)
            return 12'(GAIN_WINDOW);
        else if (which == VERIFY)
            return 12'(VERIFY_WINDOW);
        else if (search_step < 3'd5)
            return 12'd128;
        else
            return 12'd256;
    endfunction

    logic [11:0] window, gate_window;
    logic [16:0] target;
    assign window = window_of(state, step);
    assign gate_window = halved ? window >> 1 : window;
    assign target = {2'b00, window, 3'b000};

    // search decision
    logic [2:0] search_bit;
    logic [6:0] band_kept;
    logic       above;
    logic [17:0] offset_from_target;
    assign search_bit = 3'd6 - step;
    assign offset_from_target = {3'b000, measured} - {1'b0, target};
    assign above = !offset_from_target[17] && offset_from_target != '0;

    always_comb begin
        band_kept = band;
        if (!above)
            band_kept[search_bit] = 1'b0;
    end

    // distance of the count from its target
    logic [16:0] count_error;
    assign count_error = offset_from_target[17] ? 17'(-offset_from_target) : offset_from_target[16:0];

    // A search count may miss its target by no more than the remaining steps can still
    // cover, 2^bit band steps of at most W / STEP_DIVISOR counts each (10 MHz at 200 MHz),
    // so a count taken after a change of reference bin shows the earlier bits wrong
    // within a few windows rather than at the verifying count.
    logic [16:0] reach;
    always_comb begin
        case (step)
            3'd1:    reach = 17'(32 * 128 / STEP_DIVISOR + REACH_SPARE);
            3'd2:    reach = 17'(16 * 128 / STEP_DIVISOR + REACH_SPARE);
            3'd3:    reach = 17'(8 * 128 / STEP_DIVISOR + REACH_SPARE);
            3'd4:    reach = 17'(4 * 128 / STEP_DIVISOR + REACH_SPARE);
            3'd5:    reach = 17'(2 * 256 / STEP_DIVISOR + REACH_SPARE);
            3'd6:    reach = 17'(256 / STEP_DIVISOR + REACH_SPARE);
            default: reach = '1;
        endcase
    end

    // a search that has only cleared or only kept bits may be heading past the end of the bank
    logic [6:0] upper_mask;
    logic       lowest_so_far, highest_so_far, search_miss;
    assign upper_mask = 7'h7F << (search_bit + 3'd1);
    assign lowest_so_far = (band & upper_mask) == 7'd0;
    assign highest_so_far = (band & upper_mask) == upper_mask;
    assign search_miss = count_error > reach && (above ? !highest_so_far : !lowest_so_far);

    logic end_band;
    assign end_band = band == 7'd0 || band == 7'd127;

    // pump code, round(K / gain) as floor((2K + gain) / (2 gain)), one quotient bit a cycle
    logic [15:0] trim_difference;
    logic        trim_fits;
    logic [14:0] gain_difference;
    logic [13:0] gain;
    assign trim_difference = {1'b0, trim_remainder} - {1'b0, trim_step[14:0]};
    assign trim_fits = trim_step[20:15] == '0 && !trim_difference[15];
    assign gain_difference = {1'b0, measured[13:0]} - {1'b0, count_low};
    assign gain = gain_difference[14] ? '0 : gain_difference[13:0];

    // While VTUNE is forced a stopped reference only spoils the window, which is counted again.
    // A loss of lock counts the present band before any search.
    logic new_calibration, restart_search, relock_start;
    assign new_calibration = state == IDLE || state == MANUAL || restart;
    assign restart_search = new_calibration
                            || (state == TRACK && (stall_event || (!locked && timer == '0)));
    assign relock_start = state == TRACK && lost;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            phase <= SETTLE;
            timer <= '0;
            step <= '0;
            count <= '0;
            broken <= 1'b0;
            missed <= 1'b0;
            relock <= 1'b0;
            halves <= '0;
            last_half <= '0;
            older_half <= '0;
            band <= 7'd64;
            icp <= 6'd35;
            frc <= 1'b1;
            fsel <= FORCE_HALF;
            gate <= 1'b0;
            clr <= 1'b1;
            err <= 1'b0;
            gain_fault <= 1'b0;
            trim_saturated <= 1'b0;
            search_count <= '0;
            count_low <= '0;
            count_high <= '0;
            trim_code <= '0;
            trim_remainder <= '0;
            trim_step <= '0;
            trim_bit <= '0;
            trim_busy <= 1'b0;
            icp_written <= 1'b0;
        end else if (!enabled || manual) begin
            if (enabled) begin
                state <= MANUAL;
                band <= manual_band;
                icp <= manual_icp;
            end else begin
                state <= IDLE;
            end
            frc <= !enabled || !pump_ready;
            fsel <= FORCE_HALF;
            gate <= 1'b0;
            clr <= 1'b1;
            err <= 1'b0;
            trim_busy <= 1'b0;
        end else if (restart_search) begin
            state <= SEARCH;
            phase <= SETTLE;
            timer <= 12'(START_CYCLES);
            step <= '0;
            missed <= 1'b0;
            relock <= 1'b0;
            halves <= '0;
            band <= 7'd64;
            frc <= 1'b1;
            fsel <= FORCE_HALF;
            gate <= 1'b0;
            clr <= 1'b1;
            err <= 1'b0;
            trim_busy <= 1'b0;

            // A search after a loss of lock keeps the flag of the trim in use until its own
            // trim ends, so a saturated trim that never locks still shows between retries.
            if (new_calibration)
                trim_saturated <= 1'b0;
        end else if (relock_start) begin
            state <= VERIFY;
            phase <= SETTLE;
            timer <= 12'(START_CYCLES);
            missed <= 1'b0;
            relock <= 1'b1;
            halves <= '0;
            frc <= 1'b1;
            fsel <= FORCE_HALF;
            gate <= 1'b0;
            clr <= 1'b1;
        end else begin
            case (state)
                SEARCH, VERIFY, GAIN_LOW, GAIN_HIGH: begin
                    // a reference gap or stop seen while the window runs spoils its count
                    if ((gap || stall_event) && phase != SETTLE)
                        broken <= 1'b1;

                    case (phase)
                        SETTLE: begin
                            broken <= 1'b0;
                            if (timer == '0) begin
                                clr <= 1'b0;
                                phase <= CLEAR;
                            end else begin
                                timer <= timer - 12'd1;
                            end
                        end

                        CLEAR: begin
                            gate <= 1'b1;
                            timer <= gate_window - 12'd1;
                            phase <= COUNT;
                        end

                        COUNT: begin
                            if (timer == '0) begin
                                gate <= 1'b0;
                                timer <= 12'(READ_DELAY - 1);
                                phase <= READ;
                            end else begin
                                timer <= timer - 12'd1;
                            end
                        end

                        READ: begin
                            if (timer == '0) begin
                                count <= q;
                                clr <= 1'b1;
                                phase <= DECIDE;
                            end else begin
                                timer <= timer - 12'd1;
                            end
                        end

                        default: begin
                            phase <= SETTLE;
                            timer <= '0;

                            if (broken || gap || stall_event) begin
                                // count the same window again, the forced node is already settled
                            end else if (halved && !near_last && !near_older) begin
                                older_half <= last_half;
                                last_half <= count;
                                halves <= (halves == 2'd0) ? 2'd1 : 2'd2;
                            end else begin
                                halves <= '0;
                                if (state == SEARCH || state == VERIFY)
                                    search_count <= measured[13:0];

                                if (state == VERIFY && relock) begin
                                    relock <= 1'b0;
                                    if (count_error > 17'(ERR_COUNTS)) begin
                                        state <= SEARCH;
                                        step <= '0;
                                        band <= 7'd64;
                                    end else begin
                                        // band and trim kept, VTUNE has sat at mid-rail through the count
                                        state <= TRIM;
                                        icp_written <= 1'b1;
                                    end
                                end else if ((state == SEARCH && search_miss)
                                             || (state == VERIFY && count_error > 17'(ERR_COUNTS))) begin
                                    if (missed || (state == VERIFY && end_band)) begin
                                        state <= FAIL;
                                        err <= 1'b1;
                                    end else begin
                                        missed <= 1'b1;
                                        state <= SEARCH;
                                        step <= '0;
                                        band <= 7'd64;
                                    end
                                end else begin
                                    case (state)
                                        SEARCH: begin
                                            if (step == 3'd6) begin
                                                band <= band_kept;
                                                state <= VERIFY;
                                            end else begin
                                                band <= band_kept | (7'd1 << (search_bit - 3'd1));
                                                step <= step + 3'd1;
                                            end
                                        end

                                        VERIFY: begin
                                            state <= GAIN_LOW;
                                            fsel <= FORCE_LOW;
                                            timer <= 12'(GAIN_SETTLE_CYCLES);
                                        end

                                        GAIN_LOW: begin
                                            count_low <= measured[13:0];
                                            state <= GAIN_HIGH;
                                            fsel <= FORCE_HIGH;
                                            timer <= 12'(GAIN_SETTLE_CYCLES);
                                        end

                                        default: begin
                                            count_high <= measured[13:0];
                                            gain_fault <= gain == '0;
                                            trim_code <= '0;
                                            trim_remainder <= 15'(2 * K) + {1'b0, gain};
                                            trim_step <= {gain, 7'd0};
                                            trim_bit <= 3'd6;
                                            trim_busy <= 1'b1;
                                            icp_written <= 1'b0;
                                            state <= TRIM;
                                            fsel <= FORCE_HALF;
                                        end
                                    endcase
                                end
                            end
                        end
                    endcase
                end

                // The forced node settles back to mid-rail while the code is worked out, and
                // the release waits its full time after the new code reaches the pump.
                TRIM: begin
                    if (trim_busy) begin
                        if (trim_fits)
                            trim_remainder <= trim_difference[14:0];
                        if (trim_bit != 3'd6)
                            trim_code <= {trim_code[4:0], trim_fits};
                        trim_step <= trim_step >> 1;
                        if (trim_bit == '0 || (trim_bit == 3'd6 && trim_fits))
                            trim_busy <= 1'b0;
                        else
                            trim_bit <= trim_bit - 3'd1;
                        if (trim_bit == 3'd6 && trim_fits)
                            trim_code <= 6'd63;
                    end else if (!icp_written) begin
                        icp <= (trim_code == '0) ? 6'd1 : trim_code;
                        trim_saturated <= trim_code <= 6'd1 || trim_code == 6'd63;
                        icp_written <= 1'b1;
                        timer <= 12'(RELEASE_SETTLE_CYCLES - 1);
                    end else if (timer != '0) begin
                        timer <= timer - 12'd1;
                    end else if (pump_ready) begin
                        frc <= 1'b0;
                        state <= TRACK;
                        timer <= 12'(ACQUIRE_CYCLES);
                    end
                end

                TRACK: begin
                    if (!locked)
                        timer <= timer - 12'd1;
                end

                default: ;
            endcase
        end
    end

    assign track = state == TRACK || state == MANUAL;
    assign state_code = state;

endmodule
