// =================================================================================================
// search_tb.sv  Test-mode search on the channel model
// =================================================================================================

`timescale 1ns / 1ps

module search_tb;

    parameter real    OFFSET_V = 0.0;
    parameter real    SIGMA_V  = 50.0e-6;
    parameter real    GAIN     = 20.0;
    parameter real    T0_NS    = 2.0;
    parameter real    TAU_NS   = 0.13;
    parameter real    VSW_V    = 1.8;
    parameter real    LSB_V    = 50.0e-6 / 16.0;
    parameter integer SEED     = 1;
    parameter integer LIMIT    = 400000;

    // ---------------------------------------------------------------------------------------------
    // Phases of one 200 ns period
    // ---------------------------------------------------------------------------------------------

    logic phi1 = 1'b0;
    logic clk  = 1'b0;
    always begin
        phi1 = 1'b1; #90;
        phi1 = 1'b0; #85;
        clk  = 1'b1; #23;
        clk  = 1'b0; #2;
    end

    // ---------------------------------------------------------------------------------------------
    // Source, model and logic
    // ---------------------------------------------------------------------------------------------

    logic               rst_n = 1'b0;
    logic               start = 1'b0;
    logic [3:0]         addr  = 4'd0;
    logic signed [11:0] code;
    logic               out, outb, busy, done, range_flag, start_flag;
    logic [15:0]        rdata;
    real                inp, inn;

    assign inp = code * LSB_V;
    assign inn = 0.0;

    centaz_channel_model #(
        .OFFSET_V (OFFSET_V),
        .SIGMA_V  (SIGMA_V),
        .GAIN     (GAIN),
        .T0_NS    (T0_NS),
        .TAU_NS   (TAU_NS),
        .VSW_V    (VSW_V),
        .SEED     (SEED)
    ) channel (
        .inp (inp), .inn (inn), .clk (clk), .out (out), .outb (outb)
    );

    centaz_testmode logic_under_test (
        .phi1 (phi1), .rst_n (rst_n), .start (start), .out (out), .addr (addr),
        .code (code), .busy (busy), .done (done), .range_flag (range_flag),
        .start_flag (start_flag), .rdata (rdata)
    );

    // Every counted step, for the datasheet's curve of count against code
    always @(posedge phi1)
        if (logic_under_test.busy && logic_under_test.window_end)
            $display("step %0d %0d", code, logic_under_test.total);

    // ---------------------------------------------------------------------------------------------
    // Search and register read
    // ---------------------------------------------------------------------------------------------

    integer cycles;

    task automatic read_pair(input string name, input logic [3:0] first);
        addr = first;
        #1 $display("%s_code = %0d", name, $signed(rdata));
        addr = first + 4'd1;
        #1 $display("%s_count = %0d", name, rdata);
    endtask
    initial begin
        #300 rst_n = 1'b1;
        @(negedge phi1) start = 1'b1;
        @(negedge phi1) start = 1'b0;

        cycles = 0;
        while (!done && cycles < LIMIT) begin
            @(negedge phi1);
            cycles = cycles + 1;
        end
        $display("cycles = %0d", cycles);
        if (!done)
            $display("search did not finish");

        addr = 4'd0;
        #1 $display("status = %0d", rdata);
        read_pair("below_50", 4'd2);
        read_pair("above_50", 4'd4);
        read_pair("below_84", 4'd6);
        read_pair("above_84", 4'd8);

        // the model's own delay at the delay bench's input, both signs
        $display("model_delay_ns = %0.6f",
                 (channel.delay_ns(1.0e-3 + OFFSET_V) + channel.delay_ns(-1.0e-3 + OFFSET_V)) / 2.0);
        $finish;
    end

endmodule
