// =================================================================================================
// centaz_channel_model.sv  Real-number model of the comparator channel
// =================================================================================================

`timescale 1ns / 1ps

module centaz_channel_model #(
    parameter real    OFFSET_V  = 0.0,
    parameter real    SIGMA_V   = 0.0,
    parameter real    GAIN      = 20.0,
    parameter real    T0_NS     = 2.0,
    parameter real    TAU_NS    = 0.13,
    parameter real    VSW_V     = 1.8,
    parameter real    VFLOOR_V  = 1.0e-9,
    parameter real    WINDOW_NS = 22.0,
    parameter integer SEED      = 1
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    output logic out,
    output logic outb
);

    integer seed = SEED;

    // ---------------------------------------------------------------------------------------------
    // Noise draw
    // ---------------------------------------------------------------------------------------------

    // Icarus's $dist_normal returns an integer, so it draws in millionths and is scaled back.
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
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
    real delay;

    initial out = 1'b0;
    assign outb = ~out;

    // A decision slower than the clk window leaves the SR latch holding its previous value.
    always @(posedge clk) begin
        v     = (inp - inn) + OFFSET_V + SIGMA_V * normal();
        delay = delay_ns(v);
        if (delay <= WINDOW_NS)
            out <= #(delay) (v > 0.0);
    end

endmodule
