// Reset test of the loop logic
`timescale 1ns / 1ps
module reset_test;

    // rstb starts high so that every asynchronous reset sees a falling edge
    logic        ref_clk = 1'b0;
    logic        rstb = 1'b1;
    logic        fb = 1'b0;
    logic        pcnt = 1'b0;
    logic        write = 1'b0;
    logic [2:0]  address = 3'd0;
    logic [15:0] wdata = 16'd0;
    logic [15:0] rdata;
    logic        bias_en, hold, gear, pump_en, div_rstb, pfd_rstb, phase_rstb;
    logic [4:0]  tap;
    logic [2:0]  band;
    logic [3:0]  icp, p;
    logic        locked, lost, cal_fail, busy, refused;

    logic [27:0] pins;
    int          unknown;
    int          total;
    bit          pump_seen;
    real         pcnt_half;

    leyphase_logic dut (
        .ref_clk(ref_clk), .rstb(rstb), .fb(fb), .pcnt(pcnt), .write(write), .address(address),
        .wdata(wdata), .rdata(rdata), .bias_en(bias_en), .hold(hold), .tap(tap), .gear(gear),
        .band(band), .icp(icp), .pump_en(pump_en), .div_rstb(div_rstb), .pfd_rstb(pfd_rstb),
        .phase_rstb(phase_rstb), .p(p),
        .locked(locked), .lost(lost), .cal_fail(cal_fail), .busy(busy), .refused(refused)
    );

    assign pins = {bias_en, hold, tap, gear, band, icp, pump_en, div_rstb, pfd_rstb, phase_rstb, p,
                   locked, lost, cal_fail, busy, refused};

    // Reference at 32 MHz
    always #15.625 ref_clk = ~ref_clk;

    // Run fb from time 0 at the reference rate, a quarter period late, so that its counter is clocked
    // before, during and after reset and the lock detector can assert
    initial begin
        #7.8;
        forever #15.625 fb = ~fb;
    end

    // Run pcnt once the phases run, faster with band and tap (50 + 4 band + tap MHz), so that the
    // calibration finds a window around the target of N = 16. Icarus reads $isunknown of a
    // concatenation as unknown, so the bits are reduced instead.
    always begin
        if (phase_rstb === 1'b1 && (^{band, tap}) !== 1'bx)
            pcnt_half = 500.0 / (50 + 4 * band + tap);
        else
            pcnt_half = 5.0;
        #(pcnt_half);
        pcnt = phase_rstb === 1'b1 ? ~pcnt : 1'b0;
    end

    always @(posedge pump_en) pump_seen = 1'b1;

    // Count unknown bits of the pins and of every register
    task automatic count_unknown(input string when);
        int found;
        found = 0;
        for (int i = 0; i < 28; i++)
            if (pins[i] === 1'bx || pins[i] === 1'bz)
                found++;
        for (int a = 0; a < 8; a++) begin
            address = 3'(a);
            #1;
            for (int i = 0; i < 16; i++)
                if (rdata[i] === 1'bx || rdata[i] === 1'bz)
                    found++;
        end
        address = 3'd0;
        total += found;
        $display("reset_test: %s at %0.2f us, %0d unknown bits (band %b, tap %b, pump_en %b, cal_fail %b, locked %b)",
                 when, $realtime / 1000.0, found, band, tap, pump_en, cal_fail, locked);
    endtask

    initial begin
        total = 0;
        pump_seen = 1'b0;

        // Drop reset after time 0 and hold it for four cycles
        #2 rstb = 1'b0;
        $display("reset_test: reset asserted");
        #128;
        count_unknown("in reset");

        // Release away from a clock edge, then look again through the calibration and the pump enable
        #7 rstb = 1'b1;
        $display("reset_test: reset released");
        #250;
        count_unknown("eight cycles after release");
        #1700;
        count_unknown("band search");
        #2000;
        count_unknown("gain counts");
        #3000;
        count_unknown("after the calibration");
        #3000;
        count_unknown("acquisition");
        #6000;
        count_unknown("after lock");

        if (!pump_seen) begin
            $display("reset_test: the pump was never enabled, so the run did not reach acquisition");
            $fatal(1, "reset test incomplete");
        end
        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
