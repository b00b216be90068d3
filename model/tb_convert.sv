`timescale 1ns / 1ps

module tb_convert;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic samp_a, samp_b, hold_a, hold_b, conv0, test_en;
    logic dig_lo, dig_hi, valid;
    logic [6:0] code;

    lansi_ctrl control (
        .clk, .rst_n, .test(1'b0), .tstage(3'd0), .dig_lo, .dig_hi,
        .samp_a, .samp_b, .hold_a, .hold_b, .conv0, .test_en, .code, .valid
    );

    lansi_model model (.clk, .samp_a, .samp_b, .hold_a, .hold_b, .conv0, .test_en, .dig_lo, .dig_hi);

    always #125 clk = !clk;

    task automatic next_valid();
        int cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles > 20) $fatal(1, "tb_convert: no valid within 20 cycles");
        end while (valid !== 1'b1);
    endtask

    // The input is set in cycle 0 of a conversion, just after the valid of the one before,
    // so each valid reports the input set at the valid before it.
    initial begin : run
        string inputs, codes;
        int source, sink, count;
        real current;

        if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "tb_convert: give +inputs=PATH");
        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "tb_convert: give +codes=PATH");
        source = $fopen(inputs, "r");
        if (source == 0) $fatal(1, "tb_convert: cannot open %s", inputs);
        sink = $fopen(codes, "w");
        if (sink == 0) $fatal(1, "tb_convert: cannot write %s", codes);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        next_valid();

        count = 0;
        while ($fscanf(source, "%f", current) == 1) begin
            model.iin = current;
            next_valid();
            $fdisplay(sink, "%.6f %0d", current, code);
            count++;
        end
        $fclose(source);
        $fclose(sink);
        if (count == 0) $fatal(1, "tb_convert: %s holds no input", inputs);
        $display("tb_convert: %0d conversions", count);
        $finish;
    end

endmodule
