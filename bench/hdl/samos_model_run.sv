// -----------------------------------------------------------------------------
// samos_model_run.sv  real-number model driven by codes or the modulator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// +codes=FILE applies the listed codes in order; without it the bench
// modulator's -1 dBFS tone at 33/65536 of fs drives the model. Each conversion
// is written to +output=FILE as: code, parity, HELD, pulse area, OUT.
module samos_model_run;

    localparam int FRACTION = 16;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;
    logic signed [FRACTION+4:0] sample;
    logic [3:0] modulated, listed, code, applied;
    logic       overload, odd;
    real        held, area, out;

    samos_tone #(.FRACTION(FRACTION), .CYCLES(33), .LENGTH(65536)) tone (
        .clk(clk), .rst_n(rst_n), .sample(sample));

    samos_modulator #(.FRACTION(FRACTION)) modulator (
        .clk(clk), .rst_n(rst_n), .sample(sample), .code(modulated), .overload(overload));

    samos_model model (
        .clk(clk), .rst_n(rst_n), .code(code), .held(held), .area(area), .out(out),
        .applied(applied), .odd(odd));

    always #250 clk = !clk;

    integer length, written, overloads, output_file, code_file, value;
    logic   from_file;
    string  path;

    assign code = from_file ? listed : modulated;

    initial begin
        length    = 65536;
        listed    = 4'd0;
        from_file = $value$plusargs("codes=%s", path);
        if (from_file) begin
            code_file = $fopen(path, "r");
            if (code_file == 0) begin
                $display("error: cannot open %s", path);
                $finish(1);
            end
        end
        void'($value$plusargs("length=%d", length));
        if (!$value$plusargs("output=%s", path)) begin
            $display("error: no +output=FILE given");
            $finish(1);
        end
        output_file = $fopen(path, "w");
        if (output_file == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end
        $fdisplay(output_file, "# code odd held_v area_vs out_v");

        written   = 0;
        overloads = 0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // The modulator's first code appears one clock after reset
        if (!from_file)
            @(negedge clk);

        // Each code is registered at the next rising edge and evaluated just after it
        while (written < length) begin
            if (from_file) begin
                if ($fscanf(code_file, "%d", value) != 1)
                    break;
                if (value < -8 || value > 7) begin
                    $display("error: code %0d outside -8 to +7", value);
                    $finish(1);
                end
                listed = 4'(value);
            end
            @(posedge clk);
            #1;
            $fdisplay(output_file, "%0d %0d %.9e %.9e %.9e", $signed(applied), odd, held, area, out);
            overloads = overloads + (!from_file && overload);
            written   = written + 1;
            @(negedge clk);
        end
        $fclose(output_file);
        $display("conversions = %0d", written);
        $display("overloads = %0d", overloads);
        $finish;
    end

endmodule
