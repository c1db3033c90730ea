// =================================================================================================
// centaz_testmode_cosim_chop.sv  Test-mode logic with chop mode for d_cosim
// =================================================================================================

// Keep a timescale here. With none in the design, Icarus under d_cosim runs but passes no
// events, and the code stays at 0.
`timescale 1ns / 1ps

module centaz_testmode_cosim_chop (
    input  logic [9:0]  from_bench,
    output logic [30:0] to_bench
);

    // ---------------------------------------------------------------------------------------------
    // Port order
    // ---------------------------------------------------------------------------------------------

    // One vector each way keeps the order of the nodes on the d_cosim instance plain: bit 0 of
    // each vector is the last node in its list. Icarus under d_cosim hangs at the first time
    // step with more than 32 outputs, so the flags are read from the status register instead.
    logic        phi1, rst_n, start, chop_mode, out;
    logic [4:0]  addr;
    logic [11:0] code;
    logic [15:0] rdata;
    logic        busy, done, chop;

    assign {chop_mode, addr, out, start, rst_n, phi1} = from_bench;
    assign to_bench = {chop, code, rdata, done, busy};

    // ---------------------------------------------------------------------------------------------
    // Logic
    // ---------------------------------------------------------------------------------------------

    // Four decisions a code, two a chop state, from 0.3 mV below zero (about 5 sigma of the
    // residual) in coarse steps of 75 uV and fine steps of 25 uV
    centaz_testmode #(
        .CODE_BITS   (12),
        .WINDOW      (4),
        .START_CODE  (-12),
        .COARSE_STEP (3),
        .FINE_STEP   (1)
    ) testmode (
        .phi1       (phi1),
        .rst_n      (rst_n),
        .start      (start),
        .chop_mode  (chop_mode),
        .out        (out),
        .addr       (addr),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .range_flag (),
        .start_flag (),
        .chop       (chop),
        .dout       (),
        .rdata      (rdata)
    );

endmodule
