// Leyphase loop logic
module leyphase_logic #(
    parameter int DRIFT_PCT = 3,
    parameter int PUMP_K = 80,
    parameter int TAP_BOW = 11,
    parameter int GEAR_DWELL = 150,
    parameter int LOCK_WINDOW = 32,
    parameter int LOCK_WINDOWS = 4,
    parameter int BIAS_WAIT = 16,
    parameter int BAND_SETTLE = 3,
    parameter int PRESET_SETTLE = 10,
    parameter int LONG_SEARCH_BELOW = 24,
    parameter int ACQUIRE_TIME = 320,
    parameter int QUIET_CYCLES = 16
) (
    input  logic        ref_clk,
    input  logic        rstb,
    input  logic        fb,
    input  logic        pcnt,

    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        bias_en,
    output logic        hold,
    output logic [4:0]  tap,
    output logic        gear,
    output logic [2:0]  band,
    output logic [3:0]  icp,
    output logic        pump_en,
    output logic        div_rstb,
    output logic        pfd_rstb,
    output logic        phase_rstb,
    output logic [3:0]  p,

    output logic        locked,
    output logic        lost,
    output logic        cal_fail,
    output logic        busy,
    output logic        refused
);

    logic       ref_rstb;
    logic       enable;
    logic       auto_band;
    logic       auto_pump;
    logic       relock;
    logic [4:0] n;
    logic       n_written;
    logic [2:0] band_override;
    logic [3:0] icp_override;
    logic [9:0] rising;
    logic [9:0] both;
    logic       slip;
    logic [9:0] count_low;
    logic [9:0] count_high;
    logic       lost_state;
    logic       starved;
    // present is the lock detector's reset and is also synchronized as data below
    /* verilator lint_off SYNCASYNCNET */
    logic       present;
    /* verilator lint_on SYNCASYNCNET */
    logic       gap_first;
    logic       gap;

    reset_sync ref_reset (.clk(ref_clk), .rstb_in(rstb), .rstb(ref_rstb));

    registers register_file (
        .clk(ref_clk), .rstb(ref_rstb), .write(write), .address(address), .wdata(wdata), .rdata(rdata),
        .enable(enable), .auto_band(auto_band), .auto_pump(auto_pump), .relock(relock), .n(n),
        .n_written(n_written), .band_override(band_override), .icp_override(icp_override),
        .refused(refused), .locked(locked), .lost(lost), .cal_fail(cal_fail), .busy(busy), .band(band),
        .icp(icp), .tap(tap), .count_low(count_low), .count_high(count_high)
    );

    // The pcnt and fb counters take the raw reset, because only differences of their counts are used
    pcnt_count #(.WIDTH(10)) pcnt_counter (
        .ref_clk(ref_clk), .rstb(ref_rstb), .pcnt_rstb(rstb), .pcnt(pcnt), .rising(rising), .both(both)
    );

    // Watch for reference edges in the pcnt domain, which runs with the phase generator
    reference_watchdog #(.QUIET_CYCLES(QUIET_CYCLES)) watchdog (
        .ref_clk(ref_clk), .rstb(ref_rstb), .pcnt(pcnt), .pcnt_rstb(phase_rstb), .starved(starved)
    );

    // Hold the lock detector in reset from the moment the watchdog fires, with no reference edge
    // needed, and release it on the second reference edge after the watchdog clears
    reset_sync reference_reset (.clk(ref_clk), .rstb_in(rstb && !starved), .rstb(present));

    // Synchronize the gap for the sequencer, because present falls without a reference edge
    always_ff @(posedge ref_clk or negedge ref_rstb) begin
        if (!ref_rstb) begin
            gap_first <= 1'b0;
            gap <= 1'b0;
        end else begin
            gap_first <= !present;
            gap <= gap_first;
        end
    end

    // Show the loss at once. gap holds the pin until the sequencer has made lost sticky, so it never
    // drops in between.
    assign lost = lost_state || (phase_rstb && (!present || gap));

    lock_detect #(.WINDOW(LOCK_WINDOW), .WINDOWS(LOCK_WINDOWS), .WIDTH(8)) lock_detector (
        .ref_clk(ref_clk), .rstb(present), .fb_rstb(rstb), .fb(fb), .run(pump_en), .locked(locked),
        .slip(slip)
    );

    sequencer #(
        .DRIFT_PCT(DRIFT_PCT), .PUMP_K(PUMP_K), .TAP_BOW(TAP_BOW), .GEAR_DWELL(GEAR_DWELL), .BIAS_WAIT(BIAS_WAIT),
        .BAND_SETTLE(BAND_SETTLE), .PRESET_SETTLE(PRESET_SETTLE), .LONG_SEARCH_BELOW(LONG_SEARCH_BELOW),
        .ACQUIRE_TIME(ACQUIRE_TIME)
    ) control (
        .clk(ref_clk), .rstb(ref_rstb), .enable(enable), .auto_band(auto_band), .auto_pump(auto_pump),
        .relock(relock), .n(n), .n_written(n_written), .band_override(band_override),
        .icp_override(icp_override), .rising(rising), .both(both), .locked(locked), .slip(slip),
        .gap(gap),
        .bias_en(bias_en), .hold(hold), .tap(tap), .gear(gear), .band(band), .icp(icp), .pump_en(pump_en),
        .phase_rstb(phase_rstb), .p(p), .cal_fail(cal_fail), .busy(busy), .lost(lost_state),
        .count_low(count_low), .count_high(count_high)
    );

    // Release the divider on a rising reference edge, so that its first fb edge lands near the
    // next one. Release the pfd half a period later, away from both reference edges, because a
    // release on the rising edge races the reference through the pfd. The pfd is held again half
    // a period before the divider.
    always_ff @(posedge ref_clk or negedge ref_rstb) begin
        if (!ref_rstb)
            div_rstb <= 1'b0;
        else
            div_rstb <= pump_en;
    end

    always_ff @(negedge ref_clk or negedge ref_rstb) begin
        if (!ref_rstb)
            pfd_rstb <= 1'b0;
        else
            pfd_rstb <= div_rstb && pump_en;
    end

endmodule
