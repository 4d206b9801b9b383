// spuhold model records: calibration, then a sequence of samples or a coherent sine

`timescale 1ns / 1ps

module spuhold_model_tb #(
    parameter real STEP_NS = 1.0
);
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    real        vin = 0.55;
    real        vdd;
    real        vout;
    logic       ready, err;
    logic [5:0] code;

    string record;
    real   levels[$];
    real   level;
    real   sampled;
    real   phase;
    int    samples;
    int    cycles;
    int    file;
    string level_text;

    spuhold_model #(.STEP_NS(STEP_NS)) model (.*);

    // 1 MS/s, track while CLK is high
    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model bench: no +vdd=VOLTS");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model bench: no +record=sequence|sine");

        // calibrate at 0.55 V, releasing reset as the macro bench does
        #3300 rst_n = 1'b1;
        cycles = 0;
        while (!ready && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        if (!ready) $fatal(1, "model bench: no READY after %0d cycles", cycles);
        $display("ready_cycles = %0d", cycles);
        $display("code = %0d", code);
        $display("err = %0d", err);
        repeat (4) @(posedge clk);

        // sequence: each level from 20 ns into its track phase, read 1 ns before the next one
        if (record == "sequence") begin
            if (!$value$plusargs("levels=%s", level_text)) $fatal(1, "model bench: no +levels=V,V,...");
            read_levels(level_text);
            $display("sequence_begin %0d %0.4f 550", levels.size(), vdd);
            foreach (levels[index]) begin
                #20 vin = levels[index];
                @(negedge clk) sampled = vin;
                #499;
                $display("sample %0d %0.6f %0.6f", index, sampled * 1.0e3, vout * 1.0e3);
                $display("model sample %0d: H minus input %0.4f mV, VOUT minus H %0.4f mV", index,
                         (model.hold - sampled) * 1.0e3, (vout - model.hold) * 1.0e3);
                @(posedge clk);
            end
            $display("sequence_end");

        // sine: CYCLES periods over SAMPLES samples, 0.3 to 0.8 V, updated every model step
        end else if (record == "sine") begin
            int periods;
            if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model bench: no +samples=N");
            if (!$value$plusargs("periods=%d", periods)) $fatal(1, "model bench: no +periods=N");
            $display("sine_begin %0d %0d", samples, periods);
            fork
                forever begin
                    vin = 0.55 + 0.25 * $sin(2.0 * 3.14159265358979 * periods * phase / samples);
                    #(model.STEP_NS) phase += model.STEP_NS * 1.0e-3;
                end
                for (int index = 0; index < samples; index++) begin
                    @(negedge clk) sampled = vin;
                    #499;
                    $display("held %0d %0.6f %0.6f", index, sampled * 1.0e3, vout * 1.0e3);
                    @(posedge clk);
                end
            join_any
            $display("sine_end");
        end else $fatal(1, "model bench: unknown record %0s", record);
        $finish;
    end

    task automatic read_levels(input string text);
        int start = 0;
        for (int position = 0; position <= text.len(); position++) begin
            if (position == text.len() || text[position] == ",") begin
                string word;
                word = text.substr(start, position - 1);
                levels.push_back(word.atoreal());
                start = position + 1;
            end
        end
    endtask
endmodule
