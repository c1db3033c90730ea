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
    input  logic                        chop_mode,
    input  logic                        out,
    input  logic [4:0]                  addr,
    output logic signed [CODE_BITS-1:0] code,
    output logic                        busy,
    output logic                        done,
    output logic                        range_flag,
    output logic                        start_flag,
    output logic                        chop,
    output logic                        dout,
    output logic [15:0]                 rdata
);

    // ---------------------------------------------------------------------------------------------
    // Constants
    // ---------------------------------------------------------------------------------------------

    localparam int COUNT_BITS = $clog2(WINDOW + 1);
    localparam int MAX_CODE   = (1 << (CODE_BITS - 1)) - 1;

    // 50% and 84.13% of the window, and of its half in chop mode, the 84% ones rounded to the
    // nearest count
    localparam int WHOLE_50 = WINDOW / 2;
    localparam int WHOLE_84 = (WINDOW * 1723 + 1024) / 2048;
    localparam int HALF_50  = WINDOW / 4;
    localparam int HALF_84  = (WINDOW * 1723 + 2048) / 4096;

    typedef logic signed [CODE_BITS-1:0] code_t;
    typedef logic [COUNT_BITS-1:0]       count_t;
    typedef logic signed [CODE_BITS:0]   wide_t;

    localparam code_t  START  = code_t'(START_CODE);
    localparam code_t  TOP    = code_t'(MAX_CODE);
    localparam count_t LAST   = count_t'(WINDOW - 1);
    localparam wide_t  CEIL   = wide_t'(MAX_CODE);
    localparam wide_t  COARSE = wide_t'(COARSE_STEP);
    localparam wide_t  FINE   = wide_t'(FINE_STEP);

    // Chop states: the straight input (chop low) and the crossed one (chop high). An unchopped
    // search counts every decision in the straight state's records.
    localparam int STATES   = 2;
    localparam int STRAIGHT = 0;
    localparam int CROSSED  = 1;

    // ---------------------------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, SEARCH, FINISHED} state_t;

    // Progress of one chop state: below its 50% point, between its two points, or both recorded
    typedef logic [1:0] point_t;

    localparam point_t LOW        = 2'd0;
    localparam point_t MIDDLE     = 2'd1;
    localparam point_t CROSSED_84 = 2'd2;

    state_t state;
    logic   start_held;
    logic   chopping;
    logic   fine;
    logic   has_anchor;
    code_t  anchor;
    count_t cycle;

    point_t [STATES-1:0] point;
    count_t [STATES-1:0] count;
    code_t  [STATES-1:0] below_50_code,  above_50_code,  below_84_code,  above_84_code;
    count_t [STATES-1:0] below_50_count, above_50_count, below_84_count, above_84_count;

    // ---------------------------------------------------------------------------------------------
    // Decision read at this edge
    // ---------------------------------------------------------------------------------------------

    // The decision read at an edge of phi1 was made on the code and under the chop value set at
    // the edge before, so it still belongs to the current code and to the chop value before
    // this edge's toggle.
    logic demodulated;
    int   decision_state;
    assign demodulated    = out ^ chop;
    assign decision_state = (chopping && chop) ? CROSSED : STRAIGHT;

    count_t threshold_50, threshold_84;
    assign threshold_50 = count_t'(chopping ? HALF_50 : WHOLE_50);
    assign threshold_84 = count_t'(chopping ? HALF_84 : WHOLE_84);

    // ---------------------------------------------------------------------------------------------
    // Window end
    // ---------------------------------------------------------------------------------------------

    logic                window_end;
    count_t [STATES-1:0] total;
    point_t [STATES-1:0] next_point;
    logic   [STATES-1:0] rising;
    logic   [STATES-1:0] finishing;
    logic                all_crossed, coarse_again;

    assign window_end = (cycle == LAST);

    // Each state's count and progress at the end of a counted window
    always_comb begin
        for (int s = 0; s < STATES; s++) begin
            total[s]      = count[s] + count_t'(demodulated && (decision_state == s));
            rising[s]     = (point[s] == LOW) && (total[s] >= threshold_50);
            next_point[s] = point[s];
            if (point[s] != CROSSED_84) begin
                if (total[s] >= threshold_84 && (rising[s] || point[s] == MIDDLE))
                    next_point[s] = CROSSED_84;
                else if (rising[s])
                    next_point[s] = MIDDLE;
            end
            finishing[s] = (point[s] != CROSSED_84) && (next_point[s] == CROSSED_84);
        end
    end

    // Coarse steps again only once one state has both points and the other is still below 50%
    assign all_crossed  = (next_point[STRAIGHT] == CROSSED_84) && (next_point[CROSSED] == CROSSED_84);
    assign coarse_again = (COARSE_STEP != FINE_STEP)
                          && ((finishing[STRAIGHT] && next_point[CROSSED] == LOW)
                              || (finishing[CROSSED] && next_point[STRAIGHT] == LOW));

    // Next codes, saturated at the top of the range
    wide_t coarse_code, fine_code, return_code;
    assign coarse_code = wide_t'(code) + COARSE;
    assign fine_code   = wide_t'(code) + FINE;
    assign return_code = wide_t'(anchor) + FINE;

    function automatic code_t saturate(input wide_t value);
        return (value > CEIL) ? TOP : value[CODE_BITS-1:0];
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------------------------------

    // Records and flags of a search, cleared at reset and at every start. Out of chop mode the
    // crossed state counts as finished from the start.
    task automatic clear_search(input logic chopped);
        fine           <= (COARSE_STEP == FINE_STEP);
        has_anchor     <= 1'b0;
        anchor         <= '0;
        cycle          <= '0;
        range_flag     <= 1'b0;
        start_flag     <= 1'b0;
        count          <= '0;
        point          <= {chopped ? LOW : CROSSED_84, LOW};
        below_50_code  <= '0;
        above_50_code  <= '0;
        below_84_code  <= '0;
        above_84_code  <= '0;
        below_50_count <= '0;
        above_50_count <= '0;
        below_84_count <= '0;
        above_84_count <= '0;
    endtask

    // The next code of a step, or the end of the range
    task automatic step_or_finish(input wide_t next_code);
        if (code == TOP) begin
            range_flag <= 1'b1;
            state      <= FINISHED;
        end else begin
            code <= saturate(next_code);
        end
    endtask

    // Every state's records from a window. A coarse window comes here only when no state met its
    // 50% point, so it records just the codes below 50%.
    task automatic record_window();
        for (int s = 0; s < STATES; s++) begin
            if (point[s] == LOW && !rising[s]) begin
                below_50_code[s]  <= code;
                below_50_count[s] <= total[s];
            end

            // The code below 50% stands as the one below 84% unless this window falls short of
            // 84% too.
            if (rising[s]) begin
                above_50_code[s]  <= code;
                above_50_count[s] <= total[s];
                below_84_code[s]  <= below_50_code[s];
                below_84_count[s] <= below_50_count[s];
            end

            if (next_point[s] == MIDDLE) begin
                below_84_code[s]  <= code;
                below_84_count[s] <= total[s];
            end

            if (finishing[s]) begin
                above_84_code[s]  <= code;
                above_84_count[s] <= total[s];
            end
        end
        point <= next_point;
    endtask

    always_ff @(posedge phi1 or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            start_held <= 1'b0;
            chopping   <= 1'b0;
            chop       <= 1'b0;
            dout       <= 1'b0;
            code       <= START;
            clear_search(1'b0);
        end else begin
            start_held <= start;
            dout       <= demodulated;
            chop       <= busy && chopping && !chop;

            if (busy) begin
                cycle <= window_end ? '0 : cycle + 1'b1;
                for (int s = 0; s < STATES; s++)
                    count[s] <= window_end ? '0 : total[s];
            end

            case (state)

                // A search starts on a rising start, so a start held high does not repeat it and
                // the finished results stay readable. The chop mode is taken here and held.
                IDLE, FINISHED: begin
                    if (start && !start_held) begin
                        state    <= SEARCH;
                        chopping <= chop_mode;
                        code     <= START;
                        clear_search(chop_mode);
                    end
                end

                SEARCH: begin
                    if (window_end) begin
                        if ((|rising) && !has_anchor) begin
                            start_flag <= 1'b1;
                            state      <= FINISHED;

                        // A coarse window that meets a 50% point records nothing and steps
                        // finely from the last code at which the states still short of 50%
                        // were all below it.
                        end else if (!fine && (|rising)) begin
                            fine <= 1'b1;
                            code <= saturate(return_code);

                        end else begin
                            record_window();
                            anchor     <= code;
                            has_anchor <= 1'b1;
                            if (all_crossed) begin
                                state <= FINISHED;
                            end else if (!fine || coarse_again) begin
                                fine <= 1'b0;
                                step_or_finish(coarse_code);
                            end else begin
                                step_or_finish(fine_code);
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign busy = (state == SEARCH);
    assign done = (state == FINISHED);

    // ---------------------------------------------------------------------------------------------
    // Register read
    // ---------------------------------------------------------------------------------------------

    function automatic logic [15:0] widen_code(input code_t value);
        return 16'($signed(value));
    endfunction

    // Status and code, then each chop state's eight records. Addresses past the map read 0.
    localparam int REGISTERS = 2 + 8 * STATES;

    logic [REGISTERS-1:0][15:0] registers;

    assign registers[0] = {11'd0, chopping, start_flag, range_flag, done, busy};
    assign registers[1] = widen_code(code);

    for (genvar s = 0; s < STATES; s++) begin : state_records
        assign registers[2 + 8 * s] = widen_code(below_50_code[s]);
        assign registers[3 + 8 * s] = 16'(below_50_count[s]);
        assign registers[4 + 8 * s] = widen_code(above_50_code[s]);
        assign registers[5 + 8 * s] = 16'(above_50_count[s]);
        assign registers[6 + 8 * s] = widen_code(below_84_code[s]);
        assign registers[7 + 8 * s] = 16'(below_84_count[s]);
        assign registers[8 + 8 * s] = widen_code(above_84_code[s]);
        assign registers[9 + 8 * s] = 16'(above_84_count[s]);
    end

    assign rdata = (addr < REGISTERS) ? registers[addr] : 16'd0;

endmodule
