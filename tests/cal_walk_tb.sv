// calibration walk against a linear offset

`timescale 1ns / 1ps

module cal_walk_tb;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec;
    logic [62:0] trim_b;
    logic [5:0]  code;
    logic        swap, cmp_en, ready, err;

    real step_mv;
    real zero_code;
    real comparator_mv;
    real offset_mv;
    real kick_mv = 0.0;
    logic [5:0] code_before;
    int  failures = 0;
    int  cases = 0;
    int  cycles;

    spuhold_cal dut (.*);

    always #500 clk = ~clk;

    // offset = step * (code - zero), plus a kick after each downward step that is still
    // there when the step is judged; DEC is INA > INB with INA = VOUT unless swapped
    always @(posedge clk) code_before <= code;
    always @(negedge clk) begin
        offset_mv = step_mv * (code - zero_code) + ((code < code_before) ? kick_mv : 0.0);
        dec = swap ? (-offset_mv + comparator_mv > 0.0) : (offset_mv + comparator_mv > 0.0);
    end

    function automatic real abs_mv(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic run_case(input real zero, input real comparator, input bit expect_err);
        zero_code = zero;
        comparator_mv = comparator;
        step_mv = 0.3;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        cases++;
        if (cycles > 80) begin
            failures++;
            $display("FAIL zero %0.2f comparator %0.2f: ready after %0d cycles", zero, comparator, cycles);
        end else if (err != expect_err) begin
            failures++;
            $display("FAIL zero %0.2f comparator %0.2f: err %0d", zero, comparator, err);
        end else if (!expect_err && (code - zero > 1.0 || zero - code > 1.0)) begin
            failures++;
            $display("FAIL zero %0.2f comparator %0.2f: code %0d", zero, comparator, code);
        end else if (!expect_err && trim_b !== ~((63'd1 << code) - 63'd1)) begin
            failures++;
            $display("FAIL zero %0.2f: trim lines do not match code %0d", zero, code);
        end else if (cmp_en) begin
            failures++;
            $display("FAIL zero %0.2f: comparator still enabled after ready", zero);
        end
    endtask

    initial begin
        $display("calibration walk: sweeping the zero code and the comparator offset");
        for (real zero = 8.3; zero < 56.0; zero += 3.7)
            for (real comparator = -3.0; comparator <= 3.0; comparator += 1.1)
                run_case(zero, comparator, (zero - abs_mv(comparator) / 0.3 < 0.0) ||
                                           (zero + abs_mv(comparator) / 0.3 > 63.0));
        $display("calibration walk: downward steps kicked by 3.8 mV");
        kick_mv = 3.8;
        for (real zero = 20.3; zero < 50.0; zero += 4.7)
            for (real comparator = -2.0; comparator <= 2.0; comparator += 1.3)
                run_case(zero, comparator, 1'b0);
        kick_mv = 0.0;
        $display("calibration walk: rails");
        run_case(-5.0, 0.2, 1'b1);
        run_case(70.0, 0.2, 1'b1);
        $display("calibration walk: stop at the cycle limit");
        run_case(32.2, 9.0, 1'b1);
        $display("%0d passed, %0d failed", cases - failures, failures);
        $finish;
    end
endmodule
