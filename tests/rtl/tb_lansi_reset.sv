`timescale 1ns / 1ps

module tb_lansi_reset;

    localparam real PERIOD = 250.0;

    logic       clk = 1'b0;
    logic       running = 1'b1;
    logic       test = 1'b0;
    logic [2:0] tstage = 3'd0;

    always begin
        #(PERIOD / 2);
        if (running) clk = !clk;
    end

    // RST_N is undriven until the reset pulls it low
    logic rst_n;

    logic       dig_lo, dig_hi;
    logic       samp_a, samp_b, hold_a, hold_b, conv0, test_en, valid;
    logic [6:0] code;

    lansi_ctrl dut (.*);
    lansi_model model (.*);

    // A second controller has RST_N low from time zero. Icarus gives its registers no
    // edge of RST_N, so that reset acts only through the synchroniser at the first clock rise.
    logic       rst_n_zero = 1'b0;
    logic       zero_lo, zero_hi;
    logic       zero_samp_a, zero_samp_b, zero_hold_a, zero_hold_b, zero_conv0, zero_test_en, zero_valid;
    logic [6:0] zero_code;

    lansi_ctrl dut_zero (
        .clk(clk), .rst_n(rst_n_zero), .test(test), .tstage(tstage), .dig_lo(zero_lo), .dig_hi(zero_hi),
        .samp_a(zero_samp_a), .samp_b(zero_samp_b), .hold_a(zero_hold_a), .hold_b(zero_hold_b),
        .conv0(zero_conv0), .test_en(zero_test_en), .code(zero_code), .valid(zero_valid)
    );
    lansi_model model_zero (
        .clk(clk), .samp_a(zero_samp_a), .samp_b(zero_samp_b), .hold_a(zero_hold_a), .hold_b(zero_hold_b),
        .conv0(zero_conv0), .test_en(zero_test_en), .dig_lo(zero_lo), .dig_hi(zero_hi)
    );

    wire [13:0] outputs = {samp_a, samp_b, hold_a, hold_b, conv0, test_en, code, valid};
    wire [13:0] zero_outputs = {zero_samp_a, zero_samp_b, zero_hold_a, zero_hold_b, zero_conv0,
                                zero_test_en, zero_code, zero_valid};

    integer unknowns = 0;
    integer samples = 0;
    logic   watching = 1'b0;
    logic   watching_zero = 1'b0;

    function automatic integer unknown_bits(input logic [13:0] value);
        integer count;
        count = 0;
        for (int i = 0; i < 14; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample(input string where);
        integer count;
        if (watching) begin
            samples++;
            count = unknown_bits(outputs);
            if (count != 0) $display("UNKNOWN %t: %0d output bits after reset, %s: %b", $time, count, where, outputs);
            unknowns += count;
        end
        if (watching_zero) begin
            samples++;
            count = unknown_bits(zero_outputs);
            if (count != 0)
                $display("UNKNOWN %t: %0d output bits with reset from time zero, %s: %b", $time, count, where, zero_outputs);
            unknowns += count;
        end
    endtask

    // just after every edge and just before the next one
    always @(clk) begin
        #1 sample("after a clock edge");
        #(PERIOD / 2 - 2) sample("before a clock edge");
    end
    always @(rst_n) #1 sample("after a reset edge");

    task automatic wait_rises(input integer count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 1);
        model.iin = 5.0;
        model_zero.iin = 2.5;

        // from time zero: known from the first clock rise on
        @(posedge clk);
        watching_zero = 1'b1;
        #(PERIOD / 2 - 10);

        // power-up: RST_N driven low from unknown, released, three conversions
        rst_n = 1'b0;
        #1;
        watching = 1'b1;
        wait_rises(3);
        @(negedge clk);
        rst_n = 1'b1;
        rst_n_zero = 1'b1;
        wait_rises(27);

        // in a conversion with the clock stopped, released while stopped, then restarted
        @(negedge clk);
        #1;
        running = 1'b0;
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        #500;
        running = 1'b1;
        wait_rises(27);

        // a short pulse between edges, in test mode
        test = 1'b1;
        tstage = 3'd4;
        wait_rises(40);
        #50;
        rst_n = 1'b0;
        #3;
        rst_n = 1'b1;
        test = 1'b0;
        wait_rises(27);

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
