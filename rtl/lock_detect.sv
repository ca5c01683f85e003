// Lock and loss-of-lock detector
module lock_detect #(
    parameter int WINDOW = 32,
    parameter int WINDOWS = 4,
    parameter int WIDTH = 8
) (
    input  logic ref_clk,
    input  logic rstb,
    input  logic fb_rstb,
    input  logic fb,
    input  logic run,
    output logic locked,
    output logic slip
);

    localparam int CYCLE_WIDTH = $clog2(WINDOW);
    localparam int EXACT_WIDTH = $clog2(WINDOWS + 1);

    logic [WIDTH-1:0]       fb_gray;
    logic [WIDTH-1:0]       fb_value;
    logic [WIDTH-1:0]       start;
    logic [WIDTH-1:0]       count;
    logic [CYCLE_WIDTH-1:0] cycle;
    logic [EXACT_WIDTH-1:0] exact;
    logic                   primed;

    // Count fb in its own domain
    gray_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) fb_counter (
        .clk(fb), .rstb(fb_rstb), .gray(fb_gray)
    );

    // Capture on the falling reference edge, half a period from a locked fb edge, so that a
    // locked loop never reads WINDOW +- 1
    gray_sync #(.WIDTH(WIDTH), .FALLING(1'b1)) fb_sync (
        .clk(ref_clk), .rstb(rstb), .gray(fb_gray), .value(fb_value)
    );

    assign count = fb_value - start;

    // Compare each window with its exact count, dropping the first after a start
    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb) begin
            start <= '0;
            cycle <= '0;
            exact <= '0;
            primed <= 1'b0;
            locked <= 1'b0;
            slip <= 1'b0;
        end else if (!run) begin
            start <= fb_value;
            cycle <= '0;
            exact <= '0;
            primed <= 1'b0;
            locked <= 1'b0;
            slip <= 1'b0;
        end else begin
            slip <= 1'b0;
            if (cycle == CYCLE_WIDTH'(WINDOW - 1)) begin
                cycle <= '0;
                start <= fb_value;
                primed <= 1'b1;
                if (primed) begin
                    if (count == WIDTH'(WINDOW)) begin
                        if (exact != EXACT_WIDTH'(WINDOWS))
                            exact <= exact + 1'b1;
                        if (exact >= EXACT_WIDTH'(WINDOWS - 1))
                            locked <= 1'b1;
                    end else begin
                        exact <= '0;
                        locked <= 1'b0;
                        slip <= locked;
                    end
                end
            end else begin
                cycle <= cycle + 1'b1;
            end
        end
    end

endmodule
