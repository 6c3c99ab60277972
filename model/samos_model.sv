// -----------------------------------------------------------------------------
// samos_model.sv  real-number model of the array and charge amplifier
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One clock is one conversion. The rotator registers the code, and the
// conversion that its outputs select is then evaluated at once: the charge of
// the driven units onto CF through the op-amp's DC transfer gives HELD, the
// code's measured pulse width turns that level into the pulse area, the kT/C
// sample of the reset adds its own area, and the filter's DC transfer maps the
// mean of HELD to OUT. The parameters come from a file (+model=FILE) that the
// model bench writes from its block simulations.
module samos_model #(
    parameter int TABLE = 256
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] code,
    output real        held,
    output real        area,
    output real        out,
    output logic [3:0] applied,
    output logic       odd
);

    logic [15:0] hi_a, lo_a, hi_b, lo_b;

    samos_rotator rotator (
        .clk(clk), .rst_n(rst_n), .code(code),
        .hi_a(hi_a), .lo_a(lo_a), .hi_b(hi_b), .lo_b(lo_b));

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    real    unit_a [0:15];
    real    unit_b [0:15];
    real    feedback, parasitic, up_step, down_step, vcm, period;
    real    width [0:15];
    real    rest_area, hold_time, noise_rms;
    real    transfer_held [0:TABLE-1];
    real    transfer_sum [0:TABLE-1];
    real    filter_held [0:TABLE-1];
    real    filter_out [0:TABLE-1];
    integer transfer_points, filter_points, seed;
    real    total, rest;

    function automatic void expect_key(input integer file, input string key);
        string  found;
        integer count;
        count = $fscanf(file, "%s", found);
        if (count != 1 || found != key) begin
            $display("error: model parameters: expected %s, found %s", key, found);
            $finish(1);
        end
    endfunction

    function automatic real read_real(input integer file);
        real    value;
        integer count;
        count = $fscanf(file, "%f", value);
        if (count != 1) begin
            $display("error: model parameters: a number is missing");
            $finish(1);
        end
        return value;
    endfunction

    function automatic integer read_count(input integer file, input integer most);
        integer value, count;
        count = $fscanf(file, "%d", value);
        if (count != 1 || value < 2 || value > most) begin
            $display("error: model parameters: a table length outside 2 to %0d", most);
            $finish(1);
        end
        return value;
    endfunction

    // Piecewise-linear look-up in a table of evenly spaced levels, clamped to its ends
    function automatic real sum_offset(input real level);
        real    position;
        integer index;
        position = (level - transfer_held[0]) / (transfer_held[1] - transfer_held[0]);
        index    = $rtoi(position);
        if (position <= 0.0)
            return transfer_sum[0];
        if (index >= transfer_points - 1)
            return transfer_sum[transfer_points-1];
        return transfer_sum[index] + (transfer_sum[index+1] - transfer_sum[index]) * (position - index);
    endfunction

    function automatic real filter_output(input real level);
        real    position;
        integer index;
        position = (level - filter_held[0]) / (filter_held[1] - filter_held[0]);
        index    = $rtoi(position);
        if (position <= 0.0)
            return filter_out[0];
        if (index >= filter_points - 1)
            return filter_out[filter_points-1];
        return filter_out[index] + (filter_out[index+1] - filter_out[index]) * (position - index);
    endfunction

    initial begin
        string  path;
        integer file, index;
        if (!$value$plusargs("model=%s", path)) begin
            $display("error: no +model=FILE given");
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end

        expect_key(file, "unit_a");
        for (index = 0; index < 16; index++) unit_a[index] = read_real(file);
        expect_key(file, "unit_b");
        for (index = 0; index < 16; index++) unit_b[index] = read_real(file);
        expect_key(file, "feedback");  feedback  = read_real(file);
        expect_key(file, "parasitic"); parasitic = read_real(file);
        expect_key(file, "up_step");   up_step   = read_real(file);
        expect_key(file, "down_step"); down_step = read_real(file);
        expect_key(file, "vcm");       vcm       = read_real(file);
        expect_key(file, "period");    period    = read_real(file);
        expect_key(file, "width");
        for (index = 0; index < 16; index++) width[index] = read_real(file);
        expect_key(file, "rest_area"); rest_area = read_real(file);
        expect_key(file, "hold_time"); hold_time = read_real(file);
        expect_key(file, "noise_rms"); noise_rms = read_real(file);
        expect_key(file, "seed");      seed      = $rtoi(read_real(file));
        expect_key(file, "transfer");
        transfer_points = read_count(file, TABLE);
        for (index = 0; index < transfer_points; index++) begin
            transfer_held[index] = read_real(file);
            transfer_sum[index]  = read_real(file);
        end
        expect_key(file, "filter");
        filter_points = read_count(file, TABLE);
        for (index = 0; index < filter_points; index++) begin
            filter_held[index] = read_real(file);
            filter_out[index]  = read_real(file);
        end
        expect_key(file, "end");
        $fclose(file);

        total = parasitic;
        for (index = 0; index < 16; index++) total = total + unit_a[index] + unit_b[index];

        // Zero phase: the reset ties HELD to SUM, which rests at VCM plus the
        // op-amp's offset at that level
        rest = vcm;
        repeat (50) rest = vcm + sum_offset(rest);
    end

    // -------------------------------------------------------------------------
    // One conversion
    // -------------------------------------------------------------------------
    // Charge conservation on the summing node from the reset's opening to the end
    // of the drive: CF (HELD - rest) = (CF + Csum) (dSUM) - sum of Ci dVi, where
    // dSUM follows HELD through the op-amp's DC transfer.
    function automatic real held_level(input logic [15:0] hi_a, lo_a, hi_b, lo_b);
        real    charge, level;
        integer index;
        charge = 0.0;
        for (index = 0; index < 16; index++) begin
            if (hi_a[index]) charge += unit_a[index] * up_step;
            if (lo_a[index]) charge -= unit_a[index] * down_step;
            if (hi_b[index]) charge += unit_b[index] * up_step;
            if (lo_b[index]) charge -= unit_b[index] * down_step;
        end
        level = rest - charge / feedback;
        repeat (4)
            level = rest + ((feedback + total) * (sum_offset(level) - sum_offset(rest)) - charge) / feedback;
        return level;
    endfunction

    // Unit normal draw with a fixed seed
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // The rotator's outputs and the registers below settle on the clock edge, so
    // the conversion is evaluated just after it
    logic [3:0] registered;
    logic       parity;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            registered <= 4'd0;
            parity     <= 1'b0;
        end else begin
            registered <= code;
            parity     <= !parity;
        end
    end

    always @(posedge clk) begin
        if (rst_n) begin
            #0.001;
            held    = held_level(hi_a, lo_a, hi_b, lo_b);
            area    = rest_area + width[$signed(registered) + 8] * (held - rest)
                    + noise_rms * normal() * hold_time;
            out     = filter_output(vcm + area / period);
            applied = registered;
            odd     = !parity;
        end
    end

endmodule
