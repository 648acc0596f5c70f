// col_disc, column auto-zero discriminator, behavioural model
//
// The block stores the column line level at the end of rd and decides on the rising edge of latch.
// out goes to 1 when the line has risen above the stored level by more than vref2 - vref1, and holds
// the decision until the next strobe. While pd is high out is 0, and after a release it stays 0 until
// the first strobe. The block guarantees a decision only from the first strobe T_WAKE_NS or more after
// the release, the specification's wake-up limit. A strobe before that, or a release while latch is
// high, makes out unknown (x) until a guaranteed decision. The start of the run counts as a release.
// The phases are taken to follow the datasheet's row timing, and calib and ibias to be driven as the
// row sequencer and the bias DAC drive them; none of them is checked.

`timescale 1ns / 1ps

module col_disc #(
    // strobe to out, the datasheet's worst decision time (slow_cold) rounded up to 0.1 ns
    parameter real T_DECIDE_NS = 9.2,
    // release of pd to the first strobe whose decision is guaranteed, the specification's wake limit
    parameter real T_WAKE_NS = 300.0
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
    real released = 0.0;
    real strobe;
    reg hit;
    reg held = 1'b0;

    always @(negedge rd)
        level = vin;

    always @(negedge pd) begin
        released = $realtime;
        if (latch === 1'b1)
            held = 1'bx;
    end

    always @(posedge latch) begin
        strobe = $realtime;
        if (pd === 1'b0) begin
            if (strobe - released < T_WAKE_NS) begin
                held = 1'bx;
            end else begin
                hit = (vin - level) > (vref2 - vref1);
                #(T_DECIDE_NS);
                // a power-down since the strobe has cleared the decision
                if (pd === 1'b0 && released <= strobe)
                    held = hit;
            end
        end
    end

    always @(posedge pd)
        held = 1'b0;

    assign out = !powered ? 1'bx : pd ? 1'b0 : held;

endmodule
