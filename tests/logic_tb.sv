// calibration logic around the macro model

`timescale 1ns / 1ps

// The model reads its fits file once, at the start of a run, so every case is a run of its
// own. logic_cases writes the fits file of each case and the list that names them, and
// logic_tb runs the case that +case, +expect and +fits name.

module logic_cases;
    integer seed = 20261227;
    int     list;
    int     count = 0;
    string  folder;
    real    offset_mv [0:63];
    real    edge_nulls [9] = '{0.4, 1.6, 2.5, 31.5, 32.0, 32.5, 60.5, 61.4, 62.6};
    real    edge_comparators [2] = '{-0.4, 0.25};
    string  levels [3] = '{"0p3", "0p55", "0p8"};

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic linear(input real step, input real zero);
        foreach (offset_mv[k]) offset_mv[k] = step * (k - zero);
    endtask

    task automatic flat(input real level);
        foreach (offset_mv[k]) offset_mv[k] = level;
    endtask

    // Steps grow along the code as the trim stack shortens, each within 0.3 to 0.5 mV, and the
    // curve crosses zero at a fractional code.
    task automatic random_curve(input real zero);
        real low, high, rise [0:63], base;
        int  below;
        low = uniform(0.32, 0.40);
        high = uniform(low, 0.48);
        rise[0] = 0.0;
        for (int k = 1; k < 64; k++)
            rise[k] = rise[k - 1] + low + (high - low) * (k - 1) / 62.0 + uniform(-0.02, 0.02);
        below = $rtoi(zero);
        base = rise[below] + (zero - below) * (rise[below + 1] - rise[below]);
        foreach (offset_mv[k]) offset_mv[k] = rise[k] - base;
    endtask

    // The walks end inside the codes only if both toggles lie inside them. This holds for a
    // curve that rises with the code, whichever sign the model gives the comparator's offset.
    function automatic string outcome(input real comparator);
        return (offset_mv[0] < -magnitude(comparator) && offset_mv[63] > magnitude(comparator)) ?
               "ready" : "rail";
    endfunction

    task automatic write_case(input string name, input real comparator, input string kind);
        int fits;
        fits = $fopen({folder, "/", name, ".fits"}, "w");
        if (fits == 0) $fatal(1, "logic_cases: cannot write %s/%s.fits", folder, name);
        foreach (offset_mv[k]) $fdisplay(fits, "offset_mv_code_%0d %0.6f", k, offset_mv[k]);
        $fdisplay(fits, "comparator_offset_mv %0.6f", comparator);

        // The model needs every fit. These settle the sample and the buffer well within a phase
        // and add no pedestal or input dependence, so that the null is that of the trim curve.
        $fdisplay(fits, "vdd_v 1.8");
        foreach (levels[index]) begin
            $fdisplay(fits, "ron_ohm_at_%s 300", levels[index]);
            $fdisplay(fits, "pedestal_mv_at_%s 0", levels[index]);
            if (levels[index] != "0p55") $fdisplay(fits, "common_mode_mv_at_%s 0", levels[index]);
        end
        $fdisplay(fits, "slew_v_per_us 5");
        $fdisplay(fits, "tau_ns 20");
        $fdisplay(fits, "psrr_db 60");
        $fclose(fits);
        $fdisplay(list, "%s %s", name, kind);
        count++;
    endtask

    initial begin
        real zero, comparator;

        if (!$value$plusargs("cases=%s", folder)) $fatal(1, "logic_cases: no +cases=FOLDER");
        list = $fopen({folder, "/cases.txt"}, "w");
        if (list == 0) $fatal(1, "logic_cases: cannot write %s/cases.txt", folder);

        // sweep the null and the comparator offset on a 0.3 mV step
        for (int step = 0; step < 13; step++)
            for (int index = 0; index < 6; index++) begin
                zero = 8.3 + 3.7 * step;
                comparator = -3.0 + 1.1 * index;
                linear(0.3, zero);
                write_case($sformatf("linear_z%0.1f_c%0.1f", zero, comparator), comparator,
                           outcome(comparator));
            end

        // place the null near both rails and at the reset code
        foreach (edge_nulls[step])
            foreach (edge_comparators[index]) begin
                linear(0.4, edge_nulls[step]);
                write_case($sformatf("edge_z%0.1f_c%0.2f", edge_nulls[step], edge_comparators[index]),
                           edge_comparators[index], outcome(edge_comparators[index]));
            end

        // toggle exactly at code 0 and at code 63, which must not raise ERR
        linear(0.4, 1.2);
        write_case("toggle_at_code_0", 0.3, "ready");
        linear(0.4, 61.8);
        write_case("toggle_at_code_63", 0.3, "ready");

        // put the toggle beyond either rail, or nowhere on a flat curve
        linear(0.3, -5.0);
        write_case("beyond_code_0", 0.2, "rail");
        linear(0.3, 70.0);
        write_case("beyond_code_63", 0.2, "rail");
        flat(2.0);
        write_case("flat_high", 0.5, "rail");
        flat(-2.0);
        write_case("flat_low", 0.5, "rail");
        flat(0.0);
        write_case("flat_zero", 0.5, "rail");

        // walk so far that the calibration stops at cycle 77, first down and then up
        linear(0.3, 32.2);
        write_case("stop_down_first", 9.0, "stop");
        write_case("stop_up_first", -9.0, "stop");

        // end the walks on either side of the stop, where it may cut the final hold phases
        for (int index = 0; index < 9; index++) begin
            comparator = 6.0 + 0.25 * index;
            write_case($sformatf("near_stop_c%0.2f", comparator), comparator, "either");
        end

        // dip the curve on the walk's path without crossing a threshold
        linear(0.4, 20.3);
        for (int k = 26; k < 28; k++) offset_mv[k] -= 0.6;
        write_case("dip_on_path", 1.0, "ready");

        // fold the curve across a threshold, or make it a sawtooth, where only the stop is defined
        linear(0.4, 20.3);
        for (int k = 26; k < 29; k++) offset_mv[k] = -1.5;
        write_case("fold_across_threshold", 1.0, "stops");
        foreach (offset_mv[k]) offset_mv[k] = (k % 4 - 1.5) * 1.0;
        write_case("sawtooth", 0.3, "stops");
        foreach (offset_mv[k]) offset_mv[k] = (k % 2 == 0) ? -1.0 : 1.0;
        write_case("alternating", -0.2, "stops");

        // random curves from fixed seeds
        for (int curve = 0; curve < 40; curve++) begin
            zero = uniform(12.0, 52.0);
            comparator = uniform(-3.0, 3.0);
            random_curve(zero);
            write_case($sformatf("random_%0d", curve), comparator, outcome(comparator));
        end

        $fclose(list);
        $display("logic_cases: %0d cases written", count);
        $finish;
    end
endmodule

module logic_tb;
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    real        vin = 0.55;
    real        vdd = 1.8;
    real        vout;
    logic       ready, err;
    logic [5:0] code;

    string      name, kind, path;
    real        offset_mv [0:63];
    real        comparator_mv;
    int         null_code;
    int         cycles;
    logic       final_err;
    logic [5:0] final_code;
    string      reason = "";
    string      detail;

    spuhold_model model (.*);

    // 1 MHz, high is track
    always #500 clk = ~clk;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // read the curve that the model reads, and fail the run on an incomplete file
    task automatic read_fits();
        int    fits, fields, found;
        string key, number;
        real   value;
        bit    seen [0:64];
        foreach (seen[k]) seen[k] = 1'b0;
        fits = $fopen(path, "r");
        if (fits == 0) begin
            $display("ERROR %s: cannot read %s", name, path);
            $finish;
        end
        while (!$feof(fits)) begin
            fields = $fscanf(fits, "%s %f\n", key, value);
            if (fields != 2) break;
            if (key == "comparator_offset_mv") begin
                comparator_mv = value;
                seen[64] = 1'b1;
            end else if (key.len() > 15 && key.substr(0, 14) == "offset_mv_code_") begin
                number = key.substr(15, key.len() - 1);
                found = number.atoi();
                if (found >= 0 && found < 64) begin
                    offset_mv[found] = value;
                    seen[found] = 1'b1;
                end
            end
        end
        $fclose(fits);
        foreach (seen[k])
            if (!seen[k]) begin
                if (k == 64) $display("ERROR %s: %s lacks comparator_offset_mv", name, path);
                else $display("ERROR %s: %s lacks offset_mv_code_%0d", name, path, k);
                $finish;
            end
    endtask

    // the model's true null: the code whose own offset is nearest zero
    function automatic int nearest();
        int best = 0;
        foreach (offset_mv[k]) if (magnitude(offset_mv[k]) < magnitude(offset_mv[best])) best = k;
        return best;
    endfunction

    // Each toggle is taken on an upward step, up to one code above its crossing, and the
    // mid-code rounds down, so the final code is the null or the code above it.
    function automatic bit on_null(input logic [5:0] found);
        return found == null_code || found == null_code + 1;
    endfunction

    initial begin
        if (!$value$plusargs("case=%s", name) || !$value$plusargs("expect=%s", kind) ||
                !$value$plusargs("fits=%s", path)) begin
            $display("ERROR logic_tb: +case, +expect and +fits are needed");
            $finish;
        end
        read_fits();
        null_code = nearest();

        // hold reset for three cycles and release it in track
        repeat (3) @(posedge clk);
        #10 rst_n = 1'b1;

        // count the cycles to READY, up to a limit
        cycles = 0;
        while (ready !== 1'b1 && cycles < 120) begin
            @(posedge clk);
            cycles++;
        end
        final_err = err;
        final_code = code;

        // hold three more cycles, through which the outputs must stay
        repeat (3) @(posedge clk);

        if (ready !== 1'b1)
            reason = $sformatf("no READY within %0d cycles", cycles);
        else if ((^{final_err, final_code}) === 1'bx)
            reason = "ERR or CODE unknown at READY";
        else if (cycles > 80)
            reason = "READY later than 80 cycles";
        else if (ready !== 1'b1 || err !== final_err || code !== final_code)
            reason = "outputs moved after READY";
        else if (kind == "ready") begin
            if (final_err) reason = "ERR asserted";
            else if (!on_null(final_code)) reason = "code off the null";
        end else if (kind == "rail") begin
            if (!final_err) reason = "ERR not asserted";
            else if (final_code != 6'd0 && final_code != 6'd63) reason = "ERR away from a rail";
        end else if (kind == "stop") begin
            if (!final_err) reason = "ERR not asserted";
            else if (cycles < 78) reason = "ERR before the stop";
        end else if (kind == "either") begin
            if (!final_err && !on_null(final_code)) reason = "code off the null without ERR";
        end else if (kind != "stops") begin
            $display("ERROR %s: unknown expectation %s", name, kind);
            $finish;
        end

        detail = $sformatf("code %0d, null %0d, ERR %0d, READY after %0d cycles, offset %0.3f mV at the code, comparator %0.2f mV",
                           final_code, null_code, final_err, cycles,
                           (^final_code) === 1'bx ? 0.0 : offset_mv[final_code], comparator_mv);
        if (reason == "") $display("pass %s: %s", name, detail);
        else $display("FAIL %s: %s, %s", name, reason, detail);
        $finish;
    end
endmodule
