`timescale 1ns / 1ps

module cestra_ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] d;
    logic       load;
    logic       fast_in;
    logic [2:0] trim_in;
    logic       fast;
    logic [2:0] trim;
    logic [2:0] code;
    logic [3:0] element;
    logic       bubble;

    cestra_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .load(load), .fast_in(fast_in), .trim_in(trim_in),
        .fast(fast), .trim(trim), .code(code), .element(element), .bubble(bubble)
    );

    logic clock_on = 1'b0;
    initial begin
        wait (clock_on);
        forever #5 clk = ~clk;
    end

    integer seed = 7;
    int     checks = 0;
    int     unknowns = 0;

    task automatic check(input string step);
        logic [11:0] outputs;
        int unknown_bits;
        outputs = {fast, trim, code, element, bubble};
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_bits++;
        checks++;
        unknowns += unknown_bits;
        if (unknown_bits > 0 && unknowns <= 40)
            $display("unknown output at %0t ps (%s): fast %b trim %b code %b element %b bubble %b",
                     $time, step, fast, trim, code, element, bubble);
    endtask

    task automatic unknown_inputs(input logic floating);
        d = floating ? 4'bzzzz : 4'bxxxx;
        load = floating ? 1'bz : 1'bx;
        fast_in = floating ? 1'bz : 1'bx;
        trim_in = floating ? 3'bzzz : 3'bxxx;
    endtask

    task automatic known_inputs();
        d = $random(seed);
        load = $random(seed);
        fast_in = $random(seed);
        trim_in = $random(seed);
    endtask

    // both clock phases, each a nanosecond after the edge
    task automatic watch(input int cycles, input logic known, input string step);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check(step);
            @(negedge clk);
            if (known) known_inputs();
            else unknown_inputs($random(seed));
            #1;
            check(step);
        end
    endtask

    initial begin
        // asserted with the clock stopped and every input unknown
        unknown_inputs(1'b0);
        #3;
        rst_n = 1'b0;
        #0.5;
        check("asserted, no clock");
        #10;
        check("asserted, no clock");

        clock_on = 1'b1;
        watch(6, 1'b0, "during reset");

        // released between edges with known inputs
        known_inputs();
        @(posedge clk);
        #3;
        rst_n = 1'b1;
        #0.5;
        check("released");
        watch(20, 1'b1, "after release");

        // asserted again in the middle of operation
        @(posedge clk);
        #4;
        rst_n = 1'b0;
        unknown_inputs(1'b0);
        #0.5;
        check("asserted in operation");
        watch(4, 1'b0, "during reset");
        known_inputs();
        @(posedge clk);
        #3;
        rst_n = 1'b1;
        #0.5;
        check("released");
        watch(20, 1'b1, "after release");

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
