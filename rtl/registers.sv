// Register file
module registers #(
    parameter logic [4:0] N_RESET = 5'd16
) (
    input  logic        clk,
    input  logic        rstb,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        enable,
    output logic        auto_band,
    output logic        auto_pump,
    output logic        relock,
    output logic [4:0]  n,
    output logic        n_written,
    output logic [2:0]  band_override,
    output logic [3:0]  icp_override,
    output logic        refused,

    input  logic        locked,
    input  logic        lost,
    input  logic        cal_fail,
    input  logic        busy,
    input  logic [2:0]  band,
    input  logic [3:0]  icp,
    input  logic [4:0]  tap,
    input  logic [9:0]  count_low,
    input  logic [9:0]  count_high
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] NDIV = 3'd1;
    localparam logic [2:0] BAND = 3'd2;
    localparam logic [2:0] ICP = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] RESULT = 3'd5;
    localparam logic [2:0] COUNT_LOW = 3'd6;
    localparam logic [2:0] COUNT_HIGH = 3'd7;

    // Writes, refusing N outside 16 to 31
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            enable <= 1'b1;
            auto_band <= 1'b1;
            auto_pump <= 1'b1;
            relock <= 1'b0;
            n <= N_RESET;
            n_written <= 1'b0;
            band_override <= 3'd3;
            icp_override <= 4'd8;
            refused <= 1'b0;
        end else begin
            n_written <= 1'b0;
            if (write) begin
                case (address)
                    CTRL: {relock, auto_pump, auto_band, enable} <= wdata[3:0];
                    NDIV: begin
                        if (wdata >= 16'd16 && wdata <= 16'd31) begin
                            n <= wdata[4:0];
                            n_written <= 1'b1;
                            refused <= 1'b0;
                        end else begin
                            refused <= 1'b1;
                        end
                    end
                    BAND: band_override <= wdata[2:0];
                    ICP: icp_override <= wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // Reads
    always_comb begin
        case (address)
            CTRL: rdata = {12'd0, relock, auto_pump, auto_band, enable};
            NDIV: rdata = {11'd0, n};
            BAND: rdata = {13'd0, band_override};
            ICP: rdata = {12'd0, icp_override};
            STATUS: rdata = {11'd0, refused, busy, cal_fail, lost, locked};
            RESULT: rdata = {3'd0, tap, icp, 1'b0, band};
            COUNT_LOW: rdata = {6'd0, count_low};
            COUNT_HIGH: rdata = {6'd0, count_high};
            default: rdata = '0;
        endcase
    end

endmodule
