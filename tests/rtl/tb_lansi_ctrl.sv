`timescale 1ns / 1ps

module tb_lansi_ctrl;

    localparam real PERIOD = 250.0;
    localparam real FULL_SCALE = 8.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [2:0] tstage = 3'd0;
    logic       dig_lo = 1'b0;
    logic       dig_hi = 1'b0;
    logic       samp_a, samp_b, hold_a, hold_b, conv0, test_en, valid;
    logic [6:0] code;

    lansi_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    // stage model: two memories, doubler and comparators at 3 and 5 uA
    real iin = 0.0;
    real memory_a = 0.0, memory_b = 0.0, held;
    logic forced = 1'b0;
    logic [1:0] forced_digits [1:7];

    always @* held = hold_a ? memory_a : hold_b ? memory_b : 0.0;

    // own cycle count, started by the first CONV0
    integer cycle = -1;
    integer conversions = 0;
    logic frozen_expected = 1'b0;
    logic test_armed = 1'b0;
    integer freeze_stage = 1;

    always @(negedge clk) begin
        #5;
        if (forced && cycle >= 1 && cycle <= 7)
            {dig_hi, dig_lo} = (forced_digits[cycle] == 2) ? 2'b11 : (forced_digits[cycle] == 1) ? 2'b01 : 2'b00;
        else begin
            dig_lo = held > 3.0;
            dig_hi = held > 5.0;
        end
        #5;
        if (samp_a) memory_a = conv0 ? iin : 2.0 * held - 4.0 * (int'(dig_lo) + int'(dig_hi));
        if (samp_b) memory_b = 2.0 * held - 4.0 * (int'(dig_lo) + int'(dig_hi));
    end

    function automatic integer ideal_sum(input real x);
        integer s;
        integer d;
        s = 0;
        for (int k = 1; k <= 7; k++) begin
            d = (x > 3.0) + (x > 5.0);
            s = 2 * s + d;
            x = 2.0 * x - 4.0 * d;
        end
        return s;
    endfunction

    function automatic real ideal_stage(input real x, input integer stage);
        integer d;
        for (int k = 1; k < stage; k++) begin
            d = (x > 3.0) + (x > 5.0);
            x = 2.0 * x - 4.0 * d;
        end
        return x;
    endfunction

    // phase checks at four points of every cycle
    task automatic check_phases(input string where, input logic after_fall);
        logic even, first;
        even = (cycle % 2) == 0;
        first = cycle == 0;
        if (frozen_expected) begin
            check(samp_a === 1'b0 && samp_b === 1'b0, {where, ": no sampling in the freeze"});
            check(conv0 === 1'b0 && test_en === 1'b1, {where, ": freeze outputs"});
            check(hold_a === (freeze_stage % 2 == 1) && hold_b === (freeze_stage % 2 == 0), {where, ": freeze holding memory"});
        end else begin
            check(hold_a === !even && hold_b === even, $sformatf("%s: hold in cycle %0d", where, cycle));
            check(conv0 === first, $sformatf("%s: conv0 in cycle %0d", where, cycle));
            check(samp_a === (first || (after_fall && even)), $sformatf("%s: samp_a in cycle %0d", where, cycle));
            check(samp_b === (after_fall && !even), $sformatf("%s: samp_b in cycle %0d", where, cycle));
            check(test_en === 1'b0, {where, ": test_en off"});
        end
    endtask

    logic checking = 1'b0;

    // the freeze is entered only in the selected cycle and left only through cycle 0

    always @(posedge clk) begin
        #1;
        if (cycle < 0) begin
            if (conv0 === 1'b1) cycle = 0;
        end else if (frozen_expected) begin
            if (test_en !== 1'b1) begin
                check(!test && conv0 === 1'b1, "freeze left into cycle 0 after TEST falls");
                frozen_expected = 1'b0;
                cycle = 0;
            end
        end else begin
            cycle = (cycle + 1) % 8;
            if (test_en === 1'b1) begin
                check(test_armed && cycle == freeze_stage, $sformatf("freeze entered in cycle %0d", cycle));
                frozen_expected = 1'b1;
            end
        end
        if (cycle == 0 && !frozen_expected) conversions++;
        if (checking) check_phases("after rise", 1'b0);
        #(PERIOD / 2 - 2);
        if (checking) check_phases("before fall", 1'b0);
        #2;
        if (checking) check_phases("after fall", 1'b1);
        #(PERIOD / 2 - 2);
        if (checking) check_phases("before rise", 1'b1);
    end

    // VALID is one cycle wide and CODE moves only with it
    logic [6:0] last_code = 7'd0;
    integer valid_count = 0;
    integer valid_cycle = -1;
    always @(posedge clk) begin
        #2;
        if (valid === 1'b1) begin
            valid_count++;
            check(cycle == 0, $sformatf("valid in cycle %0d", cycle));
        end else if (rst_n) begin
            check(code === last_code, "code held without valid");
        end
        last_code = code;
    end

    task automatic wait_valid(output logic [6:0] result, input integer limit);
        integer n;
        n = 0;
        while (valid !== 1'b1 && n < limit) begin
            @(posedge clk);
            #3;
            n++;
        end
        check(valid === 1'b1, "valid within the expected time");
        result = code;
        @(posedge clk);
        #3;
        check(valid === 1'b0, "valid lasts one cycle");
    endtask

    task automatic convert_current(input real current);
        logic [6:0] result;
        integer expected;
        iin = current;
        // the first result after a change still carries the old input
        wait_valid(result, 20);
        wait_valid(result, 9);
        expected = (ideal_sum(current) + 1) >> 1;
        check(result == expected, $sformatf("iin %.3f uA: code %0d, expected %0d", current, result, expected));
        check(result - current * 16.0 <= 1.0 && result - current * 16.0 >= -1.0,
               $sformatf("iin %.3f uA: code %0d off the ideal line", current, result));
    endtask

    task automatic convert_digits(input integer d1, d2, d3, d4, d5, d6, d7);
        logic [6:0] result;
        integer s;
        forced_digits[1] = d1; forced_digits[2] = d2; forced_digits[3] = d3; forced_digits[4] = d4;
        forced_digits[5] = d5; forced_digits[6] = d6; forced_digits[7] = d7;
        s = 64 * d1 + 32 * d2 + 16 * d3 + 8 * d4 + 4 * d5 + 2 * d6 + d7;
        forced = 1'b1;
        wait_valid(result, 20);
        wait_valid(result, 9);
        forced = 1'b0;
        check(result == (s + 1) / 2, $sformatf("digit sum %0d: code %0d, expected %0d", s, result, (s + 1) / 2));
    endtask

    // test mode: discarded conversion, then freeze in cycle TSTAGE (TSTAGE 0 as 1)
    task automatic run_test_mode(input integer select, input real current);
        integer stage, valid_before, n;
        real expected;
        stage = (select == 0) ? 1 : select;
        iin = current;
        tstage = select;
        freeze_stage = stage;
        @(negedge clk);
        test_armed = 1'b1;
        test = 1'b1;
        valid_before = valid_count;

        // TEST takes three clocks through its synchroniser, then the running
        // conversion ends, one is discarded, and the test run follows
        repeat (3) @(posedge clk);
        n = 0;
        do begin @(posedge clk); #3; n++; end while (cycle != 0 && n < 20);
        n = 0;
        while (test_en !== 1'b1 && n < 40) begin @(posedge clk); #3; n++; end
        check(test_en === 1'b1, $sformatf("tstage %0d: freeze reached", select));
        check(n == 8 + stage, $sformatf("tstage %0d: freeze after %0d cycles, expected %0d", select, n, 8 + stage));
        expected = ideal_stage(current, stage);
        check(held > expected - 1e-9 && held < expected + 1e-9,
              $sformatf("tstage %0d: held %.4f uA, expected %.4f uA", select, held, expected));

        // the freeze lasts while TEST stays high
        repeat (40) @(posedge clk);
        #3;
        check(test_en === 1'b1 && held > expected - 1e-9 && held < expected + 1e-9,
              $sformatf("tstage %0d: freeze kept", select));
        check(valid_count <= valid_before + 1, $sformatf("tstage %0d: no valid from the test run", select));

        // leaving the freeze runs a discarded conversion first
        @(negedge clk);
        test = 1'b0;
        test_armed = 1'b0;
        n = 0;
        while (test_en === 1'b1 && n < 5) begin @(posedge clk); #3; n++; end
        check(test_en === 1'b0 && n <= 3, "freeze left within three clocks");
        valid_before = valid_count;
        repeat (8) @(posedge clk);
        #3;
        check(valid_count == valid_before, "discarded conversion after the freeze");
    endtask

    logic [6:0] result;
    integer n;

    initial begin
        $timeformat(-9, 0, " ns", 1);
        // outputs known and idle in reset
        #(PERIOD * 3 + 10);
        check(samp_a === 1'b0 && samp_b === 1'b0 && hold_a === 1'b0 && hold_b === 1'b0, "reset: phases low");
        check(conv0 === 1'b0 && test_en === 1'b0 && valid === 1'b0 && code === 7'd0, "reset: outputs low");
        check((^{samp_a, samp_b, hold_a, hold_b, conv0, test_en, code, valid}) !== 1'bx, "reset: no unknown");

        @(negedge clk);
        rst_n = 1'b1;
        n = 0;
        while (cycle != 0 && n < 4) begin @(posedge clk); #3; n++; end
        check(cycle == 0, "first conversion starts within four clocks of reset");
        checking = 1'b1;

        // the first conversion after reset is discarded
        iin = 3.2;
        repeat (8) @(posedge clk);
        #3;
        check(valid_count == 0, "no valid from the discarded conversion");
        check(valid === 1'b0, "no valid at the end of the discarded conversion");
        repeat (8) @(posedge clk);
        #3;
        check(valid === 1'b1 && code == 7'd51, $sformatf("3.2 uA gives 51, got %0d", code));

        // known digit sequences
        convert_digits(0, 0, 0, 0, 0, 0, 0);
        convert_digits(2, 2, 2, 2, 2, 2, 2);
        convert_digits(1, 0, 1, 2, 1, 0, 1);
        convert_digits(0, 0, 0, 0, 0, 0, 1);
        convert_digits(0, 0, 0, 0, 0, 1, 1);
        convert_digits(2, 0, 0, 0, 0, 0, 0);
        convert_digits(0, 2, 2, 2, 2, 2, 2);
        convert_digits(1, 1, 1, 1, 1, 1, 1);

        // currents through the stage model
        convert_current(0.0);
        convert_current(0.2);
        convert_current(3.2);
        convert_current(4.03);
        convert_current(7.8);
        convert_current(7.99);
        for (int i = 0; i < 16; i++) convert_current(0.2 + 7.6 * i / 15.0);

        // test mode at every stage select, with a second TEST edge each time
        run_test_mode(0, 3.2);
        run_test_mode(1, 6.1);
        run_test_mode(3, 1.7);
        run_test_mode(7, 5.3);
        run_test_mode(4, 2.9);
        convert_current(2.5);

        // reset in the middle of a conversion
        repeat (3) @(posedge clk);
        #20;
        checking = 1'b0;
        rst_n = 1'b0;
        #1;
        check(samp_a === 1'b0 && samp_b === 1'b0 && hold_a === 1'b0 && hold_b === 1'b0 && test_en === 1'b0,
               "asynchronous reset clears the phases");
        check(code === 7'd0 && valid === 1'b0, "asynchronous reset clears the result");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "controller bench failed");
        $finish;
    end

    initial begin
        #(PERIOD * 3000);
        $display("FAIL: time-out");
        $display("failures = %0d", failures + 1);
        $fatal(1, "controller bench timed out");
    end

endmodule
