module lock_detect #(
    parameter int WINDOW = 32,
    parameter int EXACT_WINDOWS = 4,
    parameter int SLIP_WINDOWS = 32,
    parameter int GAP_CYCLES = 3,
    parameter int WATCHDOG_CYCLES = 16
) (
    input  logic lclk,
    input  logic lclk_rst_n,
    input  logic rst_n,
    input  logic fdivl,
    input  logic track,
    output logic locked,
    output logic lost,
    output logic window_error,
    output logic stall_event,
    output logic gap,
    output logic lock_out
);

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int i = 10; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    // fdivl domain, clocked on falling edges
    logic        fdivl_rst_meta, fdivl_rst_n;
    logic [11:0] fdivl_count, fdivl_gray;
    logic        toggle_meta, toggle_sync, toggle_last;
    logic [4:0]  idle;
    logic        request, ack_meta, ack_sync;
    logic        stalled, fire;
    logic        gap_toggle;
    logic        locked_meta, locked_sync;

    // lclk domain
    logic        lclk_toggle;
    logic [11:0] gray_meta, gray_sync;
    logic [11:0] count_last;
    logic        request_meta, request_sync, ack;
    logic        gap_meta, gap_sync, gap_last;

    always_ff @(negedge fdivl or negedge rst_n) begin
        if (!rst_n) begin
            fdivl_rst_meta <= 1'b0;
            fdivl_rst_n <= 1'b0;
        end else begin
            fdivl_rst_meta <= 1'b1;
            fdivl_rst_n <= fdivl_rst_meta;
        end
    end

    // gray counter of fdivl falling edges
    always_ff @(negedge fdivl or negedge fdivl_rst_n) begin
        if (!fdivl_rst_n) begin
            fdivl_count <= '0;
            fdivl_gray <= '0;
        end else begin
            fdivl_count <= fdivl_count + 12'd1;
            fdivl_gray <= (fdivl_count + 12'd1) ^ ((fdivl_count + 12'd1) >> 1);
        end
    end

    // gap detector and watchdog on lclk
    logic waiting;
    assign waiting = toggle_sync == toggle_last;
    assign fire = waiting && idle == 5'(WATCHDOG_CYCLES - 1);

    always_ff @(negedge fdivl or negedge fdivl_rst_n) begin
        if (!fdivl_rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
            toggle_last <= 1'b0;
            idle <= '0;
            gap_toggle <= 1'b0;
            request <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            stalled <= 1'b0;
            locked_meta <= 1'b0;
            locked_sync <= 1'b0;
        end else begin
            toggle_meta <= lclk_toggle;
            toggle_sync <= toggle_meta;
            toggle_last <= toggle_sync;
            if (!waiting)
                idle <= '0;
            else if (idle != 5'(WATCHDOG_CYCLES))
                idle <= idle + 5'd1;
            if (waiting && idle == 5'(GAP_CYCLES))
                gap_toggle <= ~gap_toggle;
            if (fire)
                request <= ~request;
            ack_meta <= ack;
            ack_sync <= ack_meta;
            stalled <= fire || (request != ack_sync);
            locked_meta <= locked;
            locked_sync <= locked_meta;
        end
    end

    // LOCK rises only on fdivl, so it cannot glitch high. The lclk side's loss of lock
    // clears it at once, which also covers fdivl stopping with the oscillator. The clear
    // is released while locked_sync is still low, so the release cannot upset the flip-flop.
    logic lock_clear_n;
    assign lock_clear_n = rst_n && locked;

    always_ff @(negedge fdivl or negedge lock_clear_n) begin
        if (!lock_clear_n)
            lock_out <= 1'b0;
        else
            lock_out <= locked_sync && !fire && !stalled;
    end

    // lclk side of the crossings
    always_ff @(posedge lclk or negedge lclk_rst_n) begin
        if (!lclk_rst_n) begin
            lclk_toggle <= 1'b0;
            gray_meta <= '0;
            gray_sync <= '0;
            count_last <= '0;
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            ack <= 1'b0;
            gap_meta <= 1'b0;
            gap_sync <= 1'b0;
            gap_last <= 1'b0;
        end else begin
            lclk_toggle <= ~lclk_toggle;
            gray_meta <= fdivl_gray;
            gray_sync <= gray_meta;
            count_last <= gray_to_binary(gray_sync);
            request_meta <= request;
            request_sync <= request_meta;
            ack <= request_sync;
            gap_meta <= gap_toggle;
            gap_sync <= gap_meta;
            gap_last <= gap_sync;
        end
    end

    assign stall_event = request_sync != ack;
    assign gap = gap_sync != gap_last;

    // count error, two fdivl edges expected per lclk cycle
    logic [11:0]        delta;
    logic signed [13:0] sum;
    logic signed [7:0]  error, error_next;
    logic [4:0]         window_count;
    logic [2:0]         exact;
    logic [5:0]         slip_windows;
    logic               counting, miscount, slip;

    assign delta = gray_to_binary(gray_sync) - count_last;
    assign sum = $signed({{6{error[7]}}, error}) + $signed({2'b00, delta}) - 14'sd2;

    assign error_next = (sum > 14'sd127) ? 8'sd127 :
                        (sum < -14'sd128) ? -8'sd128 : 8'(sum);

    // in lock one count of error is a slip, and a second one within SLIP_WINDOWS is a loss
    assign counting = track && !stall_event && locked;
    assign miscount = error_next != 8'sd0;
    assign lost = counting && miscount
                  && (error_next >= 8'sd2 || error_next <= -8'sd2 || slip_windows != '0);
    assign slip = counting && miscount && !lost;
    assign window_error = counting && miscount;

    always_ff @(posedge lclk or negedge lclk_rst_n) begin
        if (!lclk_rst_n) begin
            error <= '0;
            window_count <= '0;
            exact <= '0;
            slip_windows <= '0;
            locked <= 1'b0;
        end else begin
            if (!track || stall_event) begin
                error <= '0;
                window_count <= '0;
                exact <= '0;
                slip_windows <= '0;
                locked <= 1'b0;
            end else if (locked) begin
                error <= error_next;
                window_count <= window_count + 5'd1;
                if (window_count == 5'(WINDOW - 1) && slip_windows != '0)
                    slip_windows <= slip_windows - 6'd1;
                if (lost) begin
                    locked <= 1'b0;
                    error <= '0;
                    window_count <= '0;
                    exact <= '0;
                    slip_windows <= '0;
                end else if (slip) begin
                    // the running error is taken again from the slip
                    error <= '0;
                    slip_windows <= 6'(SLIP_WINDOWS);
                end
            end else begin
                error <= error_next;
                window_count <= window_count + 5'd1;
                if (window_count == 5'(WINDOW - 1)) begin
                    if (error_next == 8'sd0) begin
                        exact <= exact + 3'd1;
                        if (exact == 3'(EXACT_WINDOWS - 1))
                            locked <= 1'b1;
                    end else begin
                        exact <= '0;
                        error <= '0;
                    end
                end
            end
        end
    end

endmodule
