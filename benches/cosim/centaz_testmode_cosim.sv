// =================================================================================================
// centaz_testmode_cosim.sv  Test-mode logic with a short window for d_cosim
// =================================================================================================

// Keep a timescale here. With none in the design, Icarus under d_cosim runs but passes no
// events, and the code stays at 0.
`timescale 1ns / 1ps

module centaz_testmode_cosim (
    input  logic [8:0]  from_bench,
    output logic [31:0] to_bench
);

    // ---------------------------------------------------------------------------------------------
    // Port order
    // ---------------------------------------------------------------------------------------------

    // One vector each way keeps the order of the nodes on the d_cosim instance plain: bit 0 of
    // each vector is the last node in its list.
    logic        phi1, rst_n, start, out;
    logic [4:0]  addr;
    logic [11:0] code;
    logic [15:0] rdata;
    logic        busy, done, range_flag, start_flag;

    assign {addr, out, start, rst_n, phi1} = from_bench;
    assign to_bench = {code, rdata, start_flag, range_flag, done, busy};

    // ---------------------------------------------------------------------------------------------
    // Logic
    // ---------------------------------------------------------------------------------------------

    // Four decisions a code in steps of 0.1 mV, starting 2 mV below the trip expected at code 10.
    // Chop mode stays off, and chop and dout are left open.
    centaz_testmode #(
        .CODE_BITS   (12),
        .WINDOW      (4),
        .START_CODE  (-10),
        .COARSE_STEP (1),
        .FINE_STEP   (1)
    ) testmode (
        .phi1       (phi1),
        .rst_n      (rst_n),
        .start      (start),
        .chop_mode  (1'b0),
        .out        (out),
        .addr       (addr),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .range_flag (range_flag),
        .start_flag (start_flag),
        .chop       (),
        .dout       (),
        .rdata      (rdata)
    );

endmodule
