// Gray count synchronizer
module gray_sync #(
    parameter int WIDTH = 10,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rstb,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] value
);

    logic [WIDTH-1:0] first;
    logic [WIDTH-1:0] second;

    // Two flops against metastability
    generate
        if (FALLING) begin : on_fall
            always_ff @(negedge clk or negedge rstb) begin
                if (!rstb) begin
                    first <= '0;
                    second <= '0;
                end else begin
                    first <= gray;
                    second <= first;
                end
            end
        end else begin : on_rise
            always_ff @(posedge clk or negedge rstb) begin
                if (!rstb) begin
                    first <= '0;
                    second <= '0;
                end else begin
                    first <= gray;
                    second <= first;
                end
            end
        end
    endgenerate

    // Convert to binary
    generate
        for (genvar i = 0; i < WIDTH; i++) begin : bits
            assign value[i] = ^second[WIDTH-1:i];
        end
    endgenerate

endmodule
