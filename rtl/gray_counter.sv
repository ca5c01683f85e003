// Gray-coded edge counter
module gray_counter #(
    parameter int WIDTH = 10,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic             rstb,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] next;

    assign next = count + 1'b1;

    // Register the Gray value itself, so that only one bit moves per edge at the reader
    generate
        if (FALLING) begin : on_fall
            always_ff @(negedge clk or negedge rstb) begin
                if (!rstb) begin
                    count <= '0;
                    gray <= '0;
                end else begin
                    count <= next;
                    gray <= next ^ (next >> 1);
                end
            end
        end else begin : on_rise
            always_ff @(posedge clk or negedge rstb) begin
                if (!rstb) begin
                    count <= '0;
                    gray <= '0;
                end else begin
                    count <= next;
                    gray <= next ^ (next >> 1);
                end
            end
        end
    endgenerate

endmodule
