// =================================================================================================
// centaz_testmode.sv  Offset and noise search of the test mode
// =================================================================================================

// ngspice's d_cosim loads this module into Icarus, which needs a timescale.
`timescale 1ns / 1ps

module centaz_testmode #(
    parameter int CODE_BITS   = 12,
    parameter int WINDOW      = 1024,
    parameter int START_CODE  = -(1 << (CODE_BITS - 1)),
    parameter int COARSE_STEP = 16,
    parameter int FINE_STEP   = 1
) (
    input  logic                        phi1,
    input  logic                        rst_n,
    input  logic                        start,
    input  logic                        out,
    input  logic [3:0]                  addr,
    output logic signed [CODE_BITS-1:0] code,
    output logic                        busy,
    output logic                        done,
    output logic                        range_flag,
    output logic                        start_flag,
    output logic [15:0]                 rdata
);

    // ---------------------------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------------------------

    localparam int COUNT_BITS = $clog2(WINDOW + 1);
    localparam int MAX_CODE   = (1 << (CODE_BITS - 1)) - 1;

    // 50% and 84.13% of the window, the second rounded to the nearest count
    localparam int THRESHOLD_50 = WINDOW / 2;
    localparam int THRESHOLD_84 = (WINDOW * 1723 + 1024) / 2048;

    typedef logic signed [CODE_BITS-1:0] code_t;
    typedef logic [COUNT_BITS-1:0]       count_t;
    typedef logic signed [CODE_BITS:0]   wide_t;

    localparam code_t  START  = code_t'(START_CODE);
    localparam code_t  TOP    = code_t'(MAX_CODE);
    localparam count_t LAST   = count_t'(WINDOW - 1);
    localparam count_t HALF   = count_t'(THRESHOLD_50);
    localparam count_t SIGMA  = count_t'(THRESHOLD_84);
    localparam wide_t  CEIL   = wide_t'(MAX_CODE);
    localparam wide_t  COARSE = wide_t'(COARSE_STEP);
    localparam wide_t  FINE   = wide_t'(FINE_STEP);

    // ---------------------------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SEARCH_50, SEARCH_84, FINISHED} state_t;

    state_t state;
    logic   start_held;
    logic   fine;
    logic   has_below;
    count_t cycle;
    count_t count;

    code_t  below_50_code,  above_50_code,  below_84_code,  above_84_code;
    count_t below_50_count, above_50_count, below_84_count, above_84_count;

    // ---------------------------------------------------------------------------------------------
    // Window end
    // ---------------------------------------------------------------------------------------------

    // The decision read at an edge of phi1 was made on the code set at the edge before, so the
    // sample at this edge still belongs to the current code.
    count_t total;
    logic   window_end;
    assign total      = count + count_t'(out);
    assign window_end = (cycle == LAST);

    // Next code of a step, saturated at the top of the range
    wide_t step_code, fine_code;
    assign step_code = wide_t'(code) + (fine ? FINE : COARSE);
    assign fine_code = wide_t'(below_50_code) + FINE;

    function automatic code_t saturate(input wide_t value);
        return (value > CEIL) ? TOP : value[CODE_BITS-1:0];
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------------------------

    // Records and flags of a search, cleared at reset and at every start
    task automatic clear_search();
        fine           <= (COARSE_STEP == FINE_STEP);
        has_below      <= 1'b0;
        cycle          <= '0;
        count          <= '0;
        range_flag     <= 1'b0;
        start_flag     <= 1'b0;
        below_50_code  <= '0;
        above_50_code  <= '0;
        below_84_code  <= '0;
        above_84_code  <= '0;
        below_50_count <= '0;
        above_50_count <= '0;
        below_84_count <= '0;
        above_84_count <= '0;
    endtask

    // Next fine or coarse code, or the end of the range
    task automatic step_or_finish();
        if (code == TOP) begin
            range_flag <= 1'b1;
            state      <= FINISHED;
        end else begin
            code <= saturate(step_code);
        end
    endtask

    // The 84% test of a counted window: the crossing, or the next fine code
    task automatic judge_84();
        if (total >= SIGMA) begin
            above_84_code  <= code;
            above_84_count <= total;
            state          <= FINISHED;
        end else begin
            below_84_code  <= code;
            below_84_count <= total;
            state          <= SEARCH_84;
            step_or_finish();
        end
    endtask

    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_held <= 1'b0;
            code       <= START;
            clear_search();
        end else begin
            start_held <= start;

            if (busy) begin
                cycle <= window_end ? '0 : cycle + 1'b1;
                count <= window_end ? '0 : total;
            end

            case (state)

                // A search starts on a rising start, so a start held high does not repeat it and
                // the finished results stay readable.
                IDLE, FINISHED: begin
                    if (start && !start_held) begin
                        state <= SEARCH_50;
                        code  <= START;
                        clear_search();
                    end
                end

                // 50% point, coarse steps and then fine ones from the last code below it
                SEARCH_50: begin
                    if (window_end) begin
                        if (total < HALF) begin
                            below_50_code  <= code;
                            below_50_count <= total;
                            has_below      <= 1'b1;
                            step_or_finish();
                        end else if (!has_below) begin
                            start_flag <= 1'b1;
                            state      <= FINISHED;
                        end else if (!fine) begin
                            fine <= 1'b1;
                            code <= saturate(fine_code);
                        end else begin
                            // The code below 50% stands as the one below 84% unless this
                            // window falls short of 84% too.
                            above_50_code  <= code;
                            above_50_count <= total;
                            below_84_code  <= below_50_code;
                            below_84_count <= below_50_count;
                            judge_84();
                        end
                    end
                end

                // 84% point, fine steps
                SEARCH_84: begin
                    if (window_end)
                        judge_84();
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state == SEARCH_50) || (state == SEARCH_84);
    assign done = (state == FINISHED);

    // ---------------------------------------------------------------------------------------------
    // Register read
    // ---------------------------------------------------------------------------------------------

    function automatic logic [15:0] widen_code(input code_t value);
        return 16'($signed(value));
    endfunction

    always_comb begin
        case (addr)
            4'd0:    rdata = {12'd0, start_flag, range_flag, done, busy};
            4'd1:    rdata = widen_code(code);
            4'd2:    rdata = widen_code(below_50_code);
            4'd3:    rdata = 16'(below_50_count);
            4'd4:    rdata = widen_code(above_50_code);
            4'd5:    rdata = 16'(above_50_count);
            4'd6:    rdata = widen_code(below_84_code);
            4'd7:    rdata = 16'(below_84_count);
            4'd8:    rdata = widen_code(above_84_code);
            4'd9:    rdata = 16'(above_84_count);
            default: rdata = 16'd0;
        endcase
    end

endmodule
