// calibration logic pins for ngspice d_cosim

`timescale 1ns / 1ps

// The outputs are inverted because each reaches the analog blocks through a kit
// inv_1. They are split into ports of at most 32 bits, because the Icarus shim of
// d_cosim hangs on a wider port; the bridge sees them in declaration order.
module spuhold_cal_cosim (
    input  wire [2:0]  pins_in,
    output wire [31:0] pins_high,
    output wire [31:0] pins_middle,
    output wire [8:0]  pins_low
);

    wire [62:0] trim_b;
    wire [5:0]  code;
    wire        swap, cmp_en, ready, err;

    spuhold_cal cal (
        .clk    (pins_in[2]),
        .rst_n  (pins_in[1]),
        .dec    (pins_in[0]),
        .trim_b (trim_b),
        .code   (code),
        .swap   (swap),
        .cmp_en (cmp_en),
        .ready  (ready),
        .err    (err)
    );

    assign {pins_high, pins_middle, pins_low} = ~{trim_b, code, swap, cmp_en, ready, err};

    // report the calibration as it ends
    integer cycle = 0;
    always @(posedge pins_in[2]) begin
        if (pins_in[1]) cycle = cycle + 1;
    end
    always @(posedge ready) begin
        $display("spuhold_cal: ready at cycle %0d after reset, err %0d, code %0d", cycle, err, code);
    end

endmodule
