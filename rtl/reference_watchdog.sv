// Reference watchdog
module reference_watchdog #(
    parameter int QUIET_CYCLES = 16
) (
    input  logic ref_clk,
    input  logic rstb,
    input  logic pcnt,
    input  logic pcnt_rstb,
    output logic starved
);

    localparam int QUIET_WIDTH = $clog2(QUIET_CYCLES);

    logic                   beat;
    logic                   first;
    logic                   second;
    logic                   last;
    logic [QUIET_WIDTH-1:0] quiet;

    // Toggle on every rising reference edge
    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            beat <= 1'b0;
        else
            beat <= ~beat;
    end

    // Count pcnt cycles since the last toggle arrived, and flag a silent reference
    always_ff @(posedge pcnt or negedge pcnt_rstb) begin
        if (!pcnt_rstb) begin
            first <= 1'b0;
            second <= 1'b0;
            last <= 1'b0;
            quiet <= '0;
            starved <= 1'b0;
        end else begin
            first <= beat;
            second <= first;
            last <= second;
            if (second != last) begin
                quiet <= '0;
                starved <= 1'b0;
            end else if (quiet == QUIET_WIDTH'(QUIET_CYCLES - 1)) begin
                starved <= 1'b1;
            end else begin
                quiet <= quiet + 1'b1;
            end
        end
    end

endmodule
