// Channel model for the sequencer's testbench
`timescale 1ns / 1ps

module channel_model #(
    real OUT_IDLE = 1.25,         // V, OUT with no light
    real ZT = 4500.0,             // Ohm, mid-band transimpedance with the AGC idle
    real STEP = 10.0e-6,          // A, injected into IN while INJ_EN is high
    real TAU_CHANNEL = 50.0,      // ns, OUT's settling after the step
    real TAU_TOUT = 200.0,        // ns, 10 kOhm into the tester's 20 pF
    real DRIFT = 0.02,            // V/us, a free AGC winding up on the integrator's offset
    real VCTL_CEILING = 1.75,     // V
    real TAU_HOLD = 10.0,         // ns, the hold switch clamping VCTL
    real VCTL_IDLE = 0.03,        // V
    real VCTL_ONSET = 0.6,        // V, where the shunts start to lower the gain
    real VCTL_SLOPE = 0.2         // V for a factor e of gain above the onset
) (
    input logic INJ_EN,
    input logic AGC_HOLD,
    output real out,
    output real tout,
    output real vctl
);

    localparam real STEP_NS = 1.0;

    // A free AGC winds up at a fixed rate, as the integrator's offset can make it do with no
    // light, so that a read taken without the hold shows a gain that moves.

    real gain;
    real target;

    initial begin
        out = OUT_IDLE;
        tout = OUT_IDLE;
        vctl = VCTL_IDLE;
    end

    // step the model every nanosecond
    always #(STEP_NS) begin
        if (AGC_HOLD === 1'b1) vctl = vctl * $exp(-STEP_NS / TAU_HOLD);
        else vctl = vctl + DRIFT * STEP_NS / 1000.0;
        if (vctl > VCTL_CEILING) vctl = VCTL_CEILING;

        gain = ZT;
        if (vctl > VCTL_ONSET) gain = ZT * $exp(-(vctl - VCTL_ONSET) / VCTL_SLOPE);

        target = OUT_IDLE - (INJ_EN === 1'b1 ? gain * STEP : 0.0);
        out = target + (out - target) * $exp(-STEP_NS / TAU_CHANNEL);
        tout = out + (tout - out) * $exp(-STEP_NS / TAU_TOUT);
    end

endmodule
