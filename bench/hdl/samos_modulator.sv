// -----------------------------------------------------------------------------
// samos_modulator.sv  second-order 16-level modulator for the testbenches
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Error feedback with a noise transfer function of (1 - z^-1)^2. The sample is
// in code units with FRACTION fractional bits. A clipped quantizer input is an
// overload: its error is still fed back, so the clip is shaped too.
module samos_modulator #(
    parameter int FRACTION = 16
) (
    input  logic                       clk,
    input  logic                       rst_n,
    input  logic signed [FRACTION+4:0] sample,
    output logic        [3:0]          code,
    output logic                       overload
);

    localparam int WIDTH = FRACTION + 8;
    localparam logic signed [WIDTH-1:0] HALF = WIDTH'(1) <<< (FRACTION - 1);

    logic signed [WIDTH-1:0] error1, error2, shaped, error;
    logic signed [WIDTH-FRACTION-1:0] level, clipped;

    assign shaped = WIDTH'(sample) - (error1 <<< 1) + error2;
    assign level  = 8'((shaped + HALF) >>> FRACTION);

    always_comb begin
        if (level > 8'sd7)
            clipped = 8'sd7;
        else if (level < -8'sd8)
            clipped = -8'sd8;
        else
            clipped = level;
    end

    assign error = (WIDTH'(clipped) <<< FRACTION) - shaped;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error1   <= '0;
            error2   <= '0;
            code     <= 4'd0;
            overload <= 1'b0;
        end else begin
            error2   <= error1;
            error1   <= error;
            code     <= clipped[3:0];
            overload <= (clipped != level);
        end
    end

endmodule
