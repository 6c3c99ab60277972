// -----------------------------------------------------------------------------
// samos_rotator_smoke.sv  short Icarus smoke test of the rotator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module samos_rotator_smoke;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  code = 4'd0;
    logic [15:0] hi_a, lo_a, hi_b, lo_b;

    samos_rotator dut (.clk(clk), .rst_n(rst_n), .code(code),
                       .hi_a(hi_a), .lo_a(lo_a), .hi_b(hi_b), .lo_b(lo_b));

    always #250 clk = !clk;

    integer failures = 0;
    integer step;
    integer expected_start [4];
    logic   odd;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("error at step %0d, code %0d: %s", step, $signed(code), what);
    endtask

    // The next selection, with its expected sub-array and starting unit
    task automatic check(input logic [3:0] applied, input logic parity);
        logic        negative;
        integer      magnitude, role, first, k;
        logic [15:0] want, got;
        negative  = applied[3];
        magnitude = negative ? 16 - applied : applied;
        role       = negative ? (parity ? 1 : 3) : (parity ? 2 : 0);   // 0 A up, 1 A down, 2 B up, 3 B down
        first     = expected_start[role];
        want      = 16'd0;
        for (k = 0; k < magnitude; k = k + 1)
            want[(first + k) % 16] = 1'b1;
        expected_start[role] = (first + magnitude) % 16;

        if ((hi_a & lo_a) != 0 || (hi_b & lo_b) != 0)
            fail("a unit is driven up and down at once");
        got = (role == 0) ? hi_a : (role == 1) ? lo_a : (role == 2) ? hi_b : lo_b;
        if (got !== want)
            fail($sformatf("selection %h, expected %h", got, want));
        if (((hi_a | lo_a | hi_b | lo_b) & ~want) != 0)
            fail("units outside the selection are driven");
    endtask

    initial begin
        for (step = 0; step < 4; step = step + 1)
            expected_start[step] = 0;
        step = 0;

        // Reset
        #10 rst_n = 1'b0;
        #90;
        if ({hi_a, lo_a, hi_b, lo_b} !== 64'd0)
            fail("outputs not zero in reset");
        @(negedge clk);
        rst_n = 1'b1;

        // Codes of both signs, a wrap and the extremes
        odd = 1'b0;
        for (step = 1; step <= 40; step = step + 1) begin
            code = 4'((step * 5 + step / 3) % 16);
            @(posedge clk);
            #1;
            if ($isunknown({hi_a, lo_a, hi_b, lo_b}))
                fail("unknown output");
            check(code, odd);
            odd = !odd;
            @(negedge clk);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
