// spuhold real-number model

// Fits file (+fits=PATH), one "name value" pair a line, every name required:
//   vdd_v                                      supply at which the fits were made
//   ron_ohm_at_0p3, _at_0p55, _at_0p8          sampling switch on-resistance against input
//   pedestal_mv_at_0p3, _at_0p55, _at_0p8      held H minus input, against input
//   common_mode_mv_at_0p3, _at_0p8             buffer offset at code 32 against its value at 0.55 V
//   offset_mv_code_0 .. offset_mv_code_63      buffer offset (VOUT - H) at 0.55 V against trim code
//   comparator_offset_mv                       added to INA - INB before the decision
//   slew_v_per_us, tau_ns                      buffer slew rate and settling time constant
//   psrr_db                                    rejection of a change of vdd from vdd_v at VOUT
// vin is the source behind the front end's resistance (SOURCE_OHM), and clk high is the track phase.

`timescale 1ns / 1ps

module spuhold_model #(
    parameter real STEP_NS = 1.0,
    parameter real SOURCE_OHM = 1000.0,
    parameter real HOLD_PF = 2.0,
    parameter real LOGIC_DELAY_NS = 7.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vdd,
    output real        vout,
    output logic       ready,
    output logic       err,
    output logic [5:0] code
);

    real vdd_v;
    real ron_ohm[3];
    real pedestal_mv[3];
    real common_mode_mv[3];
    real offset_mv[64];
    real comparator_offset_mv;
    real slew_v_per_us;
    real tau_ns;
    real psrr_db;

    real hold;
    real target;
    logic logic_clock;
    logic dec;
    logic swap;
    logic cmp_en;
    logic [62:0] trim_b;

    // read the fits
    initial begin : read_fits
        string path;
        reg [8*64-1:0] name;
        real value;
        int file;
        int index;
        int slot;
        bit [76:0] seen;

        if (!$value$plusargs("fits=%s", path)) $fatal(1, "spuhold_model: no +fits=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "spuhold_model: cannot open %0s", path);
        while ($fscanf(file, "%s %f\n", name, value) == 2) begin
            slot = -1;
            if (name == "vdd_v") begin vdd_v = value; slot = 0; end
            else if (name == "ron_ohm_at_0p3") begin ron_ohm[0] = value; slot = 1; end
            else if (name == "ron_ohm_at_0p55") begin ron_ohm[1] = value; slot = 2; end
            else if (name == "ron_ohm_at_0p8") begin ron_ohm[2] = value; slot = 3; end
            else if (name == "pedestal_mv_at_0p3") begin pedestal_mv[0] = value; slot = 4; end
            else if (name == "pedestal_mv_at_0p55") begin pedestal_mv[1] = value; slot = 5; end
            else if (name == "pedestal_mv_at_0p8") begin pedestal_mv[2] = value; slot = 6; end
            else if (name == "common_mode_mv_at_0p3") begin common_mode_mv[0] = value; slot = 7; end
            else if (name == "common_mode_mv_at_0p8") begin common_mode_mv[2] = value; slot = 8; end
            else if (name == "comparator_offset_mv") begin comparator_offset_mv = value; slot = 9; end
            else if (name == "slew_v_per_us") begin slew_v_per_us = value; slot = 10; end
            else if (name == "tau_ns") begin tau_ns = value; slot = 11; end
            else if (name == "psrr_db") begin psrr_db = value; slot = 12; end
            else if ($sscanf(name, "offset_mv_code_%d", index) == 1 && index >= 0 && index < 64) begin
                offset_mv[index] = value;
                slot = 13 + index;
            end
            if (slot < 0) $fatal(1, "spuhold_model: unknown fit %0s in %0s", name, path);
            if (seen[slot]) $fatal(1, "spuhold_model: fit %0s given twice in %0s", name, path);
            seen[slot] = 1'b1;
        end
        if (!$feof(file)) $fatal(1, "spuhold_model: unreadable line in %0s", path);
        $fclose(file);
        common_mode_mv[1] = 0.0;

        // Every fit must be given, because a missing one would silently read as zero.
        if (!(&seen)) $fatal(1, "spuhold_model: %0d of 77 fits in %0s", $countones(seen), path);
        if (tau_ns <= 0.0 || slew_v_per_us <= 0.0 || ron_ohm[0] <= 0.0 || ron_ohm[1] <= 0.0 || ron_ohm[2] <= 0.0)
            $fatal(1, "spuhold_model: tau, slew and on-resistance must be positive");
    end

    // quadratic through the values at 0.3, 0.55 and 0.8 V
    function automatic real across_input(input real level, input real at_low, input real at_mid,
                                         input real at_high);
        real low_term, mid_term, high_term;
        low_term = at_low * (level - 0.55) * (level - 0.8) / ((0.3 - 0.55) * (0.3 - 0.8));
        mid_term = at_mid * (level - 0.3) * (level - 0.8) / ((0.55 - 0.3) * (0.55 - 0.8));
        high_term = at_high * (level - 0.3) * (level - 0.55) / ((0.8 - 0.3) * (0.8 - 0.55));
        return low_term + mid_term + high_term;
    endfunction

    function automatic real on_resistance(input real level);
        return across_input(level, ron_ohm[0], ron_ohm[1], ron_ohm[2]);
    endfunction

    function automatic real pedestal(input real level);
        return 1.0e-3 * across_input(level, pedestal_mv[0], pedestal_mv[1], pedestal_mv[2]);
    endfunction

    function automatic real buffer_offset(input real level, input logic [5:0] trim_code);
        return 1.0e-3 * (offset_mv[trim_code]
                         + across_input(level, common_mode_mv[0], common_mode_mv[1], common_mode_mv[2]));
    endfunction

    function automatic real supply_error(input real supply);
        return (supply - vdd_v) * 10.0 ** (-psrr_db / 20.0);
    endfunction

    // track: H follows the source through the front end and the switch
    // hold: H keeps the sample plus the pedestal of its level
    initial begin
        hold = 0.55;
        vout = 0.55;
        #0;
        forever begin
            #(STEP_NS);
            if (clk) begin
                real track_ns;
                track_ns = (SOURCE_OHM + on_resistance(vin)) * HOLD_PF * 1.0e-3;
                hold = hold + (vin - hold) * (1.0 - $exp(-STEP_NS / track_ns));
            end
            target = hold + buffer_offset(hold, code) + supply_error(vdd);
            vout = vout + buffer_step(target - vout);
        end
    end

    always @(negedge clk) hold = hold + pedestal(hold);

    // buffer: first-order settling, limited by the slew rate
    function automatic real buffer_step(input real difference);
        real step, limit;
        step = difference * (1.0 - $exp(-STEP_NS / tau_ns));
        limit = slew_v_per_us * STEP_NS * 1.0e-3;
        if (step > limit) step = limit;
        if (step < -limit) step = -limit;
        return step;
    endfunction

    // comparator: latched at the end of hold, SWAP exchanges VOUT and VIN
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) dec <= 1'b0;
        else if (cmp_en)
            dec <= swap ? (vin - vout) * 1.0e3 + comparator_offset_mv > 0.0
                        : (vout - vin) * 1.0e3 + comparator_offset_mv > 0.0;
    end

    // logic clock, early in the hold phase
    always @(clk) logic_clock <= #(LOGIC_DELAY_NS) !clk;

    spuhold_cal calibration (
        .clk    (logic_clock),
        .rst_n  (rst_n),
        .dec    (dec),
        .trim_b (trim_b),
        .code   (code),
        .swap   (swap),
        .cmp_en (cmp_en),
        .ready  (ready),
        .err    (err)
    );

endmodule
