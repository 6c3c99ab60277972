// -----------------------------------------------------------------------------
// samos_rotator_tb.sv  self-checking rotator testbench around the model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Run with +model=tests/cases/model_ideal.txt. That file holds ideal
// parameters and no comment, because the model's reader takes keywords only:
// equal 100 fF units, CF = 1.6 pF, no parasitic, 0.5 V steps, VCM = 0.45 V, a
// flat op-amp transfer and noise off, so HELD is exactly VCM - k * 31.25 mV.
module samos_rotator_tb;

    localparam int  FRACTION  = 16;
    localparam int  RECORD    = 65536;
    localparam int  RANDOM    = 4096;
    localparam int  SHOWN     = 8;
    localparam real VCM       = 0.45;
    localparam real LSB       = 0.03125;
    localparam real TOLERANCE = 1.0e-9;

    localparam int A_UP = 0, A_DOWN = 1, B_UP = 2, B_DOWN = 3;

    logic clk          = 1'b0;
    logic rst_n        = 1'b0;
    logic source_rst_n = 1'b0;
    logic from_source  = 1'b0;
    logic [3:0] listed = 4'd0;
    logic [3:0] code, modulated, applied;
    logic signed [FRACTION+4:0] sample;
    logic       overload, model_odd;
    real        held, area, out;

    // -------------------------------------------------------------------------
    // Stimulus sources and model
    // -------------------------------------------------------------------------
    samos_tone #(.FRACTION(FRACTION), .CYCLES(33), .LENGTH(RECORD)) tone (
        .clk(clk), .rst_n(source_rst_n), .sample(sample));

    samos_modulator #(.FRACTION(FRACTION)) modulator (
        .clk(clk), .rst_n(source_rst_n), .sample(sample), .code(modulated), .overload(overload));

    assign code = from_source ? modulated : listed;

    samos_model model (
        .clk(clk), .rst_n(rst_n), .code(code), .held(held), .area(area), .out(out),
        .applied(applied), .odd(model_odd));

    always #250 clk = !clk;

    // -------------------------------------------------------------------------
    // Reference state and tallies
    // -------------------------------------------------------------------------
    integer pointer [4];
    logic   parity;
    integer uses [4][16];
    integer seen [16][2];
    integer wraps [4];
    integer to_negative, to_positive, previous_sign;
    integer conversions, checks, failures;

    function automatic string use_name(input integer role);
        case (role)
            A_UP:    return "A up";
            A_DOWN:  return "A down";
            B_UP:    return "B up";
            default: return "B down";
        endcase
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= SHOWN)
            $display("failure at conversion %0d: %s", conversions, what);
    endtask

    task automatic expect_vector(input string name, input logic [15:0] got, input logic [15:0] want);
        checks = checks + 1;
        if (got !== want)
            fail($sformatf("%s = %h, expected %h", name, got, want));
    endtask

    // -------------------------------------------------------------------------
    // One conversion against the reference
    // -------------------------------------------------------------------------
    task automatic check(input logic [3:0] value);
        logic        negative;
        integer      magnitude, role, first, index, sign, least, most;
        logic [15:0] want, hi_a, lo_a, hi_b, lo_b;
        logic [15:0] vector [4];
        real         level;

        hi_a = model.rotator.hi_a;
        lo_a = model.rotator.lo_a;
        hi_b = model.rotator.hi_b;
        lo_b = model.rotator.lo_b;

        // Expected selection
        negative  = value[3];
        magnitude = negative ? 16 - value : value;
        if (negative)
            role = parity ? A_DOWN : B_DOWN;
        else
            role = parity ? B_UP : A_UP;
        first = pointer[role];
        want  = 16'd0;
        for (index = 0; index < magnitude; index++)
            want[(first + index) % 16] = 1'b1;
        if (first + magnitude > 16)
            wraps[role] = wraps[role] + 1;
        pointer[role] = (first + magnitude) % 16;

        // Rotator outputs
        expect_vector("hi_a", hi_a, role == A_UP   ? want : 16'd0);
        expect_vector("lo_a", lo_a, role == A_DOWN ? want : 16'd0);
        expect_vector("hi_b", hi_b, role == B_UP   ? want : 16'd0);
        expect_vector("lo_b", lo_b, role == B_DOWN ? want : 16'd0);

        checks = checks + 2;
        if ((hi_a & lo_a) != 16'd0)
            fail($sformatf("A units %h driven up and down at once", hi_a & lo_a));
        if ((hi_b & lo_b) != 16'd0)
            fail($sformatf("B units %h driven up and down at once", hi_b & lo_b));

        // Model level, code and parity
        level  = VCM - $signed(value) * LSB;
        checks = checks + 3;
        if (held > level + TOLERANCE || held < level - TOLERANCE)
            fail($sformatf("HELD %.9f V, expected %.9f V for code %0d", held, level, $signed(value)));
        if (applied !== value)
            fail($sformatf("model applied code %0d, expected %0d", $signed(applied), $signed(value)));
        if (model_odd !== parity)
            fail($sformatf("model parity %b, expected %b", model_odd, parity));

        // Use counts stay within one of each other. A use that drives no unit
        // keeps the counts that were checked before, so it is skipped.
        vector[A_UP]   = hi_a;
        vector[A_DOWN] = lo_a;
        vector[B_UP]   = hi_b;
        vector[B_DOWN] = lo_b;
        for (int current = 0; current < 4; current++) begin
            if (vector[current] === 16'd0)
                continue;
            least = uses[current][0];
            most  = uses[current][0];
            for (index = 0; index < 16; index++) begin
                if (vector[current][index] === 1'b1)
                    uses[current][index] = uses[current][index] + 1;
                if (uses[current][index] < least) least = uses[current][index];
                if (uses[current][index] > most)  most  = uses[current][index];
            end
            checks = checks + 1;
            if (most - least > 1)
                fail($sformatf("%s use counts spread from %0d to %0d", use_name(current), least, most));
        end

        // Coverage
        seen[value][parity] = seen[value][parity] + 1;
        sign = negative ? -1 : (value == 4'd0 ? 0 : 1);
        if (sign < 0 && previous_sign > 0) to_negative = to_negative + 1;
        if (sign > 0 && previous_sign < 0) to_positive = to_positive + 1;
        previous_sign = sign;

        parity      = !parity;
        conversions = conversions + 1;
    endtask

    // The code is set on the falling edge, registered on the rising edge and
    // checked 1 ns later, after the model has evaluated the conversion.
    task automatic convert(input logic [3:0] value);
        listed = value;
        @(posedge clk);
        #1;
        check(value);
        @(negedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    integer seed, step, up, down, role, value;

    initial begin
        for (role = 0; role < 4; role++) begin
            pointer[role] = 0;
            wraps[role]   = 0;
            for (step = 0; step < 16; step++)
                uses[role][step] = 0;
        end
        for (value = 0; value < 16; value++) begin
            seen[value][0] = 0;
            seen[value][1] = 0;
        end
        parity        = 1'b0;
        previous_sign = 0;
        to_negative   = 0;
        to_positive   = 0;
        conversions   = 0;
        checks        = 0;
        failures      = 0;
        seed          = 20;

        // Reset
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Every code twice in a row, so on both parities
        for (value = -8; value <= 7; value++) begin
            convert(4'(value));
            convert(4'(value));
        end

        // Every pair of opposite signs, in both orders and on both parities
        for (up = 1; up <= 7; up++)
            for (down = -8; down <= -1; down++) begin
                convert(4'(up));
                convert(4'(down));
                convert(4'(down));
                convert(4'(up));
            end

        // Random codes
        for (step = 0; step < RANDOM; step++)
            convert(4'($unsigned($random(seed)) % 16));

        // Modulator record, whose first code appears one clock after its reset
        source_rst_n = 1'b1;
        convert(4'd0);
        from_source = 1'b1;
        for (step = 0; step < RECORD; step++)
            convert(modulated);

        // Coverage holes count as failures
        for (value = 0; value < 16; value++)
            for (step = 0; step < 2; step++) begin
                checks = checks + 1;
                if (seen[value][step] == 0)
                    fail($sformatf("code %0d never applied on parity %0d", $signed(4'(value)), step));
            end
        for (role = 0; role < 4; role++) begin
            checks = checks + 1;
            if (wraps[role] == 0)
                fail($sformatf("%s pointer never wrapped", use_name(role)));
        end
        checks = checks + 2;
        if (to_negative == 0) fail("no change from a positive to a negative code");
        if (to_positive == 0) fail("no change from a negative to a positive code");

        if (failures > SHOWN)
            $display("%0d further failures not shown", failures - SHOWN);
        $display("conversions = %0d", conversions);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
