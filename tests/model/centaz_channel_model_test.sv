// =================================================================================================
// centaz_channel_model_test.sv  Known answers and draws of the channel model
// =================================================================================================

`timescale 1ns / 1ps

module centaz_channel_model_test;

    localparam integer DRAWS = 100000;

    logic clk = 1'b0;
    real  inp = 0.0;
    real  inn = 0.0;
    logic out_nominal, out_clamped, out_slow, out_first, out_second, out_other;
    logic outb_nominal, outb_clamped, outb_slow, outb_first, outb_second, outb_other;

    // ---------------------------------------------------------------------------------------------
    // Models under test
    // ---------------------------------------------------------------------------------------------

    centaz_channel_model #(.GAIN(20.0), .T0_NS(2.0), .TAU_NS(0.13), .VSW_V(1.8), .VFLOOR_V(1.0e-9),
                           .WINDOW_NS(22.0))
        nominal (.inp(inp), .inn(inn), .clk(clk), .out(out_nominal), .outb(outb_nominal));

    centaz_channel_model #(.GAIN(20.0), .T0_NS(0.1), .TAU_NS(0.13), .VSW_V(1.8))
        clamped (.inp(inp), .inn(inn), .clk(clk), .out(out_clamped), .outb(outb_clamped));

    centaz_channel_model #(.GAIN(20.0), .T0_NS(2.0), .TAU_NS(0.13), .VSW_V(1.8), .WINDOW_NS(1.0))
        slow (.inp(inp), .inn(inn), .clk(clk), .out(out_slow), .outb(outb_slow));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(7))
        first (.inp(inp), .inn(inn), .clk(clk), .out(out_first), .outb(outb_first));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(7))
        second (.inp(inp), .inn(inn), .clk(clk), .out(out_second), .outb(outb_second));

    centaz_channel_model #(.SIGMA_V(1.0e-3), .SEED(8))
        other (.inp(inp), .inn(inn), .clk(clk), .out(out_other), .outb(outb_other));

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

    always @(posedge out_nominal) rise_time = $realtime;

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
        $finish;
    end

endmodule
