// spuhold calibration walk

`timescale 1ns / 1ps

module spuhold_cal #(
    // set when a higher code raises the held output (V(OUT) - V(INP))
    parameter bit CODE_RAISES_OUTPUT = 1'b1,
    parameter int STOP_CYCLE = 77
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [62:0] trim_b,
    output logic [5:0]  code,
    output logic        swap,
    output logic        cmp_en,
    output logic        ready,
    output logic        err
);

    typedef enum logic [2:0] {
        START1,
        WALK1,
        START2,
        WALK2,
        SETTLE,
        HOLD_FINAL,
        DONE
    } state_t;

    // A downward step moves a unit gate from VDD back onto the mirror gate, and the charge it
    // brings still shows when the step is judged, so a downward walk stops late. After it
    // toggles, the walk turns and climbs one code a cycle until the decision toggles back,
    // and each toggle code is taken on a clean upward step.

    localparam logic [5:0] MID_CODE = 6'd32;

    state_t     state;
    logic [1:0] release_sync;
    logic [6:0] cycles;
    logic       first_high;
    logic       walk_up;
    logic [5:0] toggle1;
    logic       high;
    logic       start_up;
    logic       toggled;
    logic       blocked;
    logic       timeout;
    logic [7:0] mid_sum;
    logic [5:0] mid_code;

    // output too high: DEC compares VOUT with VIN, and SWAP exchanges them
    assign high = dec ^ swap;

    // move against the error: down when high, if a higher code raises the output
    assign start_up = high ^ CODE_RAISES_OUTPUT;

    assign toggled = (state == WALK1 || state == WALK2) && high != first_high;

    // a step beyond code 0 or 63 ends the calibration
    always_comb begin
        case (state)
            START1, START2: blocked = start_up ? code == 6'd63 : code == 6'd0;
            WALK1, WALK2:   blocked = !toggled && (walk_up ? code == 6'd63 : code == 6'd0);
            default:        blocked = 1'b0;
        endcase
    end

    // the stop cycle ends even the final hold phases, so READY never comes late
    assign timeout = cycles == 7'(STOP_CYCLE - 1);

    // Both toggles are reached upward and lie half a step below their codes, so the mid-code
    // (c1 + c2) / 2 rounds down.
    assign mid_sum = {2'b00, toggle1} + {2'b00, code};
    assign mid_code = mid_sum[6:1];

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    // walk state machine
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= START1;
            code       <= MID_CODE;
            swap       <= 1'b0;
            cmp_en     <= 1'b1;
            ready      <= 1'b0;
            err        <= 1'b0;
            cycles     <= 7'd0;
            first_high <= 1'b0;
            walk_up    <= 1'b0;
            toggle1    <= MID_CODE;
        end else if (release_sync[1] && state != DONE) begin
            cycles <= cycles + 7'd1;

            if (timeout || blocked) begin
                state  <= DONE;
                ready  <= 1'b1;
                cmp_en <= 1'b0;
                err    <= !(state == SETTLE || state == HOLD_FINAL) || blocked;
            end else begin
                case (state)
                    START1, START2: begin
                        first_high <= high;
                        walk_up    <= start_up;
                        code       <= start_up ? code + 6'd1 : code - 6'd1;
                        if (state == START1) state <= WALK1;
                        else state <= WALK2;
                    end

                    // turn a downward walk at its toggle and climb back
                    WALK1, WALK2: begin
                        if (toggled && !walk_up) begin
                            first_high <= high;
                            walk_up    <= 1'b1;
                            code       <= code + 6'd1;
                        end else if (toggled && state == WALK1) begin
                            toggle1 <= code;
                            swap    <= 1'b1;
                            state   <= START2;
                        end else if (toggled) begin
                            code  <= mid_code;
                            state <= SETTLE;
                        end else begin
                            code <= walk_up ? code + 6'd1 : code - 6'd1;
                        end
                    end

                    // two hold phases at the final code with the comparator still running,
                    // the first to let a downward jump settle
                    SETTLE: begin
                        state <= HOLD_FINAL;
                    end

                    HOLD_FINAL: begin
                        state  <= DONE;
                        ready  <= 1'b1;
                        cmp_en <= 1'b0;
                    end

                    default: ;
                endcase
            end
        end
    end

    // thermometer trim lines, active low from the VSS end
    always_comb begin
        for (int unit = 0; unit < 63; unit++) trim_b[unit] = !(unit < code);
    end

endmodule
