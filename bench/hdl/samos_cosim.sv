// -----------------------------------------------------------------------------
// samos_cosim.sv  code source and rotator for the ngspice benches
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs inside ngspice through d_cosim. STIMULUS selects the code source:
// 0 the modulated tone, 1 every code twice (both parities), 2 the step
// pattern 0, +7, 0, -8, 0, whose odd length alternates the parities, 3 code +7
// held for 20 conversions and then -8, 4 every code once. New codes
// appear at the rising CLK, as a modulator in the application would deliver them.
module samos_cosim #(
    parameter int STIMULUS = 0,
    parameter int REPORT   = 128
) (
    input  logic        clk,
    input  logic        logic_clk,
    input  logic        rst_n,
    output logic [15:0] hi_a,
    output logic [15:0] lo_a,
    output logic [15:0] hi_b,
    output logic [15:0] lo_b,
    output logic [3:0]  applied,
    output logic        odd
);

    logic [15:0] rotated_hi_a, rotated_lo_a, rotated_hi_b, rotated_lo_b;
    logic [3:0]  applied_now;
    logic        odd_now;

    // Clock-to-output delay, so that no output event lands on the analog time
    // point of the clock edge that caused it
    assign #0.2 hi_a    = rotated_hi_a;
    assign #0.2 lo_a    = rotated_lo_a;
    assign #0.2 hi_b    = rotated_hi_b;
    assign #0.2 lo_b    = rotated_lo_b;
    assign #0.2 applied = applied_now;
    assign #0.2 odd     = odd_now;

    localparam int FRACTION = 16;

    // Code sources
    logic signed [FRACTION+4:0] sample;
    logic [3:0] modulated, listed, code;
    logic       overload;
    integer     conversion, overloads;

    samos_tone #(.FRACTION(FRACTION), .CYCLES(1), .LENGTH(128)) tone (
        .clk(clk), .rst_n(rst_n), .sample(sample));

    samos_modulator #(.FRACTION(FRACTION)) modulator (
        .clk(clk), .rst_n(rst_n), .sample(sample), .code(modulated), .overload(overload));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            conversion <= 0;
            overloads  <= 0;
        end else begin
            conversion <= conversion + 1;
            overloads  <= overloads + overload;
        end
    end

    always @(posedge clk)
        if (rst_n && STIMULUS == 0 && conversion > 0 && conversion % REPORT == 0)
            $display("overloads = %0d", overloads);

    always_comb begin
        case (STIMULUS)
            1: listed = (conversion < 1 || conversion >= 33) ? 4'd0 : 4'((conversion - 1) / 2 - 8);
            2: case (conversion % 5)
                   1:       listed = 4'd7;
                   3:       listed = 4'd8;
                   default: listed = 4'd0;
               endcase
            3: listed = (conversion < 2) ? 4'd0 : (conversion < 22) ? 4'd7 : 4'd8;
            4: listed = (conversion < 1 || conversion >= 17) ? 4'd0 : 4'(conversion - 1 - 8);
            default: listed = 4'd0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 4'd0;
        else
            code <= (STIMULUS == 0) ? modulated : listed;
    end

    // Encoder and the code it encoded, with that conversion's parity
    samos_rotator rotator (
        .clk(logic_clk), .rst_n(rst_n), .code(code),
        .hi_a(rotated_hi_a), .lo_a(rotated_lo_a), .hi_b(rotated_hi_b), .lo_b(rotated_lo_b));

    logic parity;
    always_ff @(posedge logic_clk or negedge rst_n) begin
        if (!rst_n) begin
            parity      <= 1'b0;
            applied_now <= 4'd0;
            odd_now     <= 1'b0;
        end else begin
            parity      <= !parity;
            applied_now <= code;
            odd_now     <= parity;
        end
    end

endmodule
