`timescale 1ns / 1ps

module tb_stage;

    logic clk = 1'b0;
    logic samp_a = 1'b0, samp_b = 1'b0, hold_a = 1'b0, hold_b = 1'b0, conv0 = 1'b0;
    logic dig_lo, dig_hi;

    lansi_model model (.clk, .samp_a, .samp_b, .hold_a, .hold_b, .conv0, .test_en(1'b0), .dig_lo, .dig_hi);

    always #125 clk = !clk;

    // one stage a line: memory A takes the input, holds it while memory B takes the residue,
    // and memory B then holds
    initial begin : run
        string inputs, results;
        int source, sink, count;
        real current, held_a;
        logic lo, hi;

        if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "tb_stage: give +inputs=PATH");
        if (!$value$plusargs("results=%s", results)) $fatal(1, "tb_stage: give +results=PATH");
        source = $fopen(inputs, "r");
        if (source == 0) $fatal(1, "tb_stage: cannot open %s", inputs);
        sink = $fopen(results, "w");
        if (sink == 0) $fatal(1, "tb_stage: cannot write %s", results);

        count = 0;
        while ($fscanf(source, "%f", current) == 1) begin
            model.iin = current;
            @(posedge clk);
            #1 {conv0, samp_a, hold_b} = 3'b110;
            @(posedge clk);
            #1 {conv0, samp_a, hold_a} = 3'b001;
            #1 held_a = model.held;
            @(negedge clk);
            #1 samp_b = 1'b1;
            {lo, hi} = {dig_lo, dig_hi};
            @(posedge clk);
            #1 {samp_b, hold_a, hold_b} = 3'b001;
            #1 $fdisplay(sink, "%.9f %0d %0d %.9f", held_a, lo, hi, model.held);
            count++;
        end
        $fclose(source);
        $fclose(sink);
        if (count == 0) $fatal(1, "tb_stage: %s holds no input", inputs);
        $finish;
    end

endmodule
