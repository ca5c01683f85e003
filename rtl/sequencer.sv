// Start-up sequencer and calibration
module sequencer #(
    parameter int DRIFT_PCT = 3,
    parameter int PUMP_K = 80,
    parameter int TAP_BOW = 11,
    parameter int GEAR_DWELL = 150,
    parameter int BIAS_WAIT = 16,
    parameter int BAND_SETTLE = 3,
    parameter int PRESET_SETTLE = 10,
    parameter int LONG_SEARCH_BELOW = 24,
    parameter int ACQUIRE_TIME = 320
) (
    input  logic       clk,
    input  logic       rstb,

    input  logic       enable,
    input  logic       auto_band,
    input  logic       auto_pump,
    input  logic       relock,
    input  logic [4:0] n,
    input  logic       n_written,
    input  logic [2:0] band_override,
    input  logic [3:0] icp_override,

    input  logic [9:0] rising,
    input  logic [9:0] both,
    input  logic       locked,
    input  logic       slip,
    input  logic       gap,

    output logic       bias_en,
    output logic       hold,
    output logic [4:0] tap,
    output logic       gear,
    output logic [2:0] band,
    output logic [3:0] icp,
    output logic       pump_en,
    output logic       phase_rstb,
    output logic [3:0] p,
    output logic       cal_fail,
    output logic       busy,
    output logic       lost,
    output logic [9:0] count_low,
    output logic [9:0] count_high
);

    localparam logic [3:0] OFF = 4'd0;
    localparam logic [3:0] WARM = 4'd1;
    localparam logic [3:0] SEARCH_SETTLE = 4'd2;
    localparam logic [3:0] SEARCH_COUNT = 4'd3;
    localparam logic [3:0] GAIN_SETTLE = 4'd4;
    localparam logic [3:0] GAIN_COUNT = 4'd5;
    localparam logic [3:0] CHECK = 4'd6;
    localparam logic [3:0] CODE = 4'd7;
    localparam logic [3:0] CODE_WAIT = 4'd8;
    localparam logic [3:0] PRESET = 4'd9;
    localparam logic [3:0] TRACK = 4'd10;

    localparam logic [4:0] TAP_HIGH = 5'd31;
    localparam int REACH_PCT = 104 + DRIFT_PCT;
    localparam int TOP_GUARD_PCT = 98 - DRIFT_PCT;
    localparam int BOTTOM_GUARD_PCT = 102 + DRIFT_PCT;

    logic [3:0]  state;
    logic [7:0]  timer;
    logic [4:0]  n_active;
    logic [2:0]  search_x;
    logic [1:0]  search_bit;
    logic [9:0]  count_start;
    logic [9:0]  both_start;
    logic [2:0]  probe_band [3];
    logic [9:0]  probe_count [3];
    logic        second_end;
    logic        stepped;
    logic [2:0]  first_band;
    logic [9:0]  first_low;
    logic [9:0]  first_high;
    logic        divide_start;
    logic [8:0]  acquire;
    logic        acquiring;
    logic        expired;

    logic [9:0]  window_count;
    logic [9:0]  gain_count;
    logic [7:0]  target;
    logic        long_search;
    logic        reached;
    logic [2:0]  next_x;
    logic [9:0]  probe_now;
    logic        reuse_high;
    logic [9:0]  reused_high;
    logic        dead;
    logic        above;
    logic        below;
    logic [9:0]  span;
    logic signed [11:0] margin_now;
    logic signed [11:0] margin_first;

    logic [15:0] pump_numerator;
    logic [17:0] tap_numerator;
    logic [5:0]  pump_units;
    logic [7:0]  tap_fraction;
    logic [20:0] tap_weight;
    logic [4:0]  tap_rounded;
    logic        pump_done;
    logic        tap_done;

    // Acquisition that has not locked in time
    assign expired = state == TRACK && acquiring && acquire == 9'd0 && !locked;

    // Counts over the current window
    assign window_count = rising - count_start;
    assign gain_count = both - count_start;
    assign target = {n_active, 3'b000};
    assign p = n_active[3:0];

    // Search threshold (1.04 + d) 2N over 16 cycles, or over 32 below LONG_SEARCH_BELOW
    assign long_search = n_active < 5'(LONG_SEARCH_BELOW);
    assign reached = 20'(window_count) * 20'd100
                     >= 20'(REACH_PCT) * 20'(n_active) * (long_search ? 20'd4 : 20'd2);
    assign next_x = reached ? search_x : (search_x | (3'd1 << search_bit));

    // A 32-cycle search probe counts both edges too, which is the gain count at vhi. Every band but
    // 7 has been probed by the end of the search, so the gain then needs only its vlo count.
    assign probe_now = both - both_start;
    always_comb begin
        reuse_high = long_search;
        reused_high = probe_now;
        if (probe_band[1] == next_x && band != next_x)
            reused_high = probe_count[1];
        else if (probe_band[2] == next_x && band != next_x)
            reused_high = probe_count[2];
        else if (band != next_x)
            reuse_high = 1'b0;
    end

    // Guard (2 % + d) of the target 8N against both gain counts
    assign span = count_high - count_low;
    assign dead = count_high == 10'd0 || count_high <= count_low;
    assign above = 20'(target) * 20'd100 > 20'(TOP_GUARD_PCT) * 20'(count_high);
    assign below = 20'(target) * 20'd100 < 20'(BOTTOM_GUARD_PCT) * 20'(count_low);

    // Margin of the target inside each counted band
    function automatic logic signed [11:0] margin(input logic [7:0] goal, input logic [9:0] low,
                                                  input logic [9:0] high);
        logic signed [11:0] up;
        logic signed [11:0] down;
        up = $signed({4'd0, goal}) - $signed({2'd0, low});
        down = $signed({2'd0, high}) - $signed({4'd0, goal});
        return up < down ? up : down;
    endfunction

    assign margin_now = margin(target, count_low, count_high);
    assign margin_first = margin(target, first_low, first_high);

    // Pump code 12 + icp = K N / span, rounded
    assign pump_numerator = 16'(PUMP_K) * 16'(n_active);

    // Tap from the target's place u = (8N - low) / span in the window, counted in 1/128. The ring's
    // frequency bows above the straight line between the two counts, so u is bent back by
    // b u (1 - u), with b = TAP_BOW / 64, before it is scaled to 31 and rounded.
    assign tap_numerator = (!dead && 10'(target) > count_low) ? {1'b0, 10'(target) - count_low, 7'd0} : 18'd0;
    assign tap_weight = {tap_fraction, 13'd0} - 21'(TAP_BOW) * 21'(tap_fraction) * 21'(8'd128 - tap_fraction);
    assign tap_rounded = 5'((25'd31 * 25'(tap_weight) + 25'd524288) >> 20);

    round_divide #(.NUM_WIDTH(16), .DEN_WIDTH(10)) pump_divide (
        .clk(clk), .rstb(rstb), .start(divide_start), .numerator(pump_numerator),
        .denominator(dead ? 10'd0 : span), .quotient(pump_units), .done(pump_done)
    );
    round_divide #(.NUM_WIDTH(18), .DEN_WIDTH(10), .QUOT_WIDTH(8)) tap_divide (
        .clk(clk), .rstb(rstb), .start(divide_start), .numerator(tap_numerator),
        .denominator(dead ? 10'd0 : span), .quotient(tap_fraction), .done(tap_done)
    );

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state <= OFF;
            timer <= '0;
            n_active <= 5'd16;
            search_x <= '0;
            search_bit <= '0;
            count_start <= '0;
            both_start <= '0;
            probe_band[0] <= '0;
            probe_band[1] <= '0;
            probe_band[2] <= '0;
            probe_count[0] <= '0;
            probe_count[1] <= '0;
            probe_count[2] <= '0;
            second_end <= 1'b0;
            stepped <= 1'b0;
            first_band <= '0;
            first_low <= '0;
            first_high <= '0;
            divide_start <= 1'b0;
            acquire <= '0;
            acquiring <= 1'b0;
            bias_en <= 1'b0;
            hold <= 1'b0;
            tap <= TAP_HIGH;
            gear <= 1'b0;
            band <= '0;
            icp <= '0;
            pump_en <= 1'b0;
            phase_rstb <= 1'b0;
            cal_fail <= 1'b0;
            busy <= 1'b0;
            lost <= 1'b0;
            count_low <= '0;
            count_high <= '0;
        end else begin
            divide_start <= 1'b0;

            // Power down
            if (!enable) begin
                state <= OFF;
                bias_en <= 1'b0;
                hold <= 1'b0;
                tap <= TAP_HIGH;
                gear <= 1'b0;
                pump_en <= 1'b0;
                phase_rstb <= 1'b0;
                busy <= 1'b0;
                acquiring <= 1'b0;

            // Start the bias with the filter held at vhi
            end else if (state == OFF) begin
                state <= WARM;
                timer <= 8'(BIAS_WAIT);
                n_active <= n;
                bias_en <= 1'b1;
                hold <= 1'b1;
                tap <= TAP_HIGH;
                busy <= 1'b1;
                cal_fail <= 1'b0;
                lost <= 1'b0;

            // Take a new N before the search has begun
            end else if (n_written && state == WARM) begin
                n_active <= n;
                lost <= 1'b0;

            // Run the whole search again on a new N, or on a loss or a late lock when relock is set.
            // A reference gap spoils any count in progress, so it restarts a calibration too. The
            // preset must settle back to vhi before the first count.
            end else if (n_written || (state == TRACK && relock && (slip || expired || gap))
                         || (state != TRACK && gap)) begin
                state <= WARM;
                timer <= 8'(PRESET_SETTLE);
                n_active <= n;
                hold <= 1'b1;
                tap <= TAP_HIGH;
                gear <= 1'b0;
                pump_en <= 1'b0;
                acquiring <= 1'b0;
                busy <= 1'b1;
                cal_fail <= 1'b0;
                lost <= n_written ? 1'b0 : 1'b1;

            end else begin
                case (state)
                    WARM: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            phase_rstb <= 1'b1;
                            second_end <= 1'b0;
                            stepped <= 1'b0;
                            timer <= 8'(BAND_SETTLE);
                            if (auto_band) begin
                                search_x <= '0;
                                search_bit <= 2'd2;
                                band <= 3'd3;
                                state <= SEARCH_SETTLE;
                            end else begin
                                band <= band_override;
                                state <= GAIN_SETTLE;
                            end
                        end
                    end

                    // Binary search for the lowest band reaching the threshold at vhi
                    SEARCH_SETTLE: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            count_start <= rising;
                            both_start <= both;
                            timer <= long_search ? 8'd31 : 8'd15;
                            state <= SEARCH_COUNT;
                        end
                    end

                    SEARCH_COUNT: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            timer <= 8'(BAND_SETTLE);
                            probe_band[search_bit] <= band;
                            probe_count[search_bit] <= probe_now;
                            if (search_bit == 2'd0) begin
                                band <= next_x;
                                state <= GAIN_SETTLE;
                                if (reuse_high) begin
                                    count_high <= reused_high;
                                    second_end <= 1'b1;
                                    tap <= 5'd0;
                                    timer <= 8'(PRESET_SETTLE);
                                end
                            end else begin
                                search_x <= next_x;
                                search_bit <= search_bit - 1'b1;
                                band <= (next_x | (3'd1 << (search_bit - 1'b1))) - 1'b1;
                                state <= SEARCH_SETTLE;
                            end
                        end
                    end

                    // Count both pcnt edges over 32 cycles at one end of the window, then the other
                    GAIN_SETTLE: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            count_start <= both;
                            timer <= 8'd31;
                            state <= GAIN_COUNT;
                        end
                    end

                    GAIN_COUNT: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            if (tap == TAP_HIGH)
                                count_high <= gain_count;
                            else
                                count_low <= gain_count;
                            if (!second_end) begin
                                second_end <= 1'b1;
                                tap <= ~tap;
                                timer <= 8'(PRESET_SETTLE);
                                state <= GAIN_SETTLE;
                            end else begin
                                state <= CHECK;
                            end
                        end
                    end

                    // Keep the band, step once, or fail
                    CHECK: begin
                        state <= CODE;
                        if (dead) begin
                            cal_fail <= 1'b1;
                        end else if (!above && !below) begin
                            cal_fail <= 1'b0;
                        end else if (!stepped && auto_band) begin
                            if ((above && band == 3'd7) || (below && band == 3'd0)) begin
                                cal_fail <= 1'b1;
                            end else begin
                                first_band <= band;
                                first_low <= count_low;
                                first_high <= count_high;
                                band <= above ? band + 1'b1 : band - 1'b1;
                                stepped <= 1'b1;
                                second_end <= 1'b0;
                                timer <= 8'(BAND_SETTLE);
                                state <= GAIN_SETTLE;
                            end
                        end else if (stepped && margin_first > margin_now) begin
                            band <= first_band;
                            count_low <= first_low;
                            count_high <= first_high;
                            cal_fail <= margin_first < 0;
                        end else begin
                            cal_fail <= margin_now < 0;
                        end
                    end

                    CODE: begin
                        divide_start <= 1'b1;
                        state <= CODE_WAIT;
                    end

                    // Pump code and preset tap
                    CODE_WAIT: begin
                        if (pump_done && tap_done && !divide_start) begin
                            if (!auto_pump) begin
                                icp <= icp_override;
                            end else if (pump_units < 6'd12) begin
                                icp <= 4'd0;
                                cal_fail <= 1'b1;
                            end else if (pump_units > 6'd27) begin
                                icp <= 4'd15;
                                cal_fail <= 1'b1;
                            end else begin
                                icp <= 4'(pump_units - 6'd12);
                            end
                            if (dead || 10'(target) >= count_high)
                                tap <= TAP_HIGH;
                            else if (10'(target) <= count_low)
                                tap <= 5'd0;
                            else
                                tap <= tap_rounded;
                            timer <= 8'(PRESET_SETTLE);
                            state <= PRESET;
                        end
                    end

                    // Release the filter and enable the pump in the wide gear
                    PRESET: begin
                        if (timer != 8'd0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            hold <= 1'b0;
                            pump_en <= 1'b1;
                            gear <= 1'b1;
                            timer <= 8'(GEAR_DWELL - 1);
                            acquire <= 9'(ACQUIRE_TIME - 1);
                            acquiring <= 1'b1;
                            if (cal_fail)
                                busy <= 1'b0;
                            state <= TRACK;
                        end
                    end

                    // Drop the gear after a fixed dwell, and watch the lock
                    TRACK: begin
                        if (timer != 8'd0)
                            timer <= timer - 1'b1;
                        else
                            gear <= 1'b0;
                        if (locked)
                            busy <= 1'b0;
                        if (slip || gap)
                            lost <= 1'b1;

                        // Give up on an acquisition that has not locked in time
                        if (locked) begin
                            acquiring <= 1'b0;
                        end else if (expired) begin
                            acquiring <= 1'b0;
                            busy <= 1'b0;
                            lost <= 1'b1;
                        end else if (acquiring) begin
                            acquire <= acquire - 1'b1;
                        end
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
