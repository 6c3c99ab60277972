// -----------------------------------------------------------------------------
// samos_rotator_reset.sv  Icarus reset test of the rotator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module samos_rotator_reset;

    localparam int CLOCKS = 24;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  code  = 4'bx;
    logic [15:0] hi_a, lo_a, hi_b, lo_b;

    samos_rotator dut (.clk(clk), .rst_n(rst_n), .code(code),
                       .hi_a(hi_a), .lo_a(lo_a), .hi_b(hi_b), .lo_b(lo_b));

    always #250 clk = !clk;

    integer unknown_outputs = 0;
    integer sampled_bits    = 0;
    integer step, index;
    logic [63:0] outputs;

    // Every bit that is X or Z counts once per sample
    task automatic sample();
        outputs = {hi_a, lo_a, hi_b, lo_b};
        for (index = 0; index < 64; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_outputs = unknown_outputs + 1;
        sampled_bits = sampled_bits + 64;
    endtask

    // Reset asserted between clock edges with the code unknown, released on a
    // falling edge, then sampled at once and after each of CLOCKS conversions.
    // The codes drive all four uses on both parities, so every pointer is read.
    task automatic reset_and_sample();
        #130 rst_n = 1'b0;
        code = 4'bx;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        code  = 4'd3;
        #1 sample();
        for (step = 0; step < CLOCKS; step++) begin
            @(posedge clk);
            #1 sample();
            @(negedge clk);
            code = 4'((step * 7 + 3) % 16);
        end
    endtask

    initial begin
        // Clock running with the code unknown before the first reset
        repeat (4) @(posedge clk);
        reset_and_sample();

        // Reset again from a running state, code unknown again
        code = 4'bx;
        repeat (2) @(posedge clk);
        reset_and_sample();

        $display("sampled_bits = %0d", sampled_bits);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
