// pcnt edge counts in the reference domain
module pcnt_count #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rstb,
    input  logic             pcnt_rstb,
    input  logic             pcnt,
    output logic [WIDTH-1:0] rising,
    output logic [WIDTH-1:0] both
);

    logic [WIDTH-1:0] rise_gray;
    logic [WIDTH-1:0] fall_gray;
    logic [WIDTH-1:0] fall_value;

    // Count each edge of pcnt in its own domain
    gray_counter #(.WIDTH(WIDTH), .FALLING(1'b0)) rise_counter (
        .clk(pcnt), .rstb(pcnt_rstb), .gray(rise_gray)
    );
    gray_counter #(.WIDTH(WIDTH), .FALLING(1'b1)) fall_counter (
        .clk(pcnt), .rstb(pcnt_rstb), .gray(fall_gray)
    );

    // Bring both counts across
    gray_sync #(.WIDTH(WIDTH), .FALLING(1'b0)) rise_sync (
        .clk(ref_clk), .rstb(rstb), .gray(rise_gray), .value(rising)
    );
    gray_sync #(.WIDTH(WIDTH), .FALLING(1'b0)) fall_sync (
        .clk(ref_clk), .rstb(rstb), .gray(fall_gray), .value(fall_value)
    );

    // Windows take differences, so the sum may wrap
    assign both = rising + fall_value;

endmodule
