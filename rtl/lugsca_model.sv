`timescale 1ns / 1ps

module lugsca_model (
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn,
    input  real  vcm,
    input  logic phi1,
    input  logic phi2,
    input  logic gain,
    input  logic chop,
    input  logic rst_n,
    output logic range,
    output logic ready,
    output logic sign,
    input  real  vdd,
    input  real  vss
);

    // typical parameters, from the model bench's block runs at tt on the extracted cells; a
    // parameter file named by +model_params replaces every one of them
    real gain_db            = 108.68;   // ota dc gain at zero differential output
    real fall_a2            = -0.02453; // gain fall with output swing, 1/V^2
    real fall_a4            = 0.4513;   // and 1/V^4
    real tau1_ns            = 7.870;    // closed-loop dominant pole
    real tau2_ns            = 0.06990;  // closed-loop second pole
    real slew_v_per_us      = 90.44;    // differential output slew rate
    real noise_sampling_uv  = 52.66;    // input-referred at x8, rms, phase 1 through a silent 1 kohm tap
    real noise_amplifying_uv = 68.72;   // input-referred at x8, rms, phase 2, flicker included
    real swing_v            = 1.549;    // differential output where the ota's gain falls to 40 dB
    real flicker_nv_1k      = 152.2;    // phase 2 flicker at 1 kHz, input-referred at x8, nV/rtHz

    // ota input offset, from +model_offset_uv only
    real offset_v = 0.0;

    // capacitors of the sampling network, in fF
    localparam real UNIT_FF = 300.0;
    localparam real SAMPLING_FF = 8.0 * UNIT_FF;
    localparam real FEEDBACK_FF = UNIT_FF;
    localparam real SUMMING_PARASITIC_FF = 300.0;
    localparam real BETA = FEEDBACK_FF / (SAMPLING_FF + FEEDBACK_FF + SUMMING_PARASITIC_FF);

    // phase 2 is integrated in steps of STEP_NS until the output lies within SETTLED_V of its target
    localparam real STEP_NS = 0.5;
    localparam real SETTLED_V = 1e-7;

    // flicker noise, one first-order process per half decade from 10 Hz to 1 MHz, stepped once a
    // conversion at the 2 MHz rate; the noise bench integrates from NOISE_LOW_HZ
    localparam integer FLICKER_POLES = 10;
    localparam real FLICKER_LOW_HZ = 10.0;
    localparam real FLICKER_TOP_HZ = 1.0e6;
    localparam real NOISE_LOW_HZ = 1.0e3;
    localparam real CONVERSION_NS = 500.0;
    localparam real PI = 3.14159265358979;

    logic preset;
    logic swap;
    logic noise_on;
    integer seed;
    integer flicker_seed;

    real a0;
    real charge;     // sampled charge over the feedback unit, as an output voltage
    real target;
    real first;      // output of the dominant pole, which slews
    real output_d;   // differential output, after the second pole
    real white_uv;   // phase 2's noise above the flicker's band
    real flicker_pole [0:FLICKER_POLES-1];
    real flicker_state [0:FLICKER_POLES-1];
    real flicker_step_rms;

    gain_ctrl control (
        .phi1  (phi1),
        .phi2  (phi2),
        .gain  (gain),
        .chop  (chop),
        .rst_n (rst_n),
        .x8    (range),
        .ready (ready),
        .preset(preset),
        .swap  (swap),
        .sign  (sign)
    );

    // parameters
    initial begin : parameters
        reg [8*256-1:0] path;
        reg [8*32-1:0] name;
        real value, offset_uv, flicker_k, ratio, corner;
        integer file, count, seen, pole;

        noise_on = 1'b1;
        seed = 1;
        if ($test$plusargs("model_noise=0")) noise_on = 1'b0;
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        if ($value$plusargs("model_offset_uv=%f", offset_uv)) offset_v = offset_uv * 1.0e-6;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "lugsca_model: cannot open %0s", path);
            seen = 0;
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "lugsca_model: unreadable line in %0s", path);
                case (name)
                    "gain_db":             begin gain_db = value;             seen = seen | 1;   end
                    "fall_a2":             begin fall_a2 = value;             seen = seen | 2;   end
                    "fall_a4":             begin fall_a4 = value;             seen = seen | 4;   end
                    "tau1_ns":             begin tau1_ns = value;             seen = seen | 8;   end
                    "tau2_ns":             begin tau2_ns = value;             seen = seen | 16;  end
                    "slew_v_per_us":       begin slew_v_per_us = value;       seen = seen | 32;  end
                    "noise_sampling_uv":   begin noise_sampling_uv = value;   seen = seen | 64;  end
                    "noise_amplifying_uv": begin noise_amplifying_uv = value; seen = seen | 128; end
                    "swing_v":             begin swing_v = value;             seen = seen | 256; end
                    "flicker_nv_1k":       begin flicker_nv_1k = value;       seen = seen | 512; end
                    default: $fatal(1, "lugsca_model: unknown parameter %0s", name);
                endcase
            end
            $fclose(file);
            if (seen != 1023) $fatal(1, "lugsca_model: %0s lacks parameters (mask %0d)", path, seen);
        end

        if (tau1_ns <= 0.0 || tau2_ns <= 0.0 || slew_v_per_us <= 0.0 || gain_db <= 0.0 || swing_v <= 0.0
            || flicker_nv_1k < 0.0)
            $fatal(1, "lugsca_model: parameters out of range");
        a0 = 10.0 ** (gain_db / 20.0);

        // flicker K / f with K = density^2 * 1 kHz, as a sum of first-order processes whose
        // corners fc are spaced by r = sqrt(10):
        //   sum of s^2 (2 / (pi fc)) / (1 + (f / fc)^2)  =  (s^2 / ln r) / f,  so s^2 = K ln r
        // The noise bench's total holds the flicker from 1 kHz up as if it were white, so the
        // white draw keeps what the processes do not cover above 1 kHz:
        //   white^2 = noise_amplifying^2 - K ln(FLICKER_TOP_HZ / NOISE_LOW_HZ)
        flicker_k = (flicker_nv_1k * 1.0e-9) ** 2 * NOISE_LOW_HZ;
        ratio = (FLICKER_TOP_HZ / FLICKER_LOW_HZ) ** (1.0 / FLICKER_POLES);
        flicker_step_rms = $sqrt(flicker_k * $ln(ratio));
        value = (noise_amplifying_uv * 1.0e-6) ** 2 - flicker_k * $ln(FLICKER_TOP_HZ / NOISE_LOW_HZ);
        if (value < 0.0)
            $fatal(1, "lugsca_model: flicker of %0.1f nV at 1 kHz exceeds phase 2's %0.1f uV",
                   flicker_nv_1k, noise_amplifying_uv);
        white_uv = 1.0e6 * $sqrt(value);

        // each process starts from its stationary spread, so that the slow ones need no run-in
        flicker_seed = seed + 7919;
        for (pole = 0; pole < FLICKER_POLES; pole = pole + 1) begin
            corner = FLICKER_LOW_HZ * ratio ** (pole + 0.5);
            flicker_pole[pole] = $exp(-2.0 * PI * corner * CONVERSION_NS * 1.0e-9);
            flicker_state[pole] = flicker_step_rms * flicker_normal();
        end
    end

    function automatic real normal();
        normal = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real flicker_normal();
        flicker_normal = $dist_normal(flicker_seed, 0, 1000000) / 1.0e6;
    endfunction

    // flicker of the conversion now in phase 2, input-referred at x8
    function automatic real flicker_step();
        integer pole;
        real sum;
        sum = 0.0;
        for (pole = 0; pole < FLICKER_POLES; pole = pole + 1) begin
            flicker_state[pole] = flicker_pole[pole] * flicker_state[pole]
                + $sqrt(1.0 - flicker_pole[pole] ** 2) * flicker_step_rms * flicker_normal();
            sum = sum + flicker_state[pole];
        end
        flicker_step = sum;
    endfunction

    // input the ota needs to hold a differential output v
    function automatic real ota_input(input real v);
        ota_input = v / a0 * (1.0 + fall_a2 * v * v + fall_a4 * v * v * v * v);
    endfunction

    function automatic real ota_input_slope(input real v);
        ota_input_slope = (1.0 + 3.0 * fall_a2 * v * v + 5.0 * fall_a4 * v * v * v * v) / a0;
    endfunction

    // charge conservation at the summing nodes in phase 2: the sampled charge ends on the
    // feedback unit, less what the ota's input holds on all the capacitance there
    //   charge = v + ota_input(v) / beta
    function automatic real settled_output(input real charge);
        real v;
        integer step;
        v = charge;
        for (step = 0; step < 6; step = step + 1)
            v = v - (v + ota_input(v) / BETA - charge) / (1.0 + ota_input_slope(v) / BETA);
        settled_output = v;
    endfunction

    // sampling at the end of phase 1, through the crossed input switches while swap is high;
    // both phases' noise reaches the output with the gain of x8 in either range, because all
    // eight units and the feedback unit take part in each. The ota's offset and flicker are
    // added in phase 2, after the crossing, so they keep their sign whatever swap is.
    always @(negedge phi1) begin
        if (!preset) begin
            charge = (range ? 8.0 : 2.0) * (swap ? vinn - vinp : vinp - vinn);
            if (noise_on)
                charge = charge + 8.0e-6 * noise_sampling_uv * normal();
        end
    end

    // amplifying phase: slewing, then the dominant pole, then the second pole. The output slews
    // while its distance from the target exceeds slew * tau1, where the dominant pole's own slope
    // would pass the slew rate.
    always @(posedge phi2) begin : amplify
        real slew, reach, distance, direction, slewing, span;
        if (!preset) begin
            if (noise_on)
                charge = charge + 8.0e-6 * white_uv * normal() + 8.0 * flicker_step();
            charge = charge + offset_v / BETA;
            target = settled_output(charge);
            if (target > swing_v) target = swing_v;
            if (target < -swing_v) target = -swing_v;
            slew = slew_v_per_us * 1.0e-3;
            reach = slew * tau1_ns;
            while (phi2 && rst_n && !preset) begin
                #(STEP_NS);
                distance = target > first ? target - first : first - target;
                direction = target > first ? 1.0 : -1.0;
                slewing = distance > reach ? (distance - reach) / slew : 0.0;
                if (slewing > STEP_NS) slewing = STEP_NS;
                span = STEP_NS - slewing;

                first = first + direction * slew * slewing;
                first = target - (target - first) * $exp(-span / tau1_ns);
                output_d = first + (output_d - first) * $exp(-STEP_NS / tau2_ns);

                if (target - output_d < SETTLED_V && output_d - target < SETTLED_V) begin
                    first = target;
                    output_d = target;
                    disable amplify;
                end
            end
        end
    end

    // output short in phase 1 and in preset
    always @(posedge phi1 or posedge preset or negedge rst_n) begin
        first = 0.0;
        output_d = 0.0;
    end

    initial begin
        first = 0.0;
        output_d = 0.0;
        charge = 0.0;
        target = 0.0;
    end

    // the outputs cannot leave the supplies
    always @(*) begin
        voutp = vcm + output_d / 2.0;
        voutn = vcm - output_d / 2.0;
        if (voutp > vdd) voutp = vdd;
        if (voutp < vss) voutp = vss;
        if (voutn > vdd) voutn = vdd;
        if (voutn < vss) voutn = vss;
    end

endmodule
