// -----------------------------------------------------------------------------
// samos_rotator.sv  rotation encoder with sub-array role swap
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module samos_rotator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  code,
    output logic [15:0] hi_a,
    output logic [15:0] lo_a,
    output logic [15:0] hi_b,
    output logic [15:0] lo_b
);

    logic [3:0] pointer_a_up, pointer_a_down, pointer_b_up, pointer_b_down;
    logic       odd;

    // Sign and magnitude; -8 gives a magnitude of 8
    logic       negative;
    logic [3:0] magnitude;
    assign negative  = code[3];
    assign magnitude = negative ? 4'(~code + 4'd1) : code;

    // Even conversions raise A and lower B, odd ones the reverse
    logic use_a;
    assign use_a = negative ? odd : !odd;

    logic [3:0] start;
    always_comb begin
        case ({use_a, negative})
            2'b10:   start = pointer_a_up;
            2'b11:   start = pointer_a_down;
            2'b00:   start = pointer_b_up;
            default: start = pointer_b_down;
        endcase
    end

    // Run of |code| units from the pointer, wrapping round the sub-array
    logic [15:0] run;
    logic [31:0] doubled;
    logic [15:0] selected;
    assign run      = 16'((17'd1 << magnitude) - 17'd1);
    assign doubled  = {run, run} << start;
    assign selected = doubled[31:16];

    logic [3:0] next_pointer;
    assign next_pointer = start + magnitude;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pointer_a_up   <= 4'd0;
            pointer_a_down <= 4'd0;
            pointer_b_up   <= 4'd0;
            pointer_b_down <= 4'd0;
            odd            <= 1'b0;
            hi_a           <= 16'd0;
            lo_a           <= 16'd0;
            hi_b           <= 16'd0;
            lo_b           <= 16'd0;
        end else begin
            hi_a <= (!negative &&  use_a) ? selected : 16'd0;
            hi_b <= (!negative && !use_a) ? selected : 16'd0;
            lo_a <= ( negative &&  use_a) ? selected : 16'd0;
            lo_b <= ( negative && !use_a) ? selected : 16'd0;

            case ({use_a, negative})
                2'b10:   pointer_a_up   <= next_pointer;
                2'b11:   pointer_a_down <= next_pointer;
                2'b00:   pointer_b_up   <= next_pointer;
                default: pointer_b_down <= next_pointer;
            endcase

            odd <= !odd;
        end
    end

endmodule
