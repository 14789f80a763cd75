`timescale 1ns / 1ps

module sar_reset;

    localparam real HIGH_NS = 480.0;
    localparam real LOW_NS = 20.0;
    localparam real SETTLE_NS = 100.0;

    logic rst_n;
    logic clk;
    logic clock_on;

    // inputs left at x until the clock starts
    logic       unknown_clk;
    logic       unknown_start;
    logic       unknown_sat;
    logic [3:0] unknown_code;
    logic       unknown_done;
    logic       unknown_nosat;
    logic       unknown_fault;

    // inputs at defined levels from time 0
    logic       defined_start;
    logic       defined_sat;
    logic [3:0] defined_code;
    logic       defined_done;
    logic       defined_nosat;
    logic       defined_fault;

    // one flag for each output bit of each case, set once the bit is found unknown
    logic [6:0] unknown_found;
    logic [6:0] defined_found;

    assign unknown_clk = clock_on ? clk : 1'bx;

    portis_sar unknown_inputs (
        .clk   (unknown_clk),
        .rst_n (rst_n),
        .start (unknown_start),
        .sat   (unknown_sat),
        .code  (unknown_code),
        .done  (unknown_done),
        .nosat (unknown_nosat),
        .fault (unknown_fault)
    );

    portis_sar defined_inputs (
        .clk   (clk),
        .rst_n (rst_n),
        .start (defined_start),
        .sat   (defined_sat),
        .code  (defined_code),
        .done  (defined_done),
        .nosat (defined_nosat),
        .fault (defined_fault)
    );

    initial begin
        clk = 1'b0;
        forever begin
            #(LOW_NS) clk = 1'b1;
            #(HIGH_NS) clk = 1'b0;
        end
    end

    task automatic next_edge;
        @(posedge clk);
        #(SETTLE_NS);
    endtask

    function automatic logic [6:0] inspect(input string name, input string when, input logic [6:0] bits);
        string labels[7] = '{"fault", "nosat", "done", "code[0]", "code[1]", "code[2]", "code[3]"};

        inspect = '0;
        for (int index = 0; index < 7; index++) begin
            if (bits[index] === 1'bx || bits[index] === 1'bz) begin
                $display("unknown: %s, %s, %s is %b", name, when, labels[index], bits[index]);
                inspect[index] = 1'b1;
            end
        end
    endfunction

    task automatic inspect_both(input string when);
        unknown_found |= inspect("inputs at x", when, {unknown_code, unknown_done, unknown_nosat, unknown_fault});
        defined_found |= inspect("inputs defined", when, {defined_code, defined_done, defined_nosat, defined_fault});
    endtask

    initial begin
        unknown_found = '0;
        defined_found = '0;

        rst_n = 1'b0;
        clock_on = 1'b0;
        unknown_start = 1'bx;
        unknown_sat = 1'bx;
        defined_start = 1'b0;
        defined_sat = 1'b0;

        #(SETTLE_NS);
        inspect_both("reset held from time 0");

        // start the clock and take start low, sat is left at x
        // the clock is switched in while low, so that switching it makes no rising edge
        repeat (2) next_edge();
        @(negedge clk);
        #(LOW_NS / 2.0);
        clock_on = 1'b1;
        unknown_start = 1'b0;
        repeat (2) next_edge();
        inspect_both("reset held, clock running");

        rst_n = 1'b1;
        next_edge();
        inspect_both("one edge after reset released");
        repeat (3) next_edge();
        inspect_both("four edges after reset released");

        $display("unknown_outputs = %0d", $countones(unknown_found) + $countones(defined_found));
        $finish;
    end

endmodule
