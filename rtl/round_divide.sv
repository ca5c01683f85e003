// Rounding divider
module round_divide #(
    parameter int NUM_WIDTH = 16,
    parameter int DEN_WIDTH = 10
) (
    input  logic                 clk,
    input  logic                 rstb,
    input  logic                 start,
    input  logic [NUM_WIDTH-1:0] numerator,
    input  logic [DEN_WIDTH-1:0] denominator,
    output logic [5:0]           quotient,
    output logic                 done
);

    localparam int WIDTH = NUM_WIDTH + 8;

    logic [WIDTH-1:0] remainder;
    logic [WIDTH-1:0] divisor;
    logic [WIDTH-1:0] dividend;
    logic [WIDTH-1:0] twice;
    logic [2:0]       step;
    logic             running;

    // round(X / D) = floor((2 X + D) / (2 D))
    assign dividend = (WIDTH'(numerator) << 1) + WIDTH'(denominator);
    assign twice = WIDTH'(denominator) << 1;

    // One quotient bit a cycle, saturating at 63
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            remainder <= '0;
            divisor <= '0;
            step <= '0;
            running <= 1'b0;
            quotient <= '0;
            done <= 1'b0;
        end else if (start) begin
            remainder <= dividend;
            divisor <= twice;
            step <= 3'd5;
            quotient <= '0;
            if (dividend >= (twice << 6)) begin
                quotient <= 6'd63;
                running <= 1'b0;
                done <= 1'b1;
            end else begin
                running <= 1'b1;
                done <= 1'b0;
            end
        end else if (running) begin
            if (remainder >= (divisor << step)) begin
                remainder <= remainder - (divisor << step);
                quotient[step] <= 1'b1;
            end
            if (step == 3'd0) begin
                running <= 1'b0;
                done <= 1'b1;
            end else begin
                step <= step - 1'b1;
            end
        end
    end

endmodule
