// Reset test of the loop logic
`timescale 1ns / 1ps
module reset_test;

    logic        ref_clk = 1'b0;
    logic        rstb = 1'b0;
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

    leyphase_logic dut (
        .ref_clk(ref_clk), .rstb(rstb), .fb(fb), .pcnt(pcnt), .write(write), .address(address),
        .wdata(wdata), .rdata(rdata), .bias_en(bias_en), .hold(hold), .tap(tap), .gear(gear),
        .band(band), .icp(icp), .pump_en(pump_en), .div_rstb(div_rstb), .pfd_rstb(pfd_rstb),
        .phase_rstb(phase_rstb), .p(p),
        .locked(locked), .lost(lost), .cal_fail(cal_fail), .busy(busy), .refused(refused)
    );

    assign pins = {bias_en, hold, tap, gear, band, icp, pump_en, div_rstb, pfd_rstb, phase_rstb, p,
                   locked, lost, cal_fail, busy, refused};

    // Reference at 32 MHz, pcnt at 100 MHz once the phases run
    always #15.625 ref_clk = ~ref_clk;
    always #5 pcnt = phase_rstb === 1'b1 ? ~pcnt : 1'b0;

    // Count unknown bits of the pins and of every register
    task automatic count_unknown(input string when, output int found);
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
        $display("reset_test: %s, %0d unknown bits", when, found);
    endtask

    initial begin
        total = 0;

        // Hold reset for four cycles
        $display("reset_test: reset asserted");
        #130;
        count_unknown("in reset", unknown);
        total += unknown;

        // Release away from a clock edge and let the sequencer start
        #7 rstb = 1'b1;
        $display("reset_test: reset released");
        #250;
        count_unknown("eight cycles after release", unknown);
        total += unknown;

        $display("reset_unknown_outputs = %0d", total);
        $finish;
    end

endmodule
