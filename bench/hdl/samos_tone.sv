// -----------------------------------------------------------------------------
// samos_tone.sv  sine source for the modulator, testbench only
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A tone of CYCLES periods in LENGTH samples at LEVEL_DBFS, where 0 dBFS is
// 8 LSB peak, centred on code CENTRE. Plusargs override the parameters.
module samos_tone #(
    parameter int  FRACTION   = 16,
    parameter int  CYCLES     = 1,
    parameter int  LENGTH     = 128,
    parameter real LEVEL_DBFS = -1.0,
    parameter real CENTRE     = -0.5
) (
    input  logic                       clk,
    input  logic                       rst_n,
    output logic signed [FRACTION+4:0] sample
);

    localparam real PI = 3.14159265358979323846;

    real    level_dbfs, centre, amplitude, value;
    integer cycles, length, index;

    initial begin
        level_dbfs = LEVEL_DBFS;
        centre     = CENTRE;
        cycles     = CYCLES;
        length     = LENGTH;
        void'($value$plusargs("level_dbfs=%f", level_dbfs));
        void'($value$plusargs("centre=%f", centre));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("length=%d", length));
        amplitude = 8.0 * (10.0 ** (level_dbfs / 20.0));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            index <= 0;
        else
            index <= index + 1;
    end

    always @* begin
        value  = centre + amplitude * $sin(2.0 * PI * cycles * (index % length) / length);
        sample = $rtoi(value * (2.0 ** FRACTION) + (value >= 0.0 ? 0.5 : -0.5));
    end

endmodule
