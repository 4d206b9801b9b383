// calibration logic reset test

`timescale 1ns / 1ps

module reset_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        dec = 1'bx;
    logic        clock_on = 1'b0;
    logic [62:0] trim_b;
    logic [5:0]  code;
    logic        swap, cmp_en, ready, err;
    logic [72:0] outputs;
    logic [72:0] unknown = '0;
    int          checks = 0;
    integer      seed = 11;

    spuhold_cal dut (.*);

    assign outputs = {trim_b, code, swap, cmp_en, ready, err};

    always #500 if (clock_on) clk = ~clk;

    // note every output bit that is X or Z
    task automatic check(input string label);
        logic [72:0] bad;
        bad = outputs ^ outputs;
        foreach (bad[bit_index]) bad[bit_index] = (bad[bit_index] !== 1'b0);
        checks++;
        if (bad != '0) $display("unknown outputs %s at %0t ns: %b", label, $time, bad);
        unknown |= bad;
    endtask

    // fixed-seed decisions, one a cycle, with the outputs checked in each hold phase
    task automatic walk(input int cycles, input string label);
        repeat (cycles) begin
            @(negedge clk) dec = $random(seed) & 1;
            #100 check(label);
        end
    endtask

    initial begin
        // assert reset with the clock stopped and DEC unknown
        #1 rst_n = 1'b0;
        #10 check("in reset, clock stopped");

        // run the clock in reset
        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        check("in reset, clock running");

        // release and walk with fixed-seed decisions
        @(negedge clk) rst_n = 1'b1;
        walk(40, "walking");

        // reset again between clock edges, DEC unknown
        #150 rst_n = 1'b0;
        dec = 1'bx;
        #1 check("reset in a hold phase");
        repeat (2) @(negedge clk);
        check("in reset again");

        // release and run to READY
        @(negedge clk) rst_n = 1'b1;
        walk(90, "walking to READY");
        if (ready !== 1'b1) $display("READY not set 90 cycles after the release");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
