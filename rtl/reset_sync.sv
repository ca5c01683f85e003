// Reset synchronizer
module reset_sync (
    input  logic clk,
    input  logic rstb_in,
    output logic rstb
);

    logic first;

    // Assert at once, release on the second rising edge
    always_ff @(posedge clk or negedge rstb_in) begin
        if (!rstb_in) begin
            first <= 1'b0;
            rstb <= 1'b0;
        end else begin
            first <= 1'b1;
            rstb <= first;
        end
    end

endmodule
