// =================================================================================================
// centaz_channel_model_test.sv  Known answers and draws of the channel model
// =================================================================================================

`timescale 1ns / 1ps

module centaz_channel_model_test;

    localparam integer DRAWS = 100000;

    // Flicker records: each spectrum bin is averaged over SEGMENTS Hann-windowed segments and over
    // the bins at 0.8, 1.0 and 1.2 times the checked frequency, which lie two bins apart and so are
    // close to independent. The averaged power then spreads by about 1/sqrt(3 * 120), 5.3%, and
    // the density by half that, 2.6%, so the 20% bound is more than three spreads of the power.
    localparam real    FLICKER_V = 26.0e-9;
    localparam integer SEGMENTS  = 120;
    localparam integer POINTS    = 1000;
    localparam integer BINS      = 3;
    localparam real    PI        = 3.14159265358979;

    logic clk  = 1'b0;
    logic chop = 1'b0;
    logic idle = 1'b0;
    real  inp  = 0.0;
    real  inn  = 0.0;
    logic out_nominal, out_clamped, out_slow, out_first, out_second, out_other, out_chopped, out_flicker;
    logic outb_nominal, outb_clamped, outb_slow, outb_first, outb_second, outb_other, outb_chopped, outb_flicker;

    // ---------------------------------------------------------------------------------------------
    // Models under test
    // ---------------------------------------------------------------------------------------------

    centaz_channel_model #(.GAIN(20.0), .T0_NS(2.0), .TAU_NS(0.13), .VSW_V(1.8), .VFLOOR_V(1.0e-9),
                           .WINDOW_NS(22.0))
        nominal (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_nominal), .outb(outb_nominal));

    centaz_channel_model #(.GAIN(20.0), .T0_NS(0.1), .TAU_NS(0.13), .VSW_V(1.8))
        clamped (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_clamped), .outb(outb_clamped));

    centaz_channel_model #(.GAIN(20.0), .T0_NS(2.0), .TAU_NS(0.13), .VSW_V(1.8), .WINDOW_NS(1.0))
        slow (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_slow), .outb(outb_slow));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(7))
        first (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_first), .outb(outb_first));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(7))
        second (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_second), .outb(outb_second));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(8))
        other (.inp(inp), .inn(inn), .clk(clk), .chop(1'b0), .out(out_other), .outb(outb_other));

    // A residual of +0.2 mV, which chopping moves to the other side of the input
    centaz_channel_model #(.OFFSET_V(0.2e-3))
        chopped (.inp(inp), .inn(inn), .clk(clk), .chop(chop), .out(out_chopped), .outb(outb_chopped));

    // Never clocked: its flicker sections are stepped directly
    centaz_channel_model #(.FLICKER_V(FLICKER_V), .FLICKER_SEED(11))
        flickering (.inp(inp), .inn(inn), .clk(idle), .chop(1'b0), .out(out_flicker), .outb(outb_flicker));

    // An integer draw, as $dist_normal gives with a unit sigma, which the statistics must reject
    integer integer_seed = 3;
    function automatic real integer_normal();
        return $dist_normal(integer_seed, 0, 1);
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------------------------

    integer k;
    integer rising;
    integer negative;
    integer differ_same;
    integer differ_other;
    integer above_half;
    integer near_zero;
    integer integer_above_half;
    integer integer_near_zero;
    real    level;
    real    previous;
    real    present;
    real    draw;
    real    edge_time;
    real    rise_time;
    real    frequency;
    real    ratio;
    real    lowest;
    real    highest;

    always @(posedge out_nominal) rise_time = $realtime;

    // ---------------------------------------------------------------------------------------------
    // Flicker spectrum
    // ---------------------------------------------------------------------------------------------

    real window [0:POINTS-1];
    real cosine [0:BINS-1][0:POINTS-1];
    real sine   [0:BINS-1][0:POINTS-1];
    real window_power;

    initial begin
        window_power = 0.0;
        for (int n = 0; n < POINTS; n++) begin
            window[n] = 0.5 - 0.5 * $cos(2.0 * PI * n / POINTS);
            window_power += window[n] ** 2;
            for (int b = 0; b < BINS; b++) begin
                cosine[b][n] = $cos(2.0 * PI * (8 + 2 * b) * n / POINTS);
                sine[b][n]   = $sin(2.0 * PI * (8 + 2 * b) * n / POINTS);
            end
        end
    end

    function automatic real line_density(input real frequency_hz);
        return FLICKER_V * $sqrt(1.0e3 / frequency_hz);
    endfunction

    // Averaged one-sided power over the line's, at bins 8, 10 and 12 of a segment of POINTS steps
    // of step_s, so that bin 10 is the checked frequency
    function automatic real drawn_ratio(input real step_s);
        real power [0:BINS-1];
        real real_part [0:BINS-1];
        real imaginary [0:BINS-1];
        real sample;
        real ratio;
        real frequency;
        for (int b = 0; b < BINS; b++) power[b] = 0.0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            for (int b = 0; b < BINS; b++) begin
                real_part[b] = 0.0;
                imaginary[b] = 0.0;
            end
            for (int n = 0; n < POINTS; n++) begin
                sample = window[n] * flickering.flicker_step(step_s);
                for (int b = 0; b < BINS; b++) begin
                    real_part[b] += sample * cosine[b][n];
                    imaginary[b] += sample * sine[b][n];
                end
            end
            for (int b = 0; b < BINS; b++)
                power[b] += 2.0 * step_s * (real_part[b] ** 2 + imaginary[b] ** 2) / window_power;
        end
        ratio = 0.0;
        for (int b = 0; b < BINS; b++) begin
            frequency = (8 + 2 * b) / (POINTS * step_s);
            ratio += power[b] / SEGMENTS / line_density(frequency) ** 2 / BINS;
        end
        return ratio;
    endfunction

    initial begin

        // known answers
        $display("delay_zero_ns = %0.9f", nominal.delay_ns(0.0));
        $display("delay_pico_ns = %0.9f", nominal.delay_ns(1.0e-12));
        $display("delay_large_ns = %0.9f", nominal.delay_ns(100.0e-3));
        $display("delay_large_negative_ns = %0.9f", nominal.delay_ns(-100.0e-3));
        $display("clamped_delay_ns = %0.9f", clamped.delay_ns(1.0));

        // never negative, never rising with |v|
        rising = 0;
        negative = 0;
        previous = nominal.delay_ns(1.0e-15);
        for (k = 1; k <= 160; k = k + 1) begin
            level = 1.0e-15 * (10.0 ** (k / 10.0));
            present = nominal.delay_ns(level);
            if (present > previous) rising = rising + 1;
            if (present < 0.0 || clamped.delay_ns(level) < 0.0) negative = negative + 1;
            previous = present;
        end
        $display("rising_steps = %0d", rising);
        $display("negative_delays = %0d", negative);

        // decision and its timing at +1 mV
        inp = 1.0e-3;
        #10 clk = 1'b1;
        edge_time = $realtime;
        #25 clk = 1'b0;
        $display("decision_positive = %0d", out_nominal);
        $display("decision_delay_ns = %0.6f", rise_time - edge_time);
        $display("slow_held = %0d", out_slow);
        inp = -1.0e-3;
        #10 clk = 1'b1;
        #25 clk = 1'b0;
        $display("decision_negative = %0d", out_nominal);

        // chop crosses the input ahead of the residual: +1 mV inverts, +0.1 mV does not
        inp = 1.0e-3;
        #10 clk = 1'b1;
        #25 clk = 1'b0;
        $display("chop_low_large = %0d", out_chopped);
        chop = 1'b1;
        #10 clk = 1'b1;
        #25 clk = 1'b0;
        $display("chop_high_large = %0d", out_chopped);
        inp = 0.1e-3;
        chop = 1'b0;
        #10 clk = 1'b1;
        #25 clk = 1'b0;
        $display("chop_low_small = %0d", out_chopped);
        chop = 1'b1;
        #10 clk = 1'b1;
        #25 clk = 1'b0;
        $display("chop_high_small = %0d", out_chopped);
        chop = 1'b0;

        // repeatable sequence under a seed
        inp = 0.0;
        differ_same = 0;
        differ_other = 0;
        for (k = 0; k < 2000; k = k + 1) begin
            #10 clk = 1'b1;
            #25 clk = 1'b0;
            if (out_first !== out_second) differ_same = differ_same + 1;
            if (out_first !== out_other) differ_other = differ_other + 1;
        end
        $display("same_seed_differences = %0d", differ_same);
        $display("other_seed_differences = %0d", differ_other);

        // the model's draw and an integer draw over the same count
        above_half = 0;
        near_zero = 0;
        integer_above_half = 0;
        integer_near_zero = 0;
        for (k = 0; k < DRAWS; k = k + 1) begin
            draw = nominal.normal();
            if (draw > 0.5) above_half = above_half + 1;
            if (draw < 0.1 && draw > -0.1) near_zero = near_zero + 1;
            draw = integer_normal();
            if (draw > 0.5) integer_above_half = integer_above_half + 1;
            if (draw < 0.1 && draw > -0.1) integer_near_zero = integer_near_zero + 1;
        end
        $display("draws = %0d", DRAWS);
        $display("above_half = %0d", above_half);
        $display("near_zero = %0d", near_zero);
        $display("integer_above_half = %0d", integer_above_half);
        $display("integer_near_zero = %0d", integer_near_zero);

        // flicker density from the sections' parameters, 40 points a decade over 10 Hz to 10 kHz
        lowest = 1.0e9;
        highest = 0.0;
        for (k = 0; k <= 120; k = k + 1) begin
            frequency = 10.0 * (10.0 ** (k / 40.0));
            ratio = flickering.flicker_density(frequency) / line_density(frequency);
            if (ratio < lowest) lowest = ratio;
            if (ratio > highest) highest = ratio;
        end
        $display("flicker_line_lowest = %0.6f", lowest);
        $display("flicker_line_highest = %0.6f", highest);

        // drawn record, 10 us steps for 1 kHz and 1 us steps for 10 kHz, so that the sections
        // above each step's Nyquist frequency alias little
        $display("flicker_segments = %0d", SEGMENTS);
        $display("flicker_drawn_1k = %0.6f", $sqrt(drawn_ratio(10.0e-6)));
        $display("flicker_drawn_10k = %0.6f", $sqrt(drawn_ratio(1.0e-6)));
        $finish;
    end

endmodule
