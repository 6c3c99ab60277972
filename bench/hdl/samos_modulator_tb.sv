// -----------------------------------------------------------------------------
// samos_modulator_tb.sv  bare modulator run writing its codes
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module samos_modulator_tb;

    localparam int FRACTION = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic signed [FRACTION+4:0] sample;
    logic [3:0] code;
    logic overload;

    samos_tone #(.FRACTION(FRACTION), .CYCLES(33), .LENGTH(65536)) tone (
        .clk(clk), .rst_n(rst_n), .sample(sample));

    samos_modulator #(.FRACTION(FRACTION)) modulator (
        .clk(clk), .rst_n(rst_n), .sample(sample), .code(code), .overload(overload));

    always #250 clk = !clk;

    integer length, written, overloads, file;
    string  path;

    initial begin
        length = 65536;
        void'($value$plusargs("length=%d", length));
        if (!$value$plusargs("codes=%s", path)) begin
            $display("error: no +codes=FILE given");
            $finish(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish(1);
        end

        written   = 0;
        overloads = 0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // The code of the first sample appears one clock after reset
        @(negedge clk);
        while (written < length) begin
            $fdisplay(file, "%0d", $signed(code));
            overloads = overloads + overload;
            written   = written + 1;
            @(negedge clk);
        end
        $fclose(file);
        $display("samples = %0d", written);
        $display("overloads = %0d", overloads);
        $finish;
    end

endmodule
