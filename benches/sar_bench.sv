`timescale 1ns / 1ps

module sar_bench;

    // sort clock, 2 MHz with a 20 ns low phase that ends each period
    localparam real HIGH_NS = 480.0;
    localparam real LOW_NS = 20.0;

    // inputs change and outputs are read this long after a rising edge
    localparam real SETTLE_NS = 100.0;

    // replica and comparator
    localparam real VDD = 1.2;
    localparam real V_BE = 0.8;
    localparam real R_FEED = 40.0e3;
    localparam real R_UNIT = 260.0e3;
    localparam real BETA = 1000.0;
    localparam real BETA_REVERSE = 100.0;
    localparam real R_SAT = 10.0;
    localparam real V_THERMAL = 25.85e-3;
    localparam real V_MIRROR = 0.2;
    localparam real VTH = 0.35;

    // near-threshold cases
    localparam real EDGE_MARGIN = 5.0e-3;
    localparam real OFFSET_STEP = 10.0e-3;

    localparam real SORT_CURRENT = 2.8e-3;

    logic       clk;
    logic       rst_n;
    logic       start;
    logic       trim_en;
    logic [3:0] code;
    logic       done;
    logic       nosat;
    logic       fault;
    logic       sat;
    logic       sense_sat;
    logic       stuck_high;
    logic       stuck_low;
    real        test_current;
    real        offset;

    logic [3:0] sweep_code;
    logic       sweep_sat;
    real        sweep_base_current;
    real        sweep_col;

    int failures = 0;
    int checks = 0;

    portis_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .sat   (sat),
        .code  (code),
        .done  (done),
        .nosat (nosat),
        .fault (fault)
    );

    assign sat = stuck_high ? 1'b1 : (stuck_low ? 1'b0 : sense_sat);

    portis_sense #(
        .vdd          (VDD),
        .v_be         (V_BE),
        .r_feed       (R_FEED),
        .r_unit       (R_UNIT),
        .beta         (BETA),
        .beta_reverse (BETA_REVERSE),
        .r_sat        (R_SAT),
        .v_thermal    (V_THERMAL),
        .v_mirror     (V_MIRROR),
        .vth          (VTH)
    ) sense (
        .clk          (clk),
        .trim_en      (trim_en),
        .code         (code),
        .test_current (test_current),
        .offset       (offset),
        .base_current (),
        .col          (),
        .sat          (sense_sat)
    );

    // a second replica, stepped through every code by the bench, gives the expected result
    portis_sense #(
        .vdd          (VDD),
        .v_be         (V_BE),
        .r_feed       (R_FEED),
        .r_unit       (R_UNIT),
        .beta         (BETA),
        .beta_reverse (BETA_REVERSE),
        .r_sat        (R_SAT),
        .v_thermal    (V_THERMAL),
        .v_mirror     (V_MIRROR),
        .vth          (VTH)
    ) reference (
        .clk          (clk),
        .trim_en      (trim_en),
        .code         (sweep_code),
        .test_current (test_current),
        .offset       (offset),
        .base_current (sweep_base_current),
        .col          (sweep_col),
        .sat          (sweep_sat)
    );

    initial begin
        clk = 1'b0;
        forever begin
            #(LOW_NS) clk = 1'b1;
            #(HIGH_NS) clk = 1'b0;
        end
    end

    task automatic check(input bit ok, input string message);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    task automatic expect_outputs(input string name, input logic [3:0] want_code, input logic want_done,
                                  input logic want_nosat, input logic want_fault = 1'b0);
        check(code === want_code && done === want_done && nosat === want_nosat && fault === want_fault,
              $sformatf("%s: code %b done %b nosat %b fault %b, expected code %b done %b nosat %b fault %b",
                        name, code, done, nosat, fault, want_code, want_done, want_nosat, want_fault));
    endtask

    task automatic next_edge;
        @(posedge clk);
        #(SETTLE_NS);
    endtask

    task automatic read_base_current(input int step, output real value);
        sweep_code = step[3:0];
        #1;
        value = sweep_base_current;
    endtask

    task automatic midway_current(input int threshold, output real value);
        real below;
        real above;

        read_base_current(threshold, above);
        if (threshold == 1) begin
            value = 0.8 * BETA * above;
        end else begin
            read_base_current(threshold - 1, below);
            value = BETA * $sqrt(below * above);
        end
    endtask

    // bisection on the test current, so that the edge code's collector sits at target
    task automatic place_edge(input int threshold, input real target, output real value);
        real below;
        real above;
        real low;
        real high;

        read_base_current(threshold, above);
        if (threshold == 1) begin
            low = 0.5 * BETA * above;
        end else begin
            read_base_current(threshold - 1, below);
            low = BETA * below;
        end
        high = BETA * above;

        sweep_code = threshold[3:0];
        repeat (60) begin
            test_current = 0.5 * (low + high);
            #1;
            if (sweep_col < target)
                low = test_current;
            else
                high = test_current;
        end
        value = 0.5 * (low + high);
        test_current = value;
        #1;
        check(sweep_col > target - 0.5e-3 && sweep_col < target + 0.5e-3,
              $sformatf("edge code %0d: col %0.4f V, not placed at %0.4f V", threshold, sweep_col, target));
    endtask

    // exhaustive sweep of the reference replica: one above the largest code that does not saturate
    task automatic sweep(output logic [3:0] want_code, output logic want_nosat);
        int largest;

        largest = 0;
        for (int step = 1; step <= 15; step++) begin
            sweep_code = step[3:0];
            next_edge();
            if (sweep_sat === 1'b0)
                largest = step;
            else
                check(sweep_sat === 1'b1, $sformatf("sweep: sat %b at code %0d", sweep_sat, step));
        end

        if (largest == 15) begin
            want_code = 4'd15;
            want_nosat = 1'b1;
        end else begin
            want_code = 4'(largest + 1);
            want_nosat = 1'b0;
        end
    endtask

    // start over one rising edge, with start also high over the search edges marked in pulses,
    // and trim_en low over the clock periods that end at the edges marked in drops (0 is the start edge)
    task automatic search(input string name, input logic [3:0] want_code, input logic want_nosat,
                          input logic [4:1] pulses, input logic want_fault = 1'b0,
                          input logic [4:0] drops = 5'b00000);
        int edges;

        start = 1'b1;
        trim_en = !drops[0];
        next_edge();
        start = 1'b0;
        check(done === 1'b0 && nosat === 1'b0 && fault === 1'b0,
              $sformatf("%s: done %b nosat %b fault %b after the start edge, expected 0", name, done, nosat,
                        fault));

        edges = 0;
        do begin
            edges++;
            start = (edges <= 4) ? pulses[edges] : 1'b0;
            trim_en = (edges <= 4) ? !drops[edges] : 1'b1;
            next_edge();
        end while (done !== 1'b1 && edges < 8);
        start = 1'b0;
        trim_en = 1'b1;

        check(edges == 4 && done === 1'b1,
              $sformatf("%s: done %b after %0d search edges, expected 1 after 4", name, done, edges));
        expect_outputs(name, want_code, 1'b1, want_nosat, want_fault);

        repeat (3) begin
            next_edge();
            expect_outputs({name, ", held"}, want_code, 1'b1, want_nosat, want_fault);
        end
    endtask

    task automatic reset_idle(input string name);
        rst_n = 1'b0;
        #1;
        expect_outputs({name, ", in reset"}, 4'd0, 1'b0, 1'b0);
        next_edge();
        rst_n = 1'b1;
        next_edge();
        expect_outputs({name, ", idle after reset"}, 4'd0, 1'b0, 1'b0);
    endtask

    task automatic run_case(input string name, input real current, input real input_offset);
        logic [3:0] want_code;
        logic       want_nosat;

        test_current = current;
        offset = input_offset;
        sweep(want_code, want_nosat);
        search(name, want_code, want_nosat, 4'b0000);
    endtask

    // threshold case, with the sweep itself checked against the threshold that the current was set for
    task automatic run_threshold(input string name, input real current, input real input_offset,
                                 input logic [3:0] intended_code, input logic intended_nosat);
        logic [3:0] want_code;
        logic       want_nosat;

        test_current = current;
        offset = input_offset;
        sweep(want_code, want_nosat);
        check(want_code === intended_code && want_nosat === intended_nosat,
              $sformatf("%s: sweep gives code %0d nosat %b, the current was set for code %0d nosat %b",
                        name, want_code, want_nosat, intended_code, intended_nosat));
        search(name, want_code, want_nosat, 4'b0000);
    endtask

    initial begin
        real        current;
        real        other_current;
        real        full_scale;
        real        offsets[3];
        logic [3:0] next_code;
        logic       next_nosat;
        logic [3:0] want_code;
        logic       want_nosat;
        logic [3:0] other_code;
        logic       other_nosat;
        int         edge_count;
        logic [3:0] dropped_code[5];

        offsets = '{0.0, OFFSET_STEP, -OFFSET_STEP};

        rst_n = 1'b0;
        start = 1'b0;
        trim_en = 1'b0;
        stuck_high = 1'b0;
        stuck_low = 1'b0;
        test_current = SORT_CURRENT;
        offset = 0.0;
        sweep_code = 4'd1;

        // reset and enable
        repeat (2) next_edge();
        expect_outputs("in reset", 4'd0, 1'b0, 1'b0);
        check(sat === 1'b0, $sformatf("sat %b with trim_en low, expected 0", sat));

        rst_n = 1'b1;
        trim_en = 1'b1;
        repeat (2) next_edge();
        expect_outputs("idle after reset", 4'd0, 1'b0, 1'b0);

        // every threshold from all codes saturated to code 15 alone
        for (int threshold = 1; threshold <= 15; threshold++) begin
            next_code = (threshold == 15) ? 4'd15 : 4'(threshold + 1);
            next_nosat = (threshold == 15);

            midway_current(threshold, current);
            run_threshold($sformatf("threshold %0d", threshold), current, 0.0, 4'(threshold), 1'b0);

            // edge code just below vth, so a positive offset moves it up one code
            place_edge(threshold, VTH - EDGE_MARGIN, current);
            foreach (offsets[index]) begin
                run_threshold($sformatf("threshold %0d, col %0.0f mV below vth, offset %0.0f mV",
                                        threshold, EDGE_MARGIN * 1.0e3, offsets[index] * 1.0e3),
                              current, offsets[index],
                              (offsets[index] > 0.0) ? next_code : 4'(threshold),
                              (offsets[index] > 0.0) ? next_nosat : 1'b0);
            end

            // edge code saturated but just above vth, so a negative offset moves it down one code
            place_edge(threshold, VTH + EDGE_MARGIN, current);
            foreach (offsets[index]) begin
                run_threshold($sformatf("threshold %0d, col %0.0f mV above vth, offset %0.0f mV",
                                        threshold, EDGE_MARGIN * 1.0e3, offsets[index] * 1.0e3),
                              current, offsets[index],
                              (offsets[index] < 0.0) ? 4'(threshold) : next_code,
                              (offsets[index] < 0.0) ? 1'b0 : next_nosat);
            end
        end

        // no code saturates
        read_base_current(15, full_scale);
        run_threshold("no code saturated", 1.25 * BETA * full_scale, 0.0, 4'd15, 1'b1);

        run_case("sort current 2.8 mA", SORT_CURRENT, 0.0);
        $display("sort current 2.8 mA: code %0d nosat %b", code, nosat);

        // reset during a search, with start held high through the reset
        midway_current(6, current);
        test_current = current;
        offset = 0.0;
        start = 1'b1;
        next_edge();
        start = 1'b0;
        repeat (2) next_edge();
        check(done === 1'b0, $sformatf("reset case: done %b two edges into the search, expected 0", done));
        rst_n = 1'b0;
        start = 1'b1;
        #1;
        expect_outputs("reset during a search", 4'd0, 1'b0, 1'b0);
        repeat (2) begin
            next_edge();
            expect_outputs("held in reset with start high", 4'd0, 1'b0, 1'b0);
        end
        start = 1'b0;
        rst_n = 1'b1;
        next_edge();
        expect_outputs("idle after the reset", 4'd0, 1'b0, 1'b0);
        midway_current(11, current);
        run_threshold("threshold 11 after a reset during a search", current, 0.0, 4'd11, 1'b0);

        // reset after a nosat result
        run_threshold("no code saturated, before a reset", 1.25 * BETA * full_scale, 0.0, 4'd15, 1'b1);
        rst_n = 1'b0;
        #1;
        expect_outputs("reset after a nosat result", 4'd0, 1'b0, 1'b0);
        next_edge();
        rst_n = 1'b1;
        next_edge();
        expect_outputs("idle after a reset from nosat", 4'd0, 1'b0, 1'b0);

        // start held high over four searches, the test current changed between the second and third
        midway_current(4, current);
        test_current = current;
        sweep(want_code, want_nosat);
        midway_current(13, other_current);
        test_current = other_current;
        sweep(other_code, other_nosat);
        $display("start held high: the SAR starts again on the edge after each result, so the bench checks");
        $display("that done rises on every fifth edge and only there, and that each of four results is right");
        test_current = current;
        start = 1'b1;
        next_edge();
        for (edge_count = 1; edge_count < 20; edge_count++) begin
            next_edge();
            if (edge_count % 5 == 4) begin
                if (edge_count < 10)
                    expect_outputs($sformatf("start held high, edge %0d", edge_count), want_code, 1'b1,
                                   want_nosat);
                else
                    expect_outputs($sformatf("start held high, edge %0d", edge_count), other_code, 1'b1,
                                   other_nosat);
            end else begin
                check(done === 1'b0,
                      $sformatf("start held high, edge %0d: done %b, expected 0", edge_count, done));
            end
            if (edge_count == 9)
                test_current = other_current;
        end
        start = 1'b0;
        repeat (3) begin
            next_edge();
            expect_outputs("start released after a result", other_code, 1'b1, other_nosat);
        end

        // start pulsed during a search
        midway_current(7, current);
        test_current = current;
        offset = 0.0;
        sweep(want_code, want_nosat);
        search("start pulsed over the second search edge", want_code, want_nosat, 4'b0010);
        search("start pulsed over the last search edge", want_code, want_nosat, 4'b1000);
        search("start high through the search", want_code, want_nosat, 4'b1111);
        place_edge(9, VTH - EDGE_MARGIN, current);
        offset = OFFSET_STEP;
        sweep(want_code, want_nosat);
        search("start pulsed over the first and third search edges, offset 10 mV", want_code, want_nosat,
               4'b0101);

        // comparator stuck at 1 from reset, flagged with code 0
        midway_current(6, current);
        test_current = current;
        offset = 0.0;
        stuck_high = 1'b1;
        reset_idle("sat stuck at 1");
        search("sat stuck at 1", 4'd0, 1'b0, 4'b0000, 1'b1);
        search("sat stuck at 1, restarted from the flagged result", 4'd0, 1'b0, 4'b0000, 1'b1);
        stuck_high = 1'b0;
        reset_idle("reset after a flagged result");

        // Stuck at 1 after a good result, restarted without a reset. The start edge reads the comparator
        // on the held code, which saturates, so the search returns code 1 unflagged.
        sweep(want_code, want_nosat);
        check(want_code === 4'd6 && want_nosat === 1'b0,
              $sformatf("stuck cases: sweep gives code %0d nosat %b, expected 6", want_code, want_nosat));
        search("threshold 6 before the comparator sticks", 4'd6, 1'b0, 4'b0000);
        stuck_high = 1'b1;
        search("sat stuck at 1 after a good result, unflagged", 4'd1, 1'b0, 4'b0000);
        stuck_high = 1'b0;

        // comparator stuck at 0, reported as nosat at code 15
        stuck_low = 1'b1;
        reset_idle("sat stuck at 0");
        search("sat stuck at 0", 4'd15, 1'b1, 4'b0000);
        stuck_low = 1'b0;

        // trim_en low for one clock period, which the comparator reads as 0 for one decision
        dropped_code = '{4'd6, 4'd9, 4'd6, 4'd7, 4'd6};
        for (int position = 0; position <= 4; position++) begin
            reset_idle($sformatf("trim_en low over decision %0d", position));
            search($sformatf("threshold 6, trim_en low over the decision at search edge %0d", position),
                   dropped_code[position], 1'b0, 4'b0000, 1'b0, 5'(1 << position));
            $display("threshold 6, trim_en low over the decision at search edge %0d: code %0d fault %b",
                     position, code, fault);
        end

        $display("sar_bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20.0e6;
        $display("sar_bench: stopped at 20 ms of simulated time");
        $fatal(1);
    end

endmodule
