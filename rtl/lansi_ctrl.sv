`timescale 1ns / 1ps

module lansi_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [2:0] tstage,
    input  logic       dig_lo,
    input  logic       dig_hi,
    output logic       samp_a,
    output logic       samp_b,
    output logic       hold_a,
    output logic       hold_b,
    output logic       conv0,
    output logic       test_en,
    output logic [6:0] code,
    output logic       valid
);

    typedef enum logic [1:0] {
        NORMAL,
        DISCARD,
        DISCARD_THEN_TEST,
        TEST
    } kind_t;

    logic       reset_meta, reset_sync_n;
    logic       test_meta, test_sync, test_last, test_request;
    logic       active, frozen;
    logic [2:0] cycle;
    logic [2:0] stage;
    kind_t      kind;
    logic [6:0] partial;
    logic       window_a, window_b, late_a, late_b;

    logic       active_next, frozen_next;
    logic [2:0] cycle_next;
    kind_t      kind_next;
    logic       request_next, test_rise;
    logic [1:0] digit;
    logic [7:0] sum;

    // reset synchroniser, asserted asynchronously
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync_n, reset_meta} <= 2'b00;
        else        {reset_sync_n, reset_meta} <= {reset_meta, 1'b1};

    // test pin synchroniser
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) {test_last, test_sync, test_meta} <= 3'b000;
        else               {test_last, test_sync, test_meta} <= {test_sync, test_meta, test};

    assign test_rise = test_sync && !test_last;
    assign digit = {1'b0, dig_lo} + {1'b0, dig_hi};
    assign sum = {partial, 1'b0} + {6'd0, digit};

    // Test mode freezes in the hold configuration of cycle TSTAGE, so ITEST shows the
    // stage current held there (cycle 1 holds the input sample). Cycle 0 holds only
    // the unused last residue and needs memory A sampling, so TSTAGE = 0 freezes in
    // cycle 1 like TSTAGE = 1.
    always_comb begin
        active_next  = 1'b1;
        frozen_next  = frozen;
        cycle_next   = cycle + 3'd1;
        kind_next    = kind;
        request_next = test_request || test_rise;

        if (!active) begin
            cycle_next = 3'd0;
            kind_next  = DISCARD;
        end else if (frozen) begin
            cycle_next = cycle;
            if (!test_sync) begin
                frozen_next = 1'b0;
                cycle_next  = 3'd0;
                kind_next   = DISCARD;
            end
        end else if (cycle == 3'd7) begin
            if (request_next) begin
                kind_next    = DISCARD_THEN_TEST;
                request_next = 1'b0;
            end else if (kind == DISCARD_THEN_TEST) begin
                kind_next = TEST;
            end else begin
                kind_next = NORMAL;
            end
        end else if (kind == TEST && cycle_next == stage) begin
            frozen_next = 1'b1;
        end
    end

    // sequencer
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            active       <= 1'b0;
            frozen       <= 1'b0;
            cycle        <= 3'd0;
            kind         <= DISCARD;
            test_request <= 1'b0;
            stage        <= 3'd1;
        end else begin
            active       <= active_next;
            frozen       <= frozen_next;
            cycle        <= cycle_next;
            kind         <= kind_next;
            test_request <= request_next;
            if (test_rise)
                stage <= (tstage == 3'd0) ? 3'd1 : tstage;
        end

    // digit accumulation and result
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            partial <= 7'd0;
            code    <= 7'd0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (active && !frozen) begin
                if (cycle == 3'd1)
                    partial <= {5'd0, digit};
                else if (cycle != 3'd0)
                    partial <= sum[6:0];

                // the sum reaches 254, so round it into 7 bits rather than truncate
                if (cycle == 3'd7 && kind == NORMAL) begin
                    code  <= 7'((9'(sum) + 9'd1) >> 1);
                    valid <= 1'b1;
                end
            end
        end

    // phase outputs, set at the clock rise
    always_ff @(posedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            hold_a   <= 1'b0;
            hold_b   <= 1'b0;
            conv0    <= 1'b0;
            test_en  <= 1'b0;
            window_a <= 1'b0;
            window_b <= 1'b0;
        end else begin
            hold_a   <= active_next && cycle_next[0];
            hold_b   <= active_next && !cycle_next[0];
            conv0    <= active_next && !frozen_next && cycle_next == 3'd0;
            test_en  <= frozen_next;
            window_a <= active_next && !frozen_next && !cycle_next[0] && cycle_next != 3'd0;
            window_b <= active_next && !frozen_next && cycle_next[0];
        end

    // Sampling starts at the clock fall, after the comparators have set the digit.
    // Each SAMP is the rise-edge window gated by its copy taken at the fall, so it
    // ends at the next rise and only one input of the gate moves at any edge.
    always_ff @(negedge clk or negedge reset_sync_n)
        if (!reset_sync_n) begin
            late_a <= 1'b0;
            late_b <= 1'b0;
        end else begin
            late_a <= window_a;
            late_b <= window_b;
        end

    assign samp_a = conv0 || (window_a && late_a);
    assign samp_b = window_b && late_b;

endmodule
