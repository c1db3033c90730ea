// =================================================================================================
// search_tb.sv  Test-mode search on the channel model
// =================================================================================================

`timescale 1ns / 1ps

module search_tb;

    parameter real    OFFSET_V     = 0.0;
    parameter real    SIGMA_V      = 50.0e-6;
    parameter real    FLICKER_V    = 0.0;
    parameter real    GAIN         = 20.0;
    parameter real    T0_NS        = 2.0;
    parameter real    TAU_NS       = 0.13;
    parameter real    VSW_V        = 1.8;
    parameter real    LSB_V        = 50.0e-6 / 16.0;
    parameter integer CHOP_MODE    = 0;
    parameter integer SEED         = 1;
    parameter integer FLICKER_SEED = 2;
    parameter integer LIMIT        = 400000;

    // ---------------------------------------------------------------------------------------------
    // Phases of one 200 ns period
    // ---------------------------------------------------------------------------------------------

    localparam real PHI1_FALL_NS = 145.0;
    localparam real CLK_RISE_NS  = 175.0;
    localparam real CLK_FALL_NS  = 198.0;
    localparam real PERIOD_NS    = 200.0;

    logic phi1 = 1'b0;
    logic clk  = 1'b0;
    always begin
        phi1 = 1'b1; #(PHI1_FALL_NS);
        phi1 = 1'b0; #(CLK_RISE_NS - PHI1_FALL_NS);
        clk  = 1'b1; #(CLK_FALL_NS - CLK_RISE_NS);
        clk  = 1'b0; #(PERIOD_NS - CLK_FALL_NS);
    end

    // ---------------------------------------------------------------------------------------------
    // Source, model and logic
    // ---------------------------------------------------------------------------------------------

    logic               rst_n     = 1'b0;
    logic               start     = 1'b0;
    logic               chop_mode = 1'b0;
    logic [4:0]         addr      = 5'd0;
    logic signed [11:0] code;
    logic               out, outb, busy, done, range_flag, start_flag, chop, dout;
    logic [15:0]        rdata;
    real                inp, inn;

    assign inp = code * LSB_V;
    assign inn = 0.0;

    centaz_channel_model #(
        .OFFSET_V     (OFFSET_V),
        .SIGMA_V      (SIGMA_V),
        .FLICKER_V    (FLICKER_V),
        .GAIN         (GAIN),
        .T0_NS        (T0_NS),
        .TAU_NS       (TAU_NS),
        .VSW_V        (VSW_V),
        .SEED         (SEED),
        .FLICKER_SEED (FLICKER_SEED)
    ) channel (
        .inp (inp), .inn (inn), .clk (clk), .chop (chop), .out (out), .outb (outb)
    );

    centaz_testmode logic_under_test (
        .phi1 (phi1), .rst_n (rst_n), .start (start), .chop_mode (chop_mode), .out (out),
        .addr (addr), .code (code), .busy (busy), .done (done), .range_flag (range_flag),
        .start_flag (start_flag), .chop (chop), .dout (dout), .rdata (rdata)
    );

    // Every counted step, for the datasheet's curve of count against code; a chopped step
    // holds both states' counts.
    always @(posedge phi1)
        if (logic_under_test.busy && logic_under_test.window_end) begin
            if (CHOP_MODE != 0)
                $display("chop_step %0d %0d %0d", code, logic_under_test.total[0], logic_under_test.total[1]);
            else
                $display("step %0d %0d", code, logic_under_test.total[0]);
        end

    // ---------------------------------------------------------------------------------------------
    // Search and register read
    // ---------------------------------------------------------------------------------------------

    integer cycles;

    task automatic read_pair(input string name, input logic [4:0] first);
        addr = first;
        #1 $display("%s_code = %0d", name, $signed(rdata));
        addr = first + 5'd1;
        #1 $display("%s_count = %0d", name, rdata);
    endtask

    initial begin
        chop_mode = (CHOP_MODE != 0);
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

        // straight state (and the unchopped search), then the crossed state
        addr = 5'd0;
        #1 $display("status = %0d", rdata);
        read_pair("below_50", 5'd2);
        read_pair("above_50", 5'd4);
        read_pair("below_84", 5'd6);
        read_pair("above_84", 5'd8);
        read_pair("crossed_below_50", 5'd10);
        read_pair("crossed_above_50", 5'd12);
        read_pair("crossed_below_84", 5'd14);
        read_pair("crossed_above_84", 5'd16);

        // the model's own delay at the delay bench's input, both signs
        $display("model_delay_ns = %0.6f",
                 (channel.delay_ns(1.0e-3 + OFFSET_V) + channel.delay_ns(-1.0e-3 + OFFSET_V)) / 2.0);
        $finish;
    end

endmodule
