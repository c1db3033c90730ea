// =================================================================================================
// centaz_channel_model.sv  Real-number model of the comparator channel
// =================================================================================================

`timescale 1ns / 1ps

module centaz_channel_model #(
    parameter real    OFFSET_V     = 0.0,
    parameter real    SIGMA_V      = 0.0,
    parameter real    FLICKER_V    = 0.0,
    parameter real    GAIN         = 20.0,
    parameter real    T0_NS        = 2.0,
    parameter real    TAU_NS       = 0.13,
    parameter real    VSW_V        = 1.8,
    parameter real    VFLOOR_V     = 1.0e-9,
    parameter real    WINDOW_NS    = 22.0,
    parameter integer SEED         = 1,
    parameter integer FLICKER_SEED = 2
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic chop,
    output logic out,
    output logic outb
);

    integer seed         = SEED;
    integer flicker_seed = FLICKER_SEED;

    // ---------------------------------------------------------------------------------------------
    // Noise draw
    // ---------------------------------------------------------------------------------------------

    // Icarus's $dist_normal returns an integer, so it draws in millionths and is scaled back.
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real flicker_normal();
        return $dist_normal(flicker_seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Low-frequency noise
    // ---------------------------------------------------------------------------------------------

    // FLICKER_V is the input-referred density at 1 kHz of the gain stage and latch alone. The
    // preamplifier's own flicker is removed by auto-zero and has no term here.
    localparam integer SECTIONS     = 6;
    localparam real    LOWEST_HZ    = 1.0;
    localparam real    REFERENCE_HZ = 1.0e3;
    localparam real    PI           = 3.14159265358979;

    // One first-order section a decade from 1 Hz to 100 kHz. Sections of equal variance spaced a
    // decade apart sum to a 1/f density, within about 3% over the decades between the outer
    // corners, when each holds the 1/f power of one decade, FLICKER_V^2 * 1 kHz * ln(10).
    localparam real SECTION_SIGMA_V = FLICKER_V * $sqrt(REFERENCE_HZ * $ln(10.0));

    real    section_v [0:SECTIONS-1];
    real    last_ns;
    logic   flicker_started = 1'b0;

    function automatic real corner_hz(input integer k);
        return LOWEST_HZ * (10.0 ** k);
    endfunction

    // One-sided density in V/rtHz of the sum of the sections, from their parameters
    function automatic real flicker_density(input real frequency_hz);
        real power;
        integer k;
        power = 0.0;
        for (k = 0; k < SECTIONS; k = k + 1)
            power = power + 2.0 * SECTION_SIGMA_V ** 2 / (PI * corner_hz(k))
                            / (1.0 + (frequency_hz / corner_hz(k)) ** 2);
        return $sqrt(power);
    endfunction

    // Each section is advanced exactly over the real time since the last call, so the process
    // holds its spectrum at any decision rate. The first call draws each section from its steady
    // spread. The decays are kept while the step repeats, as it does at a fixed clock.
    real decay [0:SECTIONS-1];
    real spread [0:SECTIONS-1];
    real decay_step_s = -1.0;

    function automatic real flicker_step(input real elapsed_s);
        real sum;
        integer k;
        if (elapsed_s != decay_step_s) begin
            for (k = 0; k < SECTIONS; k = k + 1) begin
                decay[k]  = $exp(-2.0 * PI * corner_hz(k) * elapsed_s);
                spread[k] = SECTION_SIGMA_V * $sqrt(1.0 - decay[k] ** 2);
            end
            decay_step_s = elapsed_s;
        end
        sum = 0.0;
        for (k = 0; k < SECTIONS; k = k + 1) begin
            if (flicker_started)
                section_v[k] = decay[k] * section_v[k] + spread[k] * flicker_normal();
            else
                section_v[k] = SECTION_SIGMA_V * flicker_normal();
            sum = sum + section_v[k];
        end
        flicker_started = 1'b1;
        return sum;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Latch delay
    // ---------------------------------------------------------------------------------------------

    // The floor keeps the delay finite at zero input, and the clamp keeps it from going negative
    // at large overdrive.
    function automatic real delay_ns(input real v);
        real magnitude;
        real delay;
        magnitude = (v < 0.0) ? -v : v;
        if (magnitude < VFLOOR_V)
            magnitude = VFLOOR_V;
        delay = T0_NS + TAU_NS * $ln(VSW_V / (GAIN * magnitude));
        return (delay < 0.0) ? 0.0 : delay;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Decision
    // ---------------------------------------------------------------------------------------------

    real v;
    real presented;
    real flicker;
    real delay;

    initial out = 1'b0;
    assign outb = ~out;

    // With chop high the sampler crosses the inputs, and out stays the raw decision, so the
    // residual offset and noise are removed only by the logic's demodulation. An unconnected chop
    // reads as low. A decision slower than the clk window leaves the SR latch holding its
    // previous value.
    always @(posedge clk) begin
        presented = (chop === 1'b1) ? (inn - inp) : (inp - inn);
        flicker   = 0.0;
        if (FLICKER_V > 0.0) begin
            flicker = flicker_step(($realtime - last_ns) * 1.0e-9);
            last_ns = $realtime;
        end
        v     = presented + OFFSET_V + SIGMA_V * normal() + flicker;
        delay = delay_ns(v);
        if (delay <= WINDOW_NS)
            out <= #(delay) (v > 0.0);
    end

endmodule
