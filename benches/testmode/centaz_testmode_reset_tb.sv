// =================================================================================================
// centaz_testmode_reset_tb.sv  Unknown output bits of the test mode under reset
// =================================================================================================

`timescale 1ns / 1ps

module centaz_testmode_reset_tb;

    localparam int CODE_BITS = 12;

    // ---------------------------------------------------------------------------------------------
    // Logic under test
    // ---------------------------------------------------------------------------------------------

    logic                        phi1  = 1'b0;
    logic                        rst_n = 1'b1;
    logic                        start = 1'b0;
    logic                        out   = 1'b0;
    logic [4:0]                  addr  = 5'd0;
    logic                        chop_mode = 1'b0;
    logic signed [CODE_BITS-1:0] code;
    logic                        busy, done, range_flag, start_flag, chop, dout;
    logic [15:0]                 rdata;

    centaz_testmode dut (
        .phi1       (phi1),
        .rst_n      (rst_n),
        .start      (start),
        .chop_mode  (chop_mode),
        .out        (out),
        .addr       (addr),
        .code       (code),
        .busy       (busy),
        .done       (done),
        .range_flag (range_flag),
        .start_flag (start_flag),
        .chop       (chop),
        .dout       (dout),
        .rdata      (rdata)
    );

    // ---------------------------------------------------------------------------------------------
    // Bit count
    // ---------------------------------------------------------------------------------------------

    function automatic int unknown_bits(input logic [15:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Reset alone, no phi1 edge
    // ---------------------------------------------------------------------------------------------

    int unknowns = 0;

    initial begin
        #10 rst_n = 1'b0;
        #10;

        unknowns += unknown_bits(16'(code), CODE_BITS);
        unknowns += unknown_bits({15'd0, busy}, 1);
        unknowns += unknown_bits({15'd0, done}, 1);
        unknowns += unknown_bits({15'd0, range_flag}, 1);
        unknowns += unknown_bits({15'd0, start_flag}, 1);
        unknowns += unknown_bits({15'd0, chop}, 1);
        unknowns += unknown_bits({15'd0, dout}, 1);

        for (int a = 0; a < 32; a++) begin
            addr = 5'(a);
            #1;
            if (unknown_bits(rdata, 16) != 0)
                $display("register %0d reads %b", a, rdata);
            unknowns += unknown_bits(rdata, 16);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
