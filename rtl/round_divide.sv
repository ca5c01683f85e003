// Rounding divider
module round_divide #(
    parameter int NUM_WIDTH = 16,
    parameter int DEN_WIDTH = 10,
    parameter int QUOT_WIDTH = 6
) (
    input  logic                  clk,
    input  logic                  rstb,
    input  logic                  start,
    input  logic [NUM_WIDTH-1:0]  numerator,
    input  logic [DEN_WIDTH-1:0]  denominator,
    output logic [QUOT_WIDTH-1:0] quotient,
    output logic                  done
);

    localparam int WIDTH = NUM_WIDTH + QUOT_WIDTH + 2;
    localparam int STEP_WIDTH = $clog2(QUOT_WIDTH);

    logic [WIDTH-1:0]      remainder;
    logic [WIDTH-1:0]      divisor;
    logic [WIDTH-1:0]      dividend;
    logic [WIDTH-1:0]      twice;
    logic [STEP_WIDTH-1:0] step;
    logic                  running;

    // round(X / D) = floor((2 X + D) / (2 D))
    assign dividend = (WIDTH'(numerator) << 1) + WIDTH'(denominator);
    assign twice = WIDTH'(denominator) << 1;

    // One quotient bit a cycle, saturating at all ones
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
            step <= STEP_WIDTH'(QUOT_WIDTH - 1);
            quotient <= '0;
            if (dividend >= (twice << QUOT_WIDTH)) begin
                quotient <= '1;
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
            if (step == '0) begin
                running <= 1'b0;
                done <= 1'b1;
            end else begin
                step <= step - 1'b1;
            end
        end
    end

endmodule
