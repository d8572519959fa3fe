`timescale 1ns / 1ps

module cestra_ctrl_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] d = 4'b0000;
    logic       load = 1'b0;
    logic       fast_in = 1'b0;
    logic [2:0] trim_in = 3'd0;
    logic       fast;
    logic [2:0] trim;
    logic [2:0] code;
    logic [3:0] element;
    logic       bubble;

    cestra_ctrl dut (
        .clk(clk), .rst_n(rst_n), .d(d), .load(load), .fast_in(fast_in), .trim_in(trim_in),
        .fast(fast), .trim(trim), .code(code), .element(element), .bubble(bubble)
    );

    realtime half_period = 5.0;
    always #(half_period) clk = ~clk;

    integer seed = 20261;
    int     checks = 0;
    int     failures = 0;

    // reference model

    logic [3:0] model_d = 4'b0000;
    logic [2:0] model_code = 3'd0;
    logic [3:0] model_element = 4'b0000;
    logic       model_bubble = 1'b0;
    logic       model_fast = 1'b0;
    logic [2:0] model_trim = 3'd0;
    int         edges_since_release = 0;

    // {bubble, code} for every pattern of d[3:0]
    function automatic logic [3:0] expected(input logic [3:0] pattern);
        case (pattern)
            4'b0000: return {1'b0, 3'd0};
            4'b0001: return {1'b0, 3'd1};
            4'b0011: return {1'b0, 3'd2};
            4'b0111: return {1'b0, 3'd3};
            4'b1111: return {1'b0, 3'd4};
            4'b0010: return {1'b1, 3'd1};
            4'b0101: return {1'b1, 3'd2};
            4'b1011: return {1'b1, 3'd3};
            4'b0100: return {1'b1, 3'd1};
            4'b1000: return {1'b1, 3'd1};
            4'b0110: return {1'b1, 3'd2};
            4'b1001: return {1'b1, 3'd2};
            4'b1010: return {1'b1, 3'd2};
            4'b1100: return {1'b1, 3'd2};
            4'b1101: return {1'b1, 3'd3};
            4'b1110: return {1'b1, 3'd3};
            default: return 4'bxxxx;
        endcase
    endfunction

    always @(negedge rst_n) begin
        model_d = 4'b0000;
        model_code = 3'd0;
        model_element = 4'b0000;
        model_bubble = 1'b0;
        model_fast = 1'b0;
        model_trim = 3'd0;
        edges_since_release = 0;
    end

    // the registers take their first value on the third rising edge after release
    always @(posedge clk)
        if (rst_n === 1'b1) begin
            edges_since_release++;
            if (edges_since_release > 2) begin
                {model_bubble, model_code} = expected(model_d);
                model_element = model_d;
                model_d = d;
                if (load) begin
                    model_fast = fast_in;
                    model_trim = trim_in;
                end
            end
        end

    // checks

    task automatic check(input string step);
        checks++;
        if ({fast, trim, code, element, bubble} !== {model_fast, model_trim, model_code, model_element, model_bubble}) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps (%s): d_q %b fast %b trim %0d code %0d element %b bubble %b, model fast %b trim %0d code %0d element %b bubble %b",
                         $time, step, dut.d_q, fast, trim, code, element, bubble,
                         model_fast, model_trim, model_code, model_element, model_bubble);
        end
    endtask

    always @(posedge clk) begin
        #1;
        check("after edge");
    end

    // stimulus

    task automatic wander(input int changes);
        repeat (changes) begin
            d = $random(seed);
            load = $random(seed);
            fast_in = $random(seed);
            trim_in = $random(seed);
            #0.25;
            check("between edges");
        end
    endtask

    // one clock cycle: inputs wander after the edge, then settle well ahead of the next one
    task automatic cycle(input logic [3:0] next_d, input logic next_load, input logic next_fast,
                         input logic [2:0] next_trim, input int changes);
        @(posedge clk);
        #2;
        wander(changes);
        d = next_d;
        load = next_load;
        fast_in = next_fast;
        trim_in = next_trim;
    endtask

    task automatic data_cycle(input logic [3:0] next_d);
        cycle(next_d, 1'b0, ~fast, ~trim, 2);
    endtask

    // reset asserted and released between edges, with the inputs active around the release
    task automatic reset_pulse(input int cycles);
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        #0.5;
        check("reset asserted");
        repeat (cycles) cycle($random(seed), $random(seed), $random(seed), $random(seed), 2);
        @(negedge clk);
        d = $random(seed);
        load = 1'b1;
        fast_in = 1'b1;
        trim_in = $random(seed) | 3'd1;
        #1;
        rst_n = 1'b1;
    endtask

    function automatic logic [3:0] random_pattern();
        // half thermometer codes, half any pattern
        if ($random(seed) & 1) return 4'b1111 >> ($unsigned($random(seed)) % 5);
        return $random(seed);
    endfunction

    logic [11:0] bubbles = {4'b1011, 4'b0101, 4'b0010};

    initial begin
        // release with every input active
        repeat (3) @(posedge clk);
        d = 4'b1111;
        load = 1'b1;
        fast_in = 1'b1;
        trim_in = 3'd5;
        #2;
        rst_n = 1'b1;
        repeat (4) cycle(4'b1111, 1'b1, 1'b1, 3'd5, 0);

        // every input pattern, and every pair in turn
        for (int first = 0; first < 16; first++)
            for (int second = 0; second < 16; second++) begin
                data_cycle(first);
                data_cycle(second);
            end

        // single bubbles beside each thermometer code
        for (int index = 0; index < 3; index++)
            for (int level = 0; level <= 4; level++) begin
                data_cycle(4'b1111 >> (4 - level));
                data_cycle(bubbles[4 * index +: 4]);
                data_cycle(bubbles[4 * index +: 4]);
            end

        // every setting loaded, then held while the inputs move
        for (int setting = 0; setting < 16; setting++) begin
            cycle(random_pattern(), 1'b1, setting[3], setting[2:0], 0);
            cycle(random_pattern(), 1'b0, ~setting[3], ~setting[2:0], 4);
            cycle(random_pattern(), 1'b0, $random(seed), $random(seed), 4);
        end

        // reset in the middle of operation
        for (int cycles = 0; cycles < 4; cycles++) begin
            reset_pulse(cycles);
            repeat (6) cycle(random_pattern(), $random(seed), $random(seed), $random(seed), 3);
        end

        // random operation at the fast-mode clock, then at the slow-mode clock
        for (int mode = 1; mode >= 0; mode--) begin
            @(negedge clk);
            half_period = mode ? 5.0 : 10.0;
            for (int step = 0; step < 10000; step++) begin
                if ($unsigned($random(seed)) % 400 == 0)
                    reset_pulse($unsigned($random(seed)) % 4);
                cycle(random_pattern(), ($unsigned($random(seed)) % 8) == 0, $random(seed), $random(seed),
                      $unsigned($random(seed)) % 5);
            end
        end

        @(posedge clk);
        #2;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
