// col_disc, column auto-zero discriminator, behavioural model
//
// The block stores the column line level at the end of rd and decides on the rising edge of latch.
// out goes to 1 when the line has risen above the stored level by more than vref2 - vref1, and holds
// the decision until the next strobe. While pd is high out is 0, and after the release it stays 0
// until the first decision. calib and ibias are taken to be driven as the row sequencer and the bias
// DAC drive them, and are not checked.

`timescale 1ns / 1ps

module col_disc #(
    // strobe to out, the datasheet's worst decision time (slow_cold) rounded up to 0.1 ns
    parameter real T_DECIDE_NS = 9.2
) (
`ifdef USE_POWER_PINS
    inout vdd,
    inout vss,
`endif
    input real vin,
    input real vref1,
    input real vref2,
    input real ibias,
    input rd,
    input calib,
    input latch,
    input pd,
    output out
);

`ifdef USE_POWER_PINS
    wire powered = (vdd === 1'b1) && (vss === 1'b0);
`else
    wire powered = 1'b1;
`endif

    real level;
    reg hit;
    reg held = 1'b0;

    // While pd is high the top plates are held at vref1, so a release after rd stores the level
    // present at the release, without the offsets.
    always @(negedge rd or negedge pd)
        level = vin;

    always @(posedge latch) begin
        hit = (vin - level) > (vref2 - vref1);
        #(T_DECIDE_NS);
        if (pd === 1'b0)
            held = hit;
    end

    always @(posedge pd)
        held = 1'b0;

    assign out = !powered ? 1'bx : pd ? 1'b0 : held;

endmodule
