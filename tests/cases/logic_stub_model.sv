`timescale 1ns/1ps

// An ideal stand-in for rtl/lugsca_model.sv with the same ports, plusargs and swap net. The logic
// bench's tests copy it and change one line to make the faults that the bench must catch.
module lugsca_model (
    input  real  vinp, vinn,
    output real  voutp, voutn,
    input  real  vcm,
    input  logic phi1, phi2,
    input  logic gain,
    input  logic chop,
    input  logic rst_n,
    output logic range,
    output logic ready,
    output logic sign,
    input  real  vdd, vss
);

    localparam real gain_scale = 1.0;
    localparam real output_offset = 0.0;
    localparam real gain_error = 2.0e-4;
    localparam real tau_ns = 12.0;
    localparam real step_ns = 0.5;
    localparam real swing_low = 0.35;
    localparam real swing_high = 1.45;
    localparam integer noise_uv = 1000;

    logic preset;
    logic swap;
    real sampled;
    real target;
    real difference;
    integer noise_on;
    integer seed;

    gain_ctrl control (
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .x8(range), .ready(ready), .preset(preset), .swap(swap), .sign(sign)
    );

    initial begin
        noise_on = 1;
        seed = 1;
        void'($value$plusargs("model_noise=%d", noise_on));
        void'($value$plusargs("model_seed=%d", seed));
        sampled = 0.0;
        target = 0.0;
        difference = 0.0;
    end

    always @(negedge phi1) sampled = swap ? vinn - vinp : vinp - vinn;

    always @(posedge phi2) begin
        target = (range ? 8.0 : 2.0) * gain_scale * (1.0 - gain_error) * sampled + output_offset;
        if (noise_on != 0) target = target + $dist_normal(seed, 0, noise_uv) * 1.0e-6;
    end

    function automatic real clip(input real level);
        return level > swing_high ? swing_high : level < swing_low ? swing_low : level;
    endfunction

    task automatic update_outputs;
        if (preset !== 1'b0 || phi1 !== 1'b0)
            difference = 0.0;
        else if (phi2 === 1'b1)
            difference = target + (difference - target) * $exp(-step_ns / tau_ns);
        voutp = clip(vcm + difference / 2.0);
        voutn = clip(vcm - difference / 2.0);
    endtask

    always @(preset or phi1 or phi2 or vcm) update_outputs();

    always begin
        #(step_ns);
        update_outputs();
    end

endmodule
