// =================================================================================================
// centaz_testmode_tb.sv  Self-checking bench of the test-mode search
// =================================================================================================

`timescale 1ns / 1ps

module centaz_testmode_tb;

    // ---------------------------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------------------------

    localparam int  CODE_BITS       = 12;
    localparam int  WINDOW          = 1024;
    localparam int  START_CODE      = -2048;
    localparam int  TOP_CODE        = 2047;
    localparam int  THRESHOLD_50    = WINDOW / 2;
    localparam int  THRESHOLD_84    = (WINDOW * 1723 + 1024) / 2048;
    localparam int  STATE_COUNT     = WINDOW / 2;
    localparam int  STATE_50        = WINDOW / 4;
    localparam int  STATE_84        = (WINDOW * 1723 + 2048) / 4096;
    localparam real POINT_84        = 0.8413;
    localparam real STEPS_PER_SIGMA = 16.0;

    localparam real PHI1_HIGH_NS    = 145.0;
    localparam real CLK_RISE_NS     = 175.0;
    localparam real CLK_HIGH_NS     = 23.0;
    localparam real PERIOD_NS       = 200.0;

    localparam real T0_NS           = 2.2;
    localparam real TAU_NS          = 0.13;
    localparam real GAIN            = 20.0;
    localparam real VSW_V           = 1.8;
    localparam real VFLOOR_V        = 1.0e-9;
    localparam real WINDOW_NS       = 22.0;

    // The interpolated 50% point spreads by 1.25/sqrt(WINDOW) = 0.04 sigma from the binomial
    // counts, the 84% point by 0.05 sigma. The offset bound is thus nearly eight spreads, and the
    // bound on sigma, whose spread is 0.06 sigma, about three.
    localparam real OFFSET_BOUND    = 0.3;
    localparam real SIGMA_BOUND     = 0.2;

    // In chop mode each state has half the window. From 512 decisions a state's 50% point
    // spreads by about 0.055 sigma, the chopped mean and the half difference by 0.039 sigma and a
    // state's noise by 0.085 sigma, so these bounds sit about 3.5 spreads out.
    localparam real STATE_BOUND     = 0.2;
    localparam real CHOPPED_BOUND   = 0.14;
    localparam real STATE_SIGMA     = 0.3;

    // The longest case, the whole range in coarse steps, takes 257 windows, and a chopped search
    // at 0.6 mV about 200. The bench limit lies above the sum of every case's watchdog, so it
    // only trips on a fault of the bench itself.
    localparam int  WATCHDOG        = 300 * WINDOW;
    localparam int  BENCH_LIMIT     = 32 * WATCHDOG;

    // ---------------------------------------------------------------------------------------------
    // Cases of the channel model
    // ---------------------------------------------------------------------------------------------

    typedef enum int {CROSSING, ON_CODE, BELOW_RANGE, ABOVE_RANGE, CHOPPED, CHOPPED_ON_CODE} outcome_t;

    localparam int  MODELS      = 20;
    localparam int  RESET_CASE  = 9;
    localparam int  FIRST_CHOP  = 10;
    localparam int  CHOP_RESET  = 19;

    // The on-code case puts the zero input on this code, with a source step of 100 uV / 16.
    localparam int  ZERO_CODE   = -1200;
    localparam real ZERO_LSB_V  = 100.0e-6 / STEPS_PER_SIGMA;

    // Chop-mode cases: the model's offset is the residual after the chop, so both states' mean
    // lies at 0 and half their difference is the residual. The noiseless ones put the zero input
    // half a step above a code, so that both states step from all 0 to all 1 on the next code.
    localparam real CHOP_SIGMA_V = 50.0e-6;
    localparam real CHOP_LSB_V   = CHOP_SIGMA_V / STEPS_PER_SIGMA;

    function automatic string case_name(input int index);
        case (index)
            0:       return "positive offset, sigma 50 uV";
            1:       return "negative offset, sigma 50 uV";
            2:       return "negative offset, sigma 100 uV";
            3:       return "positive offset, sigma 100 uV";
            4:       return "positive offset, sigma 250 uV";
            5:       return "negative offset, sigma 250 uV";
            6:       return "offset on a code, sigma 0";
            7:       return "offset below the range";
            8:       return "offset above the range";
            9:       return "reset in mid-sweep";
            10:      return "chopped, residual +0.6 mV";
            11:      return "chopped, residual -0.6 mV";
            12:      return "chopped, residual +sigma/4";
            13:      return "chopped, residual -sigma/4";
            14:      return "chopped, residual +sigma";
            15:      return "chopped, residual -sigma";
            16:      return "chopped, residual 0";
            17:      return "chopped, residual 0, sigma 0";
            18:      return "chopped, residual a third of a step, sigma 0";
            default: return "reset in a chopped search";
        endcase
    endfunction

    function automatic real case_offset(input int index);
        case (index)
            0:       return  0.80e-3;
            1:       return -1.23e-3;
            2:       return -2.47e-3;
            3:       return  3.11e-3;
            4:       return 11.90e-3;
            5:       return -7.30e-3;
            6:       return -(ZERO_CODE * ZERO_LSB_V);
            7:       return 20.00e-3;
            8:       return -20.00e-3;
            9:       return -0.42e-3;
            10:      return  0.60e-3;
            11:      return -0.60e-3;
            12:      return  CHOP_SIGMA_V / 4.0;
            13:      return -CHOP_SIGMA_V / 4.0;
            14:      return  CHOP_SIGMA_V;
            15:      return -CHOP_SIGMA_V;
            16, 17:  return  0.0;
            18:      return  CHOP_LSB_V / 3.0;
            default: return -0.30e-3;
        endcase
    endfunction

    function automatic real case_sigma(input int index);
        case (index)
            0, 1:    return  50.0e-6;
            4, 5:    return 250.0e-6;
            6:       return   0.0;
            17, 18:  return   0.0;
            default: return (index >= FIRST_CHOP) ? CHOP_SIGMA_V : 100.0e-6;
        endcase
    endfunction

    function automatic real case_lsb(input int index);
        if (index == 6)
            return ZERO_LSB_V;
        else if (index >= FIRST_CHOP)
            return CHOP_LSB_V;
        else
            return case_sigma(index) / STEPS_PER_SIGMA;
    endfunction

    function automatic real case_inn(input int index);
        return (index == 17 || index == 18) ? CHOP_LSB_V / 2.0 : 0.0;
    endfunction

    function automatic outcome_t case_outcome(input int index);
        case (index)
            6:       return ON_CODE;
            7:       return BELOW_RANGE;
            8:       return ABOVE_RANGE;
            17, 18:  return CHOPPED_ON_CODE;
            default: return (index >= FIRST_CHOP) ? CHOPPED : CROSSING;
        endcase
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Phases of one period
    // ---------------------------------------------------------------------------------------------

    logic phi1 = 1'b0;
    logic clk  = 1'b0;

    always begin
        phi1 = 1'b1;
        #(PHI1_HIGH_NS) phi1 = 1'b0;
        #(CLK_RISE_NS - PHI1_HIGH_NS) clk = 1'b1;
        #(CLK_HIGH_NS) clk = 1'b0;
        #(PERIOD_NS - CLK_RISE_NS - CLK_HIGH_NS);
    end

    // ---------------------------------------------------------------------------------------------
    // Source, models and logic
    // ---------------------------------------------------------------------------------------------

    logic                        rst_n       = 1'b0;
    logic                        start       = 1'b0;
    logic [4:0]                  addr        = 5'd0;
    logic                        chop_mode   = 1'b0;
    logic                        chopped_search = 1'b0;
    logic                        stuck       = 1'b0;
    logic                        stuck_level = 1'b0;
    int                          selected    = 0;
    real                         lsb_v       = 1.0e-6;
    real                         inn         = 0.0;
    real                         inp;
    logic [MODELS-1:0]           decision;
    logic                        out;
    logic signed [CODE_BITS-1:0] code;
    logic                        busy, done, range_flag, start_flag, chop, dout;
    logic [15:0]                 rdata;

    assign inp = code * lsb_v;
    assign out = stuck ? stuck_level : decision[selected];

    // Only the selected model sees clk, which keeps the others from drawing noise every period.
    for (genvar i = 0; i < MODELS; i++) begin : channel
        logic model_clk;
        assign model_clk = clk && (selected == i);

        centaz_channel_model #(
            .OFFSET_V  (case_offset(i)),
            .SIGMA_V   (case_sigma(i)),
            .GAIN      (GAIN),
            .T0_NS     (T0_NS),
            .TAU_NS    (TAU_NS),
            .VSW_V     (VSW_V),
            .VFLOOR_V  (VFLOOR_V),
            .WINDOW_NS (WINDOW_NS),
            .SEED      (1001 + 17 * i)
        ) model (
            .inp (inp), .inn (inn), .clk (model_clk), .chop (chop), .out (decision[i]), .outb ()
        );
    end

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
    // Checks and register reads
    // ---------------------------------------------------------------------------------------------

    int          failures = 0;
    string       current  = "start-up";
    logic [15:0] registers [0:31];

    task automatic expect_true(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s", current, what);
        end
    endtask

    // The period monitors print their first miss in each case and count the rest.
    string monitored = "";

    task automatic expect_each_period(input bit condition, input string what);
        if (!condition) begin
            if (current != monitored)
                expect_true(1'b0, {what, ", first of the case"});
            else
                failures++;
            monitored = current;
        end
    endtask

    function automatic int as_code(input logic [15:0] value);
        return int'($signed(value));
    endfunction

    // Reads happen in the low half of phi1, half a nanosecond apart, far from both clock edges.
    task automatic read_registers();
        for (int a = 0; a < 32; a++) begin
            addr = 5'(a);
            #0.5 registers[a] = rdata;
        end
        addr = 5'd0;
    endtask

    // Icarus's $isunknown reports every concatenation as unknown, so the reduction XOR stands in.
    function automatic bit known(input logic [31:0] value);
        return (^value) !== 1'bx;
    endfunction

    task automatic check_outputs_known();
        expect_true(known({code, busy, done, range_flag, start_flag, chop, dout}), "unknown output bit");
        for (int a = 0; a < 32; a++)
            expect_true(known(registers[a]), $sformatf("unknown bit in register %0d", a));
    endtask

    // Reset values, read back while rst_n is low
    task automatic check_reset_values();
        read_registers();
        check_outputs_known();
        expect_true(code == START_CODE, $sformatf("code %0d under reset", code));
        expect_true(!busy && !done && !range_flag && !start_flag, "status output set under reset");
        expect_true(chop === 1'b0 && dout === 1'b0, "chop or dout not low under reset");
        for (int a = 0; a < 32; a++)
            expect_true(registers[a] == ((a == 1) ? 16'(START_CODE) : 16'd0),
                        $sformatf("register %0d reads %h under reset", a, registers[a]));
    endtask

    task automatic pulse_reset();
        @(negedge phi1) rst_n = 1'b0;
        repeat (2) @(negedge phi1);
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------------------------------------
    // chop and dout
    // ---------------------------------------------------------------------------------------------

    // chop moves only while phi1 is high, or at once under reset.
    always @(chop)
        if (rst_n && phi1 !== 1'b1)
            expect_each_period(1'b0, "chop moved while phi1 was low");

    // Low out of a chopped search, low in its first period, then turned over every period
    logic last_chop = 1'b0;
    logic last_busy = 1'b0;

    always @(negedge phi1) begin
        if (rst_n) begin
            if (busy && chopped_search && last_busy) begin
                if (chop === last_chop)
                    expect_each_period(1'b0, "chop did not toggle in a chopped search");
            end else if (chop !== 1'b0) begin
                expect_each_period(1'b0, "chop high out of a chopped search or in its first period");
            end
        end
        last_chop = chop;
        last_busy = busy;
    end

    // dout is the decision read at the last edge of phi1, turned over when it was made with chop
    // high, and it holds for the period.
    logic expected_dout = 1'b0;

    always @(posedge phi1 or negedge rst_n)
        expected_dout <= rst_n ? (out ^ chop) : 1'b0;

    always @(negedge phi1)
        if (dout !== expected_dout)
            expect_each_period(1'b0, "dout is not the demodulated decision");

    // ---------------------------------------------------------------------------------------------
    // One search
    // ---------------------------------------------------------------------------------------------

    // Starts a search and waits for done under the watchdog; the registers are read at the end.
    // The mode input is turned over right after the start, which the search must ignore.
    task automatic start_search(input bit chopped);
        @(negedge phi1) begin
            start          = 1'b1;
            chop_mode      = chopped;
            chopped_search = chopped;
        end
        @(negedge phi1) begin
            start     = 1'b0;
            chop_mode = !chopped;
        end
    endtask

    // Waits in a running search until the register at the address turns nonzero.
    task automatic wait_for_register(input logic [4:0] address);
        int cycles;
        addr = address;
        #1 cycles = 1;
        while (!(busy && rdata != 16'd0) && cycles < WATCHDOG) begin
            @(negedge phi1);
            cycles++;
        end
    endtask

    task automatic run_search(input bit chopped, output bit finished, output int cycles);
        start_search(chopped);

        // cleared at the start edge
        read_registers();
        check_outputs_known();
        expect_true(busy && !done && !range_flag && !start_flag, "status not cleared at start");
        expect_true(registers[0][4] == chopped, "chop mode not taken at the start");
        expect_true(code == START_CODE, $sformatf("first code %0d", code));
        for (int a = 2; a < 18; a++)
            expect_true(registers[a] == 16'd0, $sformatf("register %0d not cleared at start", a));

        cycles = 1;
        while (!done && cycles < WATCHDOG) begin
            @(negedge phi1);
            cycles++;
        end
        finished = done;

        // A hung search is reset so that the next case starts clean.
        if (!finished) begin
            expect_true(1'b0, $sformatf("watchdog expired after %0d cycles", cycles));
            pulse_reset();
            return;
        end

        read_registers();
        check_outputs_known();
        expect_true(!busy, "busy together with done");
        expect_true(registers[0] == {11'd0, chopped, start_flag, range_flag, done, busy},
                    $sformatf("status register %h", registers[0]));
        expect_true(registers[1] == 16'($signed(code)), $sformatf("code register %h", registers[1]));
        for (int a = chopped ? 18 : 10; a < 32; a++)
            expect_true(registers[a] == 16'd0, $sformatf("unused register %0d reads %h", a, registers[a]));
        chop_mode = 1'b0;
    endtask

    // ---------------------------------------------------------------------------------------------
    // Judging a finished search
    // ---------------------------------------------------------------------------------------------

    // Point of the window fraction between the codes below and above it
    function automatic real crossing(input int low_code, input int low_count,
                                     input int high_code, input int high_count, input real target);
        return low_code + (target - low_count) / (high_count - low_count) * (high_code - low_code);
    endfunction

    function automatic bit near(input real value, input real target, input real bound);
        return (value - target) <= bound && (target - value) <= bound;
    endfunction

    task automatic judge_crossing(input real offset_v, input real sigma_v, input real lsb,
                                  input bit on_code, output string summary);
        int  below_50_code, below_50_count, above_50_code, above_50_count;
        int  below_84_code, below_84_count, above_84_code, above_84_count;
        real x50, x84, offset_read, sigma_read;

        below_50_code  = as_code(registers[2]);
        below_50_count = registers[3];
        above_50_code  = as_code(registers[4]);
        above_50_count = registers[5];
        below_84_code  = as_code(registers[6]);
        below_84_count = registers[7];
        above_84_code  = as_code(registers[8]);
        above_84_count = registers[9];

        expect_true(!range_flag && !start_flag, "flag set on an in-range crossing");

        // brackets of both points
        expect_true(above_50_code == below_50_code + 1,
                    $sformatf("50%% codes %0d and %0d not adjacent", below_50_code, above_50_code));
        expect_true(below_50_count < THRESHOLD_50 && above_50_count >= THRESHOLD_50,
                    $sformatf("50%% counts %0d and %0d", below_50_count, above_50_count));
        expect_true(above_84_code == below_84_code + 1,
                    $sformatf("84%% codes %0d and %0d not adjacent", below_84_code, above_84_code));
        expect_true(below_84_count < THRESHOLD_84 && above_84_count >= THRESHOLD_84,
                    $sformatf("84%% counts %0d and %0d", below_84_count, above_84_count));
        expect_true(above_84_code >= above_50_code, "84% point below the 50% point");
        if (above_50_count == below_50_count || above_84_count == below_84_count) begin
            summary = "no reading, equal counts in a bracket";
            return;
        end

        // the tester's reading
        x50         = crossing(below_50_code, below_50_count, above_50_code, above_50_count,
                               WINDOW / 2.0);
        x84         = crossing(below_84_code, below_84_count, above_84_code, above_84_count,
                               POINT_84 * WINDOW);
        offset_read = -x50 * lsb;
        sigma_read  = (x84 - x50) * lsb;
        summary     = $sformatf("offset %.3f mV read %.3f mV, sigma %.1f uV read %.1f uV",
                                offset_v * 1.0e3, offset_read * 1.0e3, sigma_v * 1.0e6,
                                sigma_read * 1.0e6);

        // The noiseless channel steps from all 0 to all 1 on the code after the zero input.
        if (on_code) begin
            expect_true(below_50_code == ZERO_CODE && below_50_count == 0,
                        $sformatf("below 50%%: code %0d count %0d", below_50_code, below_50_count));
            expect_true(above_50_count == WINDOW,
                        $sformatf("above 50%%: count %0d", above_50_count));
            expect_true(below_84_code == ZERO_CODE && above_84_count == WINDOW,
                        $sformatf("84%% bracket %0d to %0d", below_84_code, above_84_code));
            expect_true((offset_read - offset_v) <= lsb && (offset_v - offset_read) <= lsb,
                        "offset off by more than one step");
            expect_true(sigma_read < lsb, "noise of a noiseless channel reads a step or more");
        end else begin
            expect_true((offset_read - offset_v) <= OFFSET_BOUND * sigma_v
                        && (offset_v - offset_read) <= OFFSET_BOUND * sigma_v,
                        $sformatf("offset error %.1f uV", (offset_read - offset_v) * 1.0e6));
            expect_true((sigma_read - sigma_v) <= SIGMA_BOUND * sigma_v
                        && (sigma_v - sigma_read) <= SIGMA_BOUND * sigma_v,
                        $sformatf("sigma error %.1f%%", (sigma_read / sigma_v - 1.0) * 100.0));
        end
    endtask

    // Both chop states of a chopped search. Each state's reading is minus its trip point in
    // inp - inn: the straight state reads the residual and the crossed state minus it.
    task automatic judge_chopped(input real residual_v, input real sigma_v, input real lsb,
                                 input bit on_code, output string summary);
        int  codes  [0:1][0:3];
        int  counts [0:1][0:3];
        real reading [0:1];
        real noise   [0:1];
        real x50, x84, mean, half;

        expect_true(!range_flag && !start_flag, "flag set on a chopped search");
        for (int s = 0; s < 2; s++) begin
            for (int k = 0; k < 4; k++) begin
                codes[s][k]  = as_code(registers[2 + 8 * s + 2 * k]);
                counts[s][k] = registers[3 + 8 * s + 2 * k];
            end

            // brackets below and above 50% (0, 1) and 84% (2, 3)
            expect_true(codes[s][1] == codes[s][0] + 1 && codes[s][3] == codes[s][2] + 1,
                        $sformatf("state %0d: codes %0d %0d %0d %0d not adjacent", s,
                                  codes[s][0], codes[s][1], codes[s][2], codes[s][3]));
            expect_true(counts[s][0] < STATE_50 && counts[s][1] >= STATE_50
                        && counts[s][2] < STATE_84 && counts[s][3] >= STATE_84
                        && counts[s][3] <= STATE_COUNT,
                        $sformatf("state %0d: counts %0d %0d %0d %0d", s, counts[s][0],
                                  counts[s][1], counts[s][2], counts[s][3]));
            expect_true(codes[s][3] >= codes[s][1], $sformatf("state %0d: 84%% below 50%%", s));
            if (counts[s][1] == counts[s][0] || counts[s][3] == counts[s][2]) begin
                summary = "no reading, equal counts in a bracket";
                return;
            end

            x50        = crossing(codes[s][0], counts[s][0], codes[s][1], counts[s][1],
                                  STATE_COUNT / 2.0);
            x84        = crossing(codes[s][2], counts[s][2], codes[s][3], counts[s][3],
                                  POINT_84 * STATE_COUNT);
            reading[s] = inn - x50 * lsb;
            noise[s]   = (x84 - x50) * lsb;
        end

        mean    = (reading[0] + reading[1]) / 2.0;
        half    = (reading[0] - reading[1]) / 2.0;
        summary = $sformatf({"residual %.4f mV, states read %.4f and %.4f mV, mean %.4f mV, ",
                             "half difference %.4f mV, noise %.1f and %.1f uV"},
                            residual_v * 1.0e3, reading[0] * 1.0e3, reading[1] * 1.0e3,
                            mean * 1.0e3, half * 1.0e3, noise[0] * 1.0e6, noise[1] * 1.0e6);

        // Noiseless, both states step from all 0 to all 1 on the same code.
        if (on_code) begin
            expect_true(codes[0][1] == codes[1][1] && codes[0][3] == codes[1][3],
                        $sformatf("states cross on codes %0d and %0d", codes[0][1], codes[1][1]));
            for (int s = 0; s < 2; s++)
                expect_true(counts[s][0] == 0 && counts[s][1] == STATE_COUNT
                            && codes[s][3] == codes[s][1],
                            $sformatf("state %0d does not step from 0 to all", s));
            expect_true(near(mean, 0.0, lsb), "chopped mean off by more than one step");
            expect_true(near(half, residual_v, lsb), "half difference off by more than one step");
            expect_true(noise[0] < lsb && noise[1] < lsb, "noise of a noiseless channel reads a step");
        end else begin
            expect_true(near(reading[0], residual_v, STATE_BOUND * sigma_v),
                        $sformatf("straight state error %.1f uV", (reading[0] - residual_v) * 1.0e6));
            expect_true(near(reading[1], -residual_v, STATE_BOUND * sigma_v),
                        $sformatf("crossed state error %.1f uV", (reading[1] + residual_v) * 1.0e6));
            expect_true(near(mean, 0.0, CHOPPED_BOUND * sigma_v),
                        $sformatf("chopped mean %.1f uV", mean * 1.0e6));
            expect_true(near(half, residual_v, CHOPPED_BOUND * sigma_v),
                        $sformatf("half difference error %.1f uV", (half - residual_v) * 1.0e6));
            for (int s = 0; s < 2; s++)
                expect_true(near(noise[s], sigma_v, STATE_SIGMA * sigma_v),
                            $sformatf("state %0d noise error %.1f%%", s, (noise[s] / sigma_v - 1.0) * 100.0));
        end
    endtask

    // At the bottom of the range the first window ends the search.
    task automatic judge_below_range(input int cycles, output string summary);
        expect_true(start_flag && !range_flag, "start_flag not alone");
        expect_true(cycles <= WINDOW + 1, $sformatf("start_flag after %0d cycles", cycles));
        summary = $sformatf("start_flag %0d, range_flag %0d", start_flag, range_flag);
    endtask

    // At the top the last code counted is the top one, still below 50%.
    task automatic judge_above_range(input int highest_count, output string summary);
        expect_true(range_flag && !start_flag, "range_flag not alone");
        expect_true(code == TOP_CODE, $sformatf("last code %0d", code));
        expect_true(as_code(registers[2]) == TOP_CODE, $sformatf("below 50%% code %0d",
                                                                 as_code(registers[2])));
        expect_true(int'(registers[3]) <= highest_count,
                    $sformatf("below 50%% count %0d at the top", registers[3]));
        summary = $sformatf("start_flag %0d, range_flag %0d, top count %0d",
                            start_flag, range_flag, registers[3]);
    endtask

    // ---------------------------------------------------------------------------------------------
    // Cases
    // ---------------------------------------------------------------------------------------------

    task automatic report(input int failures_before, input int cycles, input string summary);
        $display("case %s: %s, %0d cycles, %s", current,
                 (failures == failures_before) ? "pass" : "FAIL", cycles, summary);
    endtask

    // A case on the selected model, with its own source step and clean failure count
    task automatic select_case(input string name, input int index, output int failures_before,
                               output string summary);
        current         = name;
        failures_before = failures;
        summary         = "watchdog";
        selected        = index;
        lsb_v           = case_lsb(index);
        inn             = case_inn(index);
        stuck           = 1'b0;
    endtask

    task automatic model_case(input int index);
        bit    finished;
        int    cycles;
        int    failures_before;
        string summary;

        select_case(case_name(index), index, failures_before, summary);

        run_search(index >= FIRST_CHOP, finished, cycles);
        if (finished) begin
            case (case_outcome(index))
                BELOW_RANGE:     judge_below_range(cycles, summary);
                ABOVE_RANGE:     judge_above_range(THRESHOLD_50 - 1, summary);
                CHOPPED:         judge_chopped(case_offset(index), case_sigma(index), lsb_v, 1'b0,
                                               summary);
                CHOPPED_ON_CODE: judge_chopped(case_offset(index), case_sigma(index), lsb_v, 1'b1,
                                               summary);
                default:         judge_crossing(case_offset(index), case_sigma(index), lsb_v,
                                                case_outcome(index) == ON_CODE, summary);
            endcase
        end
        inn = 0.0;
        report(failures_before, cycles, summary);
    endtask

    task automatic stuck_case(input logic level);
        bit    finished;
        int    cycles;
        int    failures_before;
        string summary;

        current         = $sformatf("out stuck at %0d", level);
        failures_before = failures;
        summary         = "watchdog";
        stuck           = 1'b1;
        stuck_level     = level;

        run_search(1'b0, finished, cycles);
        if (finished) begin
            if (level)
                judge_below_range(cycles, summary);
            else
                judge_above_range(0, summary);
        end
        report(failures_before, cycles, summary);
        stuck = 1'b0;
    endtask

    // Resets in the 84% search, then runs a whole search on the same channel.
    task automatic reset_case();
        int    failures_before;
        int    cycles;
        bit    finished;
        string summary;

        select_case(case_name(RESET_CASE), RESET_CASE, failures_before, summary);

        // wait for the 84% search
        start_search(1'b0);
        wait_for_register(5'd5);
        repeat (3 * WINDOW + WINDOW / 2) @(negedge phi1);
        read_registers();
        expect_true(busy && registers[5] != 16'd0 && registers[7] != 16'd0,
                    "not in the 84% search at the reset");

        // Reset falls in the low half of phi1, away from every edge of phi1 and clk.
        #23 rst_n = 1'b0;
        #1 check_reset_values();

        // start is ignored while reset is held
        @(negedge phi1) start = 1'b1;
        repeat (3) @(negedge phi1);
        start = 1'b0;
        check_reset_values();
        #30 rst_n = 1'b1;

        // idle after the release
        repeat (2) @(negedge phi1);
        expect_true(!busy && !done && code == START_CODE, "not idle after the reset");

        run_search(1'b0, finished, cycles);
        if (finished)
            judge_crossing(case_offset(RESET_CASE), case_sigma(RESET_CASE), lsb_v, 1'b0, summary);
        report(failures_before, cycles, summary);
    endtask

    // Resets a chopped search while phi1 and chop are high, as the datasheet's procedure does,
    // then runs a whole chopped search on the same channel.
    task automatic chop_reset_case();
        int    failures_before;
        int    cycles;
        bit    finished;
        string summary;

        select_case(case_name(CHOP_RESET), CHOP_RESET, failures_before, summary);

        // wait for the crossed state's 50% point, then two windows more
        start_search(1'b1);
        wait_for_register(5'd13);
        repeat (2 * WINDOW) @(negedge phi1);
        read_registers();
        expect_true(busy && registers[13] != 16'd0, "crossed state not past its 50% point");

        // A search that has already ended never raises chop, so the wait is bounded.
        cycles = 0;
        do begin
            @(posedge phi1) #10;
            cycles++;
        end while (chop !== 1'b1 && cycles < 4);
        expect_true(chop === 1'b1, "chop not high at the edge chosen for the reset");
        rst_n = 1'b0;
        #1 expect_true(chop === 1'b0, "chop not cleared at once by reset");
        check_reset_values();
        chop_mode      = 1'b0;
        chopped_search = 1'b0;

        // release in the low half of phi1
        @(negedge phi1);
        #30 rst_n = 1'b1;
        repeat (2) @(negedge phi1);
        expect_true(!busy && !done && code == START_CODE && chop === 1'b0,
                    "not idle after the reset");

        run_search(1'b1, finished, cycles);
        if (finished)
            judge_chopped(case_offset(CHOP_RESET), case_sigma(CHOP_RESET), lsb_v, 1'b0, summary);
        report(failures_before, cycles, summary);
    endtask

    // start held high through a whole search and two windows past done: one search only, and
    // its results stay readable
    task automatic held_start_case();
        int          failures_before;
        int          cycles;
        string       summary;
        logic [15:0] finished_registers [0:31];

        select_case("start held high", 0, failures_before, summary);

        @(negedge phi1) start = 1'b1;
        @(negedge phi1);
        expect_true(busy && !done, "no search at the rising start");
        cycles = 1;
        while (!done && cycles < WATCHDOG) begin
            @(negedge phi1);
            cycles++;
        end
        expect_true(done, $sformatf("watchdog expired after %0d cycles", cycles));
        if (done) begin
            read_registers();
            for (int a = 0; a < 32; a++)
                finished_registers[a] = registers[a];
            judge_crossing(case_offset(0), case_sigma(0), lsb_v, 1'b0, summary);
            repeat (2 * WINDOW) @(negedge phi1);
            read_registers();
            expect_true(done && !busy, "search started again while start was held");
            for (int a = 0; a < 32; a++)
                expect_true(registers[a] == finished_registers[a],
                            $sformatf("register %0d changed while start was held", a));
        end else begin
            pulse_reset();
        end
        start = 1'b0;
        report(failures_before, cycles, summary);
    endtask

    // ---------------------------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------------------------

    initial begin
        repeat (3) @(negedge phi1);
        check_reset_values();
        rst_n = 1'b1;

        for (int i = 0; i < RESET_CASE; i++)
            model_case(i);
        stuck_case(1'b0);
        stuck_case(1'b1);
        reset_case();
        held_start_case();
        for (int i = FIRST_CHOP; i < CHOP_RESET; i++)
            model_case(i);
        chop_reset_case();

        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that hangs outside a case prints no figure at all.
    initial begin
        repeat (BENCH_LIMIT) @(posedge phi1);
        $fatal(1, "bench limit of %0d cycles reached", BENCH_LIMIT);
    end

endmodule
