`timescale 1ns / 1ps

module tb_lansi_ctrl;

    localparam real PERIOD = 250.0;
    localparam real SETTLE = 2.0;
    localparam int RANDOM_CURRENTS = 64;

    // thresholds and their images in later cycles, the range ends and beyond
    real specials[] = '{0.0, 3.0, 5.0, 1.5, 2.5, 3.5, 3.2, 4.03, 7.8, 7.99, 8.0, 8.01, 9.0, -0.01,
                        3.0 + 1e-9, 5.0 - 1e-9, 4.0, 6.0, 2.0 + 1.0 / 128, 0.25 / 16};
    real last_currents[] = '{0.1, 7.9, 4.0};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic [2:0] tstage = 3'd0;
    logic       dig_lo, dig_hi;
    logic       samp_a, samp_b, hold_a, hold_b, conv0, test_en, valid;
    logic [6:0] code;

    lansi_ctrl dut (.*);
    lansi_model model (.*);

    // clock, which can be stopped at either level
    logic running = 1'b1;
    always begin
        #(PERIOD / 2);
        if (running) clk = !clk;
    end

    integer failures = 0;
    integer checks = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endtask

    function automatic logic near(input real value, input real expected);
        return value > expected - 1e-9 && value < expected + 1e-9;
    endfunction

    // reference transfer from the model's own parameters, noise left out
    function automatic real cubic(input real x, input real c0, input real c1, input real c2, input real c3);
        return c0 + x * (c1 + x * (c2 + x * c3));
    endfunction

    // the residue sampled in a cycle is held in the next, by memory A in the odd cycles
    function automatic real stored(input real sampled, input integer stage);
        if (stage % 2 == 1)
            return sampled + cubic(sampled, model.hold_a_c0, model.hold_a_c1, model.hold_a_c2, model.hold_a_c3);
        return sampled + cubic(sampled, model.hold_b_c0, model.hold_b_c1, model.hold_b_c2, model.hold_b_c3);
    endfunction

    function automatic integer digit_of(input real held);
        return integer'(held > model.thr_lo) + integer'(held > model.thr_hi);
    endfunction

    function automatic real residue_of(input real held, input integer digit);
        real subtracted, linear, value;
        subtracted = (digit == 2) ? model.sub2 : (digit == 1) ? model.sub1 : 0.0;
        linear = cubic(held, model.doubler_offset, model.doubler_gain, model.doubler_c2, model.doubler_c3) - subtracted;
        value = linear;
        for (int i = 0; i < 20; i++) value = linear + value * value * (model.residue_c2 + value * model.residue_c3);
        return value;
    endfunction

    // held current in cycle 1 to 7 of a conversion of the pin current x
    function automatic real stage_current(input real x, input integer stage);
        real held;
        held = cubic(x, model.input_c0, model.input_c1, model.input_c2, model.input_c3);
        for (int k = 1; k < stage; k++) held = stored(residue_of(held, digit_of(held)), k + 1);
        return held;
    endfunction

    function automatic integer reference_code(input real x);
        integer sum;
        sum = 0;
        for (int k = 1; k <= 7; k++) sum = 2 * sum + digit_of(stage_current(x, k));
        return (sum + 1) >> 1;
    endfunction

    logic ideal;
    initial begin
        #0.001;
        ideal = model.input_c0 == 0.0 && model.input_c1 == 1.0 && model.input_c2 == 0.0 && model.input_c3 == 0.0
                && model.hold_a_c0 == 0.0 && model.hold_a_c1 == 0.0 && model.hold_a_c2 == 0.0 && model.hold_a_c3 == 0.0
                && model.hold_b_c0 == 0.0 && model.hold_b_c1 == 0.0 && model.hold_b_c2 == 0.0 && model.hold_b_c3 == 0.0
                && model.doubler_gain == 2.0 && model.doubler_offset == 0.0 && model.doubler_c2 == 0.0
                && model.doubler_c3 == 0.0 && model.residue_c2 == 0.0 && model.residue_c3 == 0.0
                && model.sub1 == 4.0 && model.sub2 == 8.0 && model.thr_lo == 3.0 && model.thr_hi == 5.0;
        check(model.noise == 0.0, "the parameter file has noise, so the codes cannot be predicted");
    end

    // edges and the bench's own cycle count
    integer rises = 0;
    realtime last_edge = 0.0;
    realtime last_reset = -1.0;
    always @(clk) last_edge = $realtime;
    always @(negedge rst_n) last_reset = $realtime;
    always @(posedge clk) rises++;

    typedef enum {NONE, NORMAL, DISCARD, TEST_RUN} kind_t;

    integer  cycle = -1;
    kind_t   kind = NONE;
    logic    frozen = 1'b0;
    integer  freeze_stage = 1;
    integer  start_due = -1;
    integer  request_edge = -1;
    integer  discard_due = -1;
    integer  test_due = -1;
    integer  freeze_due = -1;
    integer  leave_due = -1;
    logic    leave_pending = 1'b0;
    real     sampled = 0.0;
    real     frozen_current = 0.0;
    integer  results = 0;
    logic    checking = 1'b0;
    logic [6:0] last_code = 7'd0;

    // reset acts at once, with or without the clock
    always @(negedge rst_n) begin
        cycle = -1;
        kind = NONE;
        frozen = 1'b0;
        last_code = 7'd0;
    end

    // input sample of the running conversion, taken as memory A opens
    always @(posedge clk) if (conv0 === 1'b1) sampled = model.iin;

    task automatic check_outputs(input string where, input logic after_fall);
        logic even;
        even = (cycle % 2) == 0;
        if (cycle < 0) begin
            check({samp_a, samp_b, hold_a, hold_b, conv0, test_en} === 6'b0, {where, ": idle before the first conversion"});
        end else if (frozen) begin
            check(samp_a === 1'b0 && samp_b === 1'b0 && conv0 === 1'b0, {where, ": no sampling in the freeze"});
            check(test_en === 1'b1, {where, ": test_en in the freeze"});
            check(hold_a === (freeze_stage % 2 == 1) && hold_b === (freeze_stage % 2 == 0),
                  $sformatf("%s: memory holding in the freeze at stage %0d", where, freeze_stage));
            check(near(model.held, frozen_current) && near(model.itest, frozen_current),
                  $sformatf("%s: held %.4f uA and itest %.4f uA in the freeze, expected %.4f uA",
                            where, model.held, model.itest, frozen_current));
        end else begin
            check(hold_a === !even && hold_b === even, $sformatf("%s: hold in cycle %0d", where, cycle));
            check(conv0 === (cycle == 0), $sformatf("%s: conv0 in cycle %0d", where, cycle));
            check(samp_a === (cycle == 0 || (after_fall && even)), $sformatf("%s: samp_a in cycle %0d", where, cycle));
            check(samp_b === (after_fall && !even), $sformatf("%s: samp_b in cycle %0d", where, cycle));
            check(test_en === 1'b0 && model.itest == 0.0, $sformatf("%s: test mode off in cycle %0d", where, cycle));
        end
    endtask

    // expected sequence, followed at every rising edge
    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'b1) begin
            cycle = -1;
            kind = NONE;
            frozen = 1'b0;
        end else if (rises == start_due) begin
            check(conv0 === 1'b1, "cycle 0 starts at the third rising edge after reset");
            cycle = 0;
            kind = DISCARD;
        end else if (cycle < 0) begin
            check(conv0 === 1'b0, "no conversion before the third rising edge after reset");
        end else if (frozen) begin
            if (rises == leave_due) begin
                frozen = 1'b0;
                leave_pending = 1'b0;
                cycle = 0;
                kind = DISCARD;
            end
        end else begin
            cycle = (cycle + 1) % 8;
            if (cycle == 0) begin
                check(valid === (kind == NORMAL), $sformatf("valid %b at the end of a %s conversion", valid, kind.name()));
                if (rises == discard_due) kind = DISCARD;
                else if (rises == test_due) kind = TEST_RUN;
                else kind = NORMAL;
            end
            if (rises == freeze_due) begin
                check(kind == TEST_RUN && cycle == freeze_stage, "freeze due in the test conversion's own cycle");
                frozen = 1'b1;
                frozen_current = stage_current(sampled, freeze_stage);
            end
        end

        if (rises == request_edge && cycle >= 0 && !frozen) begin
            discard_due = rises + 8 - cycle;
            test_due = discard_due + 8;
            freeze_due = test_due + freeze_stage;
        end
        if (frozen && leave_pending && leave_due < 0) leave_due = rises + 2;

        if (!(cycle == 0 && !frozen)) check(valid === 1'b0, "valid only in cycle 0");
        if (checking) check_outputs("after the rise", 1'b0);
    end

    always @(negedge clk) begin
        #1;
        if (checking && rst_n === 1'b1) check_outputs("after the fall", 1'b1);
    end

    // every output moves only just after a clock edge or as reset is asserted
    always @(samp_a, samp_b, hold_a, hold_b, conv0, test_en, code, valid)
        if (checking)
            check($realtime - last_edge <= SETTLE || $realtime - last_reset <= SETTLE,
                  "an output moved away from a clock edge");

    // CODE moves only as VALID rises, and each result against the reference
    always @(posedge clk) begin
        #1;
        if (valid === 1'b1) begin
            results++;
            check(code === 7'(reference_code(sampled)),
                  $sformatf("iin %.5f uA: code %0d, expected %0d", sampled, code, reference_code(sampled)));
            if (ideal && sampled >= 0.0 && sampled <= 8.0)
                check(code - sampled * 16.0 <= 1.0 && code - sampled * 16.0 >= -1.0,
                      $sformatf("iin %.5f uA: code %0d more than 1 LSB off the ideal line", sampled, code));
        end else if (rst_n === 1'b1 && cycle >= 0) begin
            check(code === last_code, "code held without valid");
        end
        last_code = code;
    end

    // checks of the expected events that never came
    always @(posedge clk) begin
        #2;
        if (freeze_due >= 0 && rises >= freeze_due && !frozen && rst_n === 1'b1)
            check(1'b0, $sformatf("freeze due at rising edge %0d not reached", freeze_due));
        if (freeze_due >= 0 && rises >= freeze_due) freeze_due = -1;
    end

    // stimulus helpers
    task automatic wait_rises(input integer count);
        repeat (count) @(posedge clk);
        #3;
    endtask

    task automatic wait_cycle(input integer target);
        integer n;
        n = 0;
        do begin @(posedge clk); #3; n++; end while ((cycle != target || frozen) && n < 40);
        check(cycle == target && !frozen, $sformatf("cycle %0d reached", target));
    endtask

    task automatic assert_reset;
        rst_n = 1'b0;
        #1;
        check({samp_a, samp_b, hold_a, hold_b, conv0, test_en} === 6'b0, "reset clears the phases at once");
        check(code === 7'd0 && valid === 1'b0, "reset clears the result at once");
        request_edge = -1;
        discard_due = -1;
        test_due = -1;
        freeze_due = -1;
        leave_due = -1;
        leave_pending = 1'b0;
    endtask

    task automatic release_reset;
        rst_n = 1'b1;
        start_due = rises + 3;
        if (test === 1'b1) request_edge = start_due + 1;
    endtask

    // each current is set just after cycle 0 starts and sampled as it ends
    real currents[$];

    task automatic convert(input real x);
        @(posedge clk);
        #3;
        while (cycle != 0 || frozen) begin @(posedge clk); #3; end
        model.iin = x;
    endtask

    task automatic convert_all();
        integer counted;
        counted = 0;
        foreach (currents[i]) begin
            convert(currents[i]);
            if (i == 0) counted = results;
        end
        wait_cycle(0);
        check(results - counted == currents.size(),
              $sformatf("%0d results for %0d currents", results - counted, currents.size()));
    endtask

    task automatic convert_one(input real x);
        currents = {};
        currents.push_back(x);
        convert_all();
    endtask

    // TEST rises a given time after the rising edge that starts a given cycle
    task automatic raise_test(input integer select, input integer in_cycle, input real delay);
        wait_cycle(in_cycle);
        #(delay - 3.0);
        tstage = select;
        freeze_stage = (select == 0) ? 1 : select;
        test = 1'b1;
        request_edge = rises + 2;
    endtask

    task automatic lower_test;
        test = 1'b0;
        leave_pending = 1'b1;
        leave_due = -1;
    endtask

    task automatic test_run(input integer select, input real x, input integer in_cycle, input real delay);
        model.iin = x;
        raise_test(select, in_cycle, delay);

        // TSTAGE counts only at TEST's edge, and the freeze holds while TEST stays high
        wait_rises(4);
        tstage = ~tstage;
        wait_rises(26);
        check(frozen && test_en === 1'b1, $sformatf("tstage %0d: frozen", select));
        wait_rises(20);
        check(frozen && test_en === 1'b1, $sformatf("tstage %0d: freeze kept", select));
        lower_test;
        wait_rises(4);
        check(!frozen && test_en === 1'b0, $sformatf("tstage %0d: freeze left", select));
    endtask

    // the clock stops at its present level, or at the next edge to the other one
    task automatic stop_clock(input logic level, input real length);
        if (clk !== level) @(clk);
        #1;
        running = 1'b0;
        #(length);
        check(clk === level, "clock stopped at the chosen level");
    endtask

    // restarts on the half-period grid, so the first half period is never short
    task automatic start_clock;
        running = 1'b1;
    endtask

    task automatic expect_code(input real x, input string what);
        check(valid === 1'b1 && sampled == x && code === 7'(reference_code(x)),
              $sformatf("%s: valid %b, code %0d for %.4f uA, expected %0d for %.4f uA",
                        what, valid, code, sampled, reference_code(x), x));
    endtask

    real frozen_held;
    integer seed = 7;

    initial begin
        $timeformat(-9, 1, " ns", 1);

        // reset by its edge, then held over three clock rises
        #2;
        assert_reset;
        wait_rises(3);
        check({samp_a, samp_b, hold_a, hold_b, conv0, test_en, valid} === 7'b0 && code === 7'd0,
              "outputs low in reset");
        @(negedge clk);
        release_reset;
        checking = 1'b1;
        model.iin = 3.2;
        wait_rises(3);
        check(cycle == 0 && conv0 === 1'b1, "first conversion running");
        wait_cycle(0);
        check(valid === 1'b0, "first conversion after reset discarded");
        wait_cycle(0);
        check(valid === 1'b1 && code === 7'd51, $sformatf("3.2 uA gives 51, got %0d", code));

        // currents on a grid of 1/32 uA, past both ends of the range
        currents = {};
        for (int k = -8; k <= 264; k++) currents.push_back(k / 32.0);
        convert_all();

        // thresholds, their images in later cycles, and fixed-seed random currents
        currents = {};
        foreach (specials[i]) currents.push_back(specials[i]);
        for (int i = 0; i < RANDOM_CURRENTS; i++) currents.push_back($dist_uniform(seed, 0, 8000000) / 1.0e6);
        convert_all();

        // test mode at every TSTAGE, TEST arriving in each cycle, early and late in it
        for (int select = 0; select < 8; select++) begin
            test_run(select, 0.3 + 0.93 * select, select, 20.0);
            wait_rises(8);
            convert_one(1.7);
        end
        for (int in_cycle = 0; in_cycle < 8; in_cycle++) begin
            test_run(7 - in_cycle, 7.6 - 0.9 * in_cycle, in_cycle, 200.0);
            wait_rises(8);
            convert_one(2.9);
        end

        // a new TEST edge during the conversion discarded after a freeze runs the test again
        test_run(3, 6.1, 0, 20.0);
        model.iin = 2.2;
        tstage = 3'd5;
        freeze_stage = 5;
        test = 1'b1;
        request_edge = rises + 2;
        wait_rises(40);
        check(frozen && test_en === 1'b1, "second TEST edge: frozen again");
        lower_test;
        wait_rises(12);
        convert_one(5.3);

        // reset in the middle of conversions, before, near and after the fall
        for (int i = 0; i < 3; i++) begin
            wait_cycle(3 * i);
            #(40.0 + 70.0 * i);
            assert_reset;
            #(PERIOD * 1.3);
            release_reset;
            model.iin = 0.6 + 2.1 * i;
            wait_rises(3);
            wait_cycle(0);
            check(valid === 1'b0, "first conversion after a reset discarded");
            wait_cycle(0);
            expect_code(0.6 + 2.1 * i, "result after a reset");
        end

        // reset in a freeze, first with TEST falling during it, then with TEST held high
        model.iin = 4.4;
        raise_test(4, 2, 20.0);
        wait_rises(30);
        check(frozen, "frozen before the reset");
        assert_reset;
        test = 1'b0;
        #(PERIOD * 2);
        release_reset;
        wait_rises(19);
        expect_code(4.4, "normal conversion after a reset in the freeze");
        model.iin = 5.5;
        raise_test(2, 5, 20.0);
        wait_rises(30);
        check(frozen, "frozen before the second reset");
        assert_reset;
        #(PERIOD * 2);
        release_reset;
        wait_rises(30);
        check(frozen && test_en === 1'b1, "TEST held high through reset runs the test again");
        lower_test;
        wait_rises(12);
        convert_one(1.1);

        // clock stopped low, high and in cycle 0, then restarted
        wait_cycle(0);
        model.iin = 6.6;
        wait_cycle(3);
        stop_clock(1'b0, 20000.0);
        start_clock;
        wait_cycle(0);
        expect_code(6.6, "across a stop low in cycle 3");
        model.iin = 0.9;
        wait_cycle(6);
        stop_clock(1'b1, 20000.0);
        start_clock;
        wait_cycle(0);
        expect_code(0.9, "across a stop high in cycle 6");
        model.iin = 7.3;
        stop_clock(1'b1, 5000.0);
        start_clock;
        wait_cycle(0);
        expect_code(7.3, "across a stop in cycle 0, while memory A samples");

        // clock stopped in a freeze while TEST falls, then reset while it is stopped
        model.iin = 3.7;
        raise_test(6, 1, 20.0);
        wait_rises(30);
        check(frozen, "frozen before the stop");
        frozen_held = model.held;
        stop_clock(1'b0, 2000.0);
        lower_test;
        #2000.0;
        check(test_en === 1'b1 && model.held == frozen_held, "freeze kept while the clock is stopped");
        start_clock;
        wait_rises(4);
        check(!frozen && test_en === 1'b0, "freeze left after the clock restarts");
        wait_rises(20);
        stop_clock(1'b1, 1000.0);
        assert_reset;
        #1000.0;
        release_reset;
        #1000.0;
        start_clock;
        model.iin = 2.6;
        wait_rises(3);
        check(cycle == 0 && conv0 === 1'b1, "conversion starts at the third rising edge after a stopped reset");
        wait_cycle(0);
        wait_cycle(0);
        expect_code(2.6, "after a reset with the clock stopped");
        currents = {};
        foreach (last_currents[i]) currents.push_back(last_currents[i]);
        convert_all();

        checking = 1'b0;
        $display("results = %0d", results);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 20000);
        $display("FAIL %t: time-out", $time);
        $display("results = %0d", results);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
