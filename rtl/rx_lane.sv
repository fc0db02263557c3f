// =============================================================================
// rx_lane.sv              Receive word path, checker and training sequencer
// =============================================================================

module rx_lane (
    input  logic        clk,
    input  logic        reset_n,

    // host port
    input  logic [7:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    // deserialisers, on the recovered clock
    input  logic        clk_half,
    input  logic        q0_even,
    input  logic        q1_even,
    input  logic        q0_odd,
    input  logic        q1_odd,

    // comparator outputs read as levels in cal mode
    input  logic        data_level,
    input  logic        clock_level,

    // analog controls
    output logic        bias_en,
    output logic        comparator_en,
    output logic        cal,
    output logic        short_mode,
    output logic        divider_reset,
    output logic [4:0]  os_data,
    output logic [4:0]  os_clock,
    output logic [5:0]  th_data,
    output logic [5:0]  th_clock,
    output logic [5:0]  deskew,

    // user bytes
    output logic [7:0]  user_data,
    output logic        user_valid,
    output logic        trained,
    output logic        aligned
);

    // =========================================================================
    // Settings
    // =========================================================================

    localparam int TRIM_WAIT       = 16;     // word clocks per cal-mode read
    localparam int CLOCK_SETTLE    = 4;      // word clocks before an edge window
    localparam int WINDOW          = 8;      // word clocks per edge window
    localparam int EDGES_LOW       = 15;     // two clk_half edges a word clock
    localparam int EDGES_HIGH      = 17;
    localparam int FLUSH_WORDS     = 12;     // pipeline and checker memory after a code change
    localparam int CHECK_WORDS     = 4;
    localparam int COARSE_STEP     = 8;
    localparam int LOCK_COLD       = 64;
    localparam int LOCK_IDLE       = 16;
    localparam int QUIET_WORDS     = 16;     // words without a data transition

    localparam logic [12:0] LIMIT_CLOCK_WAIT   = 13'd256;
    localparam logic [12:0] LIMIT_CLOCK_SEARCH = 13'd512;
    localparam logic [12:0] LIMIT_DATA_WAIT    = 13'd64;
    localparam logic [12:0] LIMIT_SEARCH       = 13'd512;
    localparam logic [12:0] LIMIT_LOCK         = 13'd512;
    localparam logic [12:0] LIMIT_MARKER       = 13'd4095;

    localparam logic [15:0] MARKER = 16'h00FF;

    typedef enum logic [3:0] {
        OFF          = 4'd0,
        SETTLE       = 4'd1,
        OFFSET       = 4'd2,
        CLOCK_WAIT   = 4'd3,
        CLOCK_SEARCH = 4'd4,
        DATA_WAIT    = 4'd5,
        SEARCH       = 4'd6,
        LOCK         = 4'd7,
        MARKER_WAIT  = 4'd8,
        RUN          = 4'd9,
        IDLE         = 4'd10,
        FAILED       = 4'd11,
        SCAN         = 4'd12
    } state_t;

    // flag bits of the status register
    localparam int NO_SIGNAL_DATA  = 0;
    localparam int NO_SIGNAL_CLOCK = 1;
    localparam int CAL_FAIL_DATA   = 2;
    localparam int CAL_FAIL_CLOCK  = 3;
    localparam int TIME_OUT        = 4;
    localparam int NO_EYE          = 5;
    localparam int CLOCK_LOST      = 6;
    localparam int FIFO_ERROR      = 7;
    localparam int MARKER_MISS     = 8;
    localparam int NO_CLEAN_CLOCK  = 9;

    // range-end bits
    localparam int END_DESKEW_LOW  = 0;
    localparam int END_DESKEW_HIGH = 1;
    localparam int END_TH_LOW      = 2;
    localparam int END_TH_HIGH     = 3;
    localparam int END_TH_CLOCK    = 4;

    // =========================================================================
    // Registers
    // =========================================================================

    logic        enable, idle_request, short_request, force_codes, clear_errors;
    logic [7:0]  settle_cold, settle_idle;
    logic [5:0]  force_th_data, force_th_clock, force_deskew;
    logic [4:0]  force_os_data, force_os_clock;

    state_t      state;
    logic [9:0]  flags;
    logic [4:0]  range_end;
    logic [5:0]  code_th_data, code_th_clock, code_deskew;
    logic [4:0]  code_os_data, code_os_clock;
    logic [15:0] error_count;
    logic [15:0] wake_count;
    logic [5:0]  edge_count;

    registers register_block (
        .clk            (clk),
        .reset_n        (reset_n),
        .address        (address),
        .write_data     (write_data),
        .write_enable   (write_enable),
        .read_data      (read_data),
        .enable         (enable),
        .idle           (idle_request),
        .short_mode     (short_request),
        .force_codes    (force_codes),
        .settle_cold    (settle_cold),
        .settle_idle    (settle_idle),
        .force_th_data  (force_th_data),
        .force_th_clock (force_th_clock),
        .force_os_data  (force_os_data),
        .force_os_clock (force_os_clock),
        .force_deskew   (force_deskew),
        .clear_errors   (clear_errors),
        .state          (state),
        .trained        (trained),
        .aligned        (aligned),
        .flags          (flags),
        .range_end      (range_end),
        .th_data        (th_data),
        .th_clock       (th_clock),
        .os_data        (os_data),
        .os_clock       (os_clock),
        .deskew         (deskew),
        .error_count    (error_count),
        .wake_count     (wake_count),
        .edge_count     (edge_count)
    );

    assign th_data  = force_codes ? force_th_data  : code_th_data;
    assign th_clock = force_codes ? force_th_clock : code_th_clock;
    assign os_data  = force_codes ? force_os_data  : code_os_data;
    assign os_clock = force_codes ? force_os_clock : code_os_clock;
    assign deskew   = force_codes ? force_deskew   : code_deskew;

    // =========================================================================
    // Recovered clock domain
    // =========================================================================
    // The flush is a local flop, applied asynchronously here and released
    // through two clk_half flops, so it acts while the recovered clock is
    // stopped.

    logic       fifo_flush;
    logic       recovered_reset;
    logic [1:0] release_chain;
    logic       recovered_run;
    logic [3:0] nibble;
    logic [3:0] first_nibble;
    logic       second_nibble;
    logic [7:0] recovered_word;
    logic       recovered_write;
    logic [4:0] edge_binary;
    logic [4:0] edge_gray;

    assign recovered_reset = !reset_n || fifo_flush;

    always_ff @(posedge clk_half or posedge recovered_reset)
        if (recovered_reset)
            release_chain <= '0;
        else
            release_chain <= {release_chain[0], 1'b1};

    assign recovered_run = release_chain[1];

    // word stage, first bit in bit 0
    always_ff @(posedge clk_half or posedge recovered_reset)
        if (recovered_reset) begin
            nibble          <= '0;
            first_nibble    <= '0;
            second_nibble   <= 1'b0;
            recovered_word  <= '0;
            recovered_write <= 1'b0;
        end else begin
            nibble          <= {q0_odd, q0_even, q1_odd, q1_even};
            recovered_write <= 1'b0;
            if (recovered_run) begin
                second_nibble <= !second_nibble;
                if (second_nibble) begin
                    recovered_word  <= {nibble, first_nibble};
                    recovered_write <= 1'b1;
                end else
                    first_nibble <= nibble;
            end
        end

    // clk_half edge counter, Gray coded for the crossing
    always_ff @(posedge clk_half or negedge reset_n)
        if (!reset_n) begin
            edge_binary <= '0;
            edge_gray   <= '0;
        end else begin
            edge_binary <= edge_binary + 5'd1;
            edge_gray   <= (edge_binary + 5'd1) ^ ((edge_binary + 5'd1) >> 1);
        end

    // =========================================================================
    // Crossing
    // =========================================================================

    logic       word_valid;
    logic [7:0] word;
    logic       underflow, overflow;

    word_fifo fifo (
        .write_clk    (clk_half),
        .write_reset  (recovered_reset),
        .write_enable (recovered_write),
        .write_word   (recovered_word),
        .read_clk     (clk),
        .read_reset   (recovered_reset),
        .read_valid   (word_valid),
        .read_word    (word),
        .underflow    (underflow),
        .overflow     (overflow)
    );

    logic [4:0] edge_gray_synced;
    logic [4:0] edge_synced;
    logic [4:0] edge_previous;
    logic [4:0] edge_delta;

    synchroniser #(.WIDTH(5), .STAGES(3)) edge_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .in      (edge_gray),
        .out     (edge_gray_synced)
    );

    assign edge_synced = edge_gray_synced ^ (edge_gray_synced >> 1) ^ (edge_gray_synced >> 2) ^
                         (edge_gray_synced >> 3) ^ (edge_gray_synced >> 4);

    assign edge_delta = edge_synced - edge_previous;

    logic data_level_synced, clock_level_synced;

    synchroniser #(.WIDTH(2), .STAGES(3)) level_sync (
        .clk     (clk),
        .reset_n (reset_n),
        .in      ({clock_level, data_level}),
        .out     ({clock_level_synced, data_level_synced})
    );

    // =========================================================================
    // Edge windows
    // =========================================================================
    // Windows run back to back; window_start restarts one after a code change.

    logic       window_start;
    logic [3:0] window_timer;
    logic [5:0] window_sum;
    logic       window_done;
    logic       clock_good;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            edge_previous <= '0;
            window_timer  <= '0;
            window_sum    <= '0;
            window_done   <= 1'b0;
            edge_count    <= '0;
        end else begin
            edge_previous <= edge_synced;
            window_done   <= 1'b0;
            if (window_start) begin
                window_timer <= '0;
                window_sum   <= '0;
            end else if (window_timer == WINDOW - 1) begin
                edge_count   <= window_sum + {1'b0, edge_delta};
                window_done  <= 1'b1;
                window_timer <= '0;
                window_sum   <= '0;
            end else begin
                window_timer <= window_timer + 4'd1;
                window_sum   <= window_sum + {1'b0, edge_delta};
            end
        end

    assign clock_good = edge_count >= EDGES_LOW && edge_count <= EDGES_HIGH;

    // =========================================================================
    // Checker and alignment window
    // =========================================================================

    logic        checker_clear;
    logic        checker_restart;
    logic        checked;
    logic [3:0]  bit_errors;
    logic [7:0]  error_bits;
    logic        transition;
    logic [7:0]  previous_word, older_word;
    logic [7:0]  checked_word;
    logic [23:0] recent;

    prbs_checker word_checker (
        .clk        (clk),
        .reset_n    (reset_n),
        .clear      (checker_clear),
        .restart    (checker_restart),
        .in_valid   (word_valid),
        .in_word    (word),
        .out_valid  (checked),
        .bit_errors (bit_errors),
        .error_bits (error_bits),
        .transition (transition)
    );

    // checked_word is the word that the checker has just judged
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            checked_word  <= '0;
            previous_word <= '0;
            older_word    <= '0;
        end else if (checker_clear) begin
            checked_word  <= '0;
            previous_word <= '0;
            older_word    <= '0;
        end else if (word_valid) begin
            checked_word  <= word;
            previous_word <= checked_word;
            older_word    <= previous_word;
        end

    assign recent = {checked_word, previous_word, older_word};

    // position of the first wrong bit of a word
    function automatic logic [2:0] first_error(input logic [7:0] errors);
        for (int k = 0; k < 8; k++)
            if (errors[k])
                return 3'(k);
        return 3'd0;
    endfunction

    // =========================================================================
    // Search step
    // =========================================================================
    // One step of a search away from a passing start code. The coarse pass
    // moves eight codes at a time, clamped to the range end, until a code
    // fails; the fine pass then halves the gap between the last passing and
    // the first failing code. A search that passes at the range end takes
    // the end as its bound.

    logic       search_up;
    logic       search_fine;
    logic       search_first;
    logic [5:0] search_code;
    logic [5:0] search_pass;
    logic [5:0] search_fail;
    logic       step_pass;

    logic       step_finished;
    logic       step_at_end;
    logic       step_start_failed;
    logic [5:0] step_bound;
    logic [5:0] step_next_code;
    logic       step_next_fine;
    logic [5:0] step_next_fail;
    logic [5:0] step_next_pass;

    function automatic logic [5:0] coarse_next(input logic [5:0] code, input logic up);
        if (up)
            return code >= 6'd63 - COARSE_STEP ? 6'd63 : code + COARSE_STEP;
        else
            return code <= COARSE_STEP ? 6'd0 : code - COARSE_STEP;
    endfunction

    function automatic logic adjacent(input logic [5:0] a, input logic [5:0] b);
        return a + 6'd1 == b || b + 6'd1 == a;
    endfunction

    function automatic logic [5:0] between(input logic [5:0] a, input logic [5:0] b);
        return 6'((7'(a) + 7'(b)) >> 1);
    endfunction

    always_comb begin
        step_finished     = 1'b0;
        step_at_end       = 1'b0;
        step_start_failed = 1'b0;
        step_bound        = search_pass;
        step_next_code    = search_code;
        step_next_fine    = search_fine;
        step_next_fail    = search_fail;
        step_next_pass    = search_pass;
        if (step_pass) begin
            step_next_pass = search_code;
            step_bound     = search_code;
            if (search_code == (search_up ? 6'd63 : 6'd0)) begin
                step_finished = 1'b1;
                step_at_end   = 1'b1;
            end else if (!search_fine)
                step_next_code = coarse_next(search_code, search_up);
            else if (adjacent(search_code, search_fail))
                step_finished = 1'b1;
            else
                step_next_code = between(search_code, search_fail);
        end else if (search_first) begin
            step_finished     = 1'b1;
            step_start_failed = 1'b1;
        end else begin
            step_next_fine = 1'b1;
            step_next_fail = search_code;
            if (adjacent(search_pass, search_code))
                step_finished = 1'b1;
            else
                step_next_code = between(search_pass, search_code);
        end
    end

    // =========================================================================
    // Sequencer
    // =========================================================================

    logic [12:0] state_timer;
    logic [7:0]  step_timer;
    logic [3:0]  step_words;
    logic        step_measuring;
    logic        step_errors;
    logic        warm;
    logic        counting_wake;
    logic [2:0]  trim_step;
    logic        first_data, first_clock;
    logic [2:0]  search_index;
    logic [5:0]  bound_high;
    logic [6:0]  lock_words;
    logic [3:0]  flush_words;
    logic [3:0]  errors_older, errors_oldest;
    logic        errors_eligible;
    logic        enable_seen;
    logic [2:0]  marker_offset_kept;
    logic [5:0]  search_start;
    logic [5:0]  centre;
    logic [5:0]  loss_code;
    logic [5:0]  clock_top;
    logic [5:0]  threshold_start;
    logic [3:0]  scan_index;
    logic        step_measured;
    logic        trim_detector;
    logic [4:0]  set_trim_data, set_trim_clock;
    logic [4:0]  pass_trim_data, pass_trim_clock;
    logic        out_of_range_data, out_of_range_clock;
    logic        marker_pending;
    logic [1:0]  marker_words;
    logic [2:0]  marker_start;
    logic        marker_accept;
    logic [4:0]  quiet_words;
    logic        watching_data;
    logic [14:0] scramble_state;
    logic [14:0] scramble_next;
    logic [7:0]  scramble_word;

    assign step_measured = checked && step_measuring && step_words == CHECK_WORDS - 1;

    function automatic logic [5:0] scan_code(input logic [2:0] index);
        case (index)
            3'd0:    return 6'd24;
            3'd1:    return 6'd40;
            3'd2:    return 6'd16;
            3'd3:    return 6'd48;
            3'd4:    return 6'd8;
            3'd5:    return 6'd56;
            3'd6:    return 6'd0;
            default: return 6'd63;
        endcase
    endfunction

    // threshold codes outwards from the start: +4, -4, +8, -8, ... +16, -16
    function automatic logic [5:0] scan_threshold(input logic [5:0] start, input logic [2:0] index);
        logic [6:0] offset;
        offset = 7'd4 * (7'(index[2:1]) + 7'd1);
        if (!index[0])
            return 7'(start) + offset > 7'd63 ? 6'd63 : 6'(7'(start) + offset);
        else
            return 7'(start) < offset ? 6'd0 : 6'(7'(start) - offset);
    endfunction

    assign centre    = between(step_bound, bound_high);
    assign loss_code = step_at_end ? 6'd63 : step_bound + 6'd1;

    // -------------------------------------------------------------------------
    // Offset search results
    // -------------------------------------------------------------------------
    // A pass ends with the last magnitude at which the level had not yet
    // flipped. The mean of the two detectors' codes is truncated toward zero.

    assign pass_trim_data     = {code_os_data[4:1], data_level_synced == first_data};
    assign pass_trim_clock    = {code_os_clock[4:1], clock_level_synced == first_clock};
    assign out_of_range_data  = code_os_data[3:0] == 4'hF && data_level_synced == first_data;
    assign out_of_range_clock = code_os_clock[3:0] == 4'hF && clock_level_synced == first_clock;

    function automatic logic [4:0] centred(input logic [4:0] set_code, input logic [4:0] reset_code);
        int sum, mean;
        sum  = (set_code[4] ? int'(set_code[3:0]) : -int'(set_code[3:0])) +
               (reset_code[4] ? int'(reset_code[3:0]) : -int'(reset_code[3:0]));
        mean = sum / 2;
        return mean > 0 ? {1'b1, 4'(mean)} : {1'b0, 4'(-mean)};
    endfunction

    // -------------------------------------------------------------------------
    // End marker and user words
    // -------------------------------------------------------------------------
    // The first checker error after lock is where the training PRBS ends. The
    // marker is taken only if it starts at exactly that bit, seen two words
    // later. Two clean words after a miss mean a lone bit error in the PRBS,
    // and the wait goes on.

    assign marker_accept = state == MARKER_WAIT && checked && marker_pending && marker_words == 2'd1 &&
                           recent[marker_start +: 16] == MARKER && !idle_request;

    assign {scramble_next, scramble_word} = lane_map::scramble_advance(scramble_state);

    // search order
    localparam logic [2:0] DESKEW_HIGH    = 3'd0;
    localparam logic [2:0] DESKEW_LOW     = 3'd1;
    localparam logic [2:0] THRESHOLD_HIGH = 3'd2;
    localparam logic [2:0] THRESHOLD_LOW  = 3'd3;
    localparam logic [2:0] CLOCK_FLOOR    = 3'd4;
    localparam logic [2:0] FINAL_HIGH     = 3'd5;
    localparam logic [2:0] FINAL_LOW      = 3'd6;

    function automatic logic searches_deskew(input logic [2:0] index);
        return index == DESKEW_HIGH || index == DESKEW_LOW || index == FINAL_HIGH || index == FINAL_LOW;
    endfunction

    task automatic begin_search(input logic [5:0] start, input logic up, input logic known);
        search_start   <= start;
        search_up      <= up;
        search_fine    <= 1'b0;
        search_first   <= !known;
        search_pass    <= start;
        search_fail    <= start;
        search_code    <= known ? coarse_next(start, up) : start;
        step_timer     <= '0;
        step_words     <= '0;
        step_measuring <= 1'b0;
        step_errors    <= 1'b0;
    endtask

    task automatic fail_with(input int flag);
        flags[flag] <= 1'b1;
        state       <= FAILED;
    endtask

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state          <= OFF;
            flags          <= '0;
            range_end      <= '0;
            code_th_data   <= '0;
            code_th_clock  <= '0;
            clock_top      <= '0;
            threshold_start <= '0;
            code_deskew    <= 6'd32;
            code_os_data   <= '0;
            code_os_clock  <= '0;
            error_count    <= '0;
            wake_count     <= '0;
            counting_wake  <= 1'b0;
            state_timer    <= '0;
            step_timer     <= '0;
            step_words     <= '0;
            step_measuring <= 1'b0;
            step_errors    <= 1'b0;
            warm           <= 1'b0;
            trim_step      <= '0;
            first_data     <= 1'b0;
            first_clock    <= 1'b0;
            search_index   <= '0;
            search_up      <= 1'b0;
            search_fine    <= 1'b0;
            search_first   <= 1'b0;
            search_code    <= '0;
            search_pass    <= '0;
            search_fail    <= '0;
            search_start   <= '0;
            scan_index     <= '0;
            bound_high     <= '0;
            lock_words     <= '0;
            flush_words    <= '0;
            errors_older   <= '0;
            errors_oldest  <= '0;
            trained        <= 1'b0;
            aligned        <= 1'b0;
            marker_offset_kept <= '0;
            trim_detector  <= 1'b0;
            set_trim_data  <= '0;
            set_trim_clock <= '0;
            marker_pending <= 1'b0;
            marker_words   <= '0;
            marker_start   <= '0;
            quiet_words    <= '0;
            scramble_state <= lane_map::SCRAMBLE_SEED;
            user_data      <= '0;
            user_valid     <= 1'b0;
            enable_seen    <= 1'b0;
        end else begin
            enable_seen <= enable;
            user_valid  <= 1'b0;
            state_timer <= state_timer + 13'd1;
            if (counting_wake && wake_count != 16'hFFFF)
                wake_count <= wake_count + 16'd1;

            // flush, then check, for one data search step
            if ((state == SEARCH || state == SCAN) && checked) begin
                step_words <= step_words + 4'd1;
                if (!step_measuring) begin
                    if (step_words == FLUSH_WORDS - 1) begin
                        step_measuring <= 1'b1;
                        step_words     <= '0;
                        step_errors    <= 1'b0;
                    end
                end else begin
                    step_errors <= step_errors || bit_errors != '0;
                    if (step_words == CHECK_WORDS - 1) begin
                        step_measuring <= 1'b0;
                        step_words     <= '0;
                    end
                end
            end

            case (state)

                // -------------------------------------------------------------
                OFF: begin
                    if (enable && !enable_seen) begin
                        state         <= SETTLE;
                        state_timer   <= '0;
                        warm          <= 1'b0;
                        flags         <= '0;
                        range_end     <= '0;
                        code_os_data  <= '0;
                        code_os_clock <= '0;
                        code_th_data  <= '0;
                        code_th_clock <= '0;
                        code_deskew   <= 6'd32;
                        error_count   <= '0;
                        wake_count    <= 16'd1;
                        counting_wake <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                SETTLE: begin
                    if (state_timer + 13'd1 >= {5'd0, warm ? settle_idle : settle_cold}) begin
                        state_timer   <= '0;
                        trim_step     <= '0;
                        trim_detector <= 1'b0;
                        step_timer    <= '0;
                        if (warm || force_codes)
                            state <= CLOCK_WAIT;
                        else
                            state <= OFFSET;
                    end
                end

                // -------------------------------------------------------------
                // Both comparators at once, first the set detectors (short
                // low), then the reset detectors: read at trim zero, pick the
                // sign, then successive approximation on the magnitude.
                OFFSET: begin
                    step_timer <= step_timer + 8'd1;
                    if (step_timer == TRIM_WAIT - 1) begin
                        step_timer <= '0;
                        trim_step  <= trim_step + 3'd1;
                        if (trim_step == 3'd0) begin
                            first_data    <= data_level_synced;
                            first_clock   <= clock_level_synced;
                            code_os_data  <= {!data_level_synced, 4'b1000};
                            code_os_clock <= {!clock_level_synced, 4'b1000};
                        end else if (trim_step != 3'd4) begin
                            if (data_level_synced != first_data)
                                code_os_data[4 - trim_step] <= 1'b0;
                            if (clock_level_synced != first_clock)
                                code_os_clock[4 - trim_step] <= 1'b0;
                            code_os_data[3 - trim_step]  <= 1'b1;
                            code_os_clock[3 - trim_step] <= 1'b1;
                        end else if (out_of_range_data || out_of_range_clock) begin
                            flags[CAL_FAIL_DATA]  <= out_of_range_data;
                            flags[CAL_FAIL_CLOCK] <= out_of_range_clock;
                            state                 <= FAILED;
                        end else if (!trim_detector) begin
                            set_trim_data  <= pass_trim_data;
                            set_trim_clock <= pass_trim_clock;
                            code_os_data   <= '0;
                            code_os_clock  <= '0;
                            trim_detector  <= 1'b1;
                            trim_step      <= '0;
                        end else begin
                            code_os_data  <= centred(set_trim_data, pass_trim_data);
                            code_os_clock <= centred(set_trim_clock, pass_trim_clock);
                            trim_detector <= 1'b0;
                            state         <= CLOCK_WAIT;
                            state_timer   <= '0;
                        end
                    end
                end

                // -------------------------------------------------------------
                CLOCK_WAIT: begin
                    if (window_done && clock_good) begin
                        state_timer <= '0;
                        if (warm || force_codes)
                            state <= DATA_WAIT;
                        else begin
                            state <= CLOCK_SEARCH;
                            begin_search(6'd0, 1'b1, 1'b1);
                            code_th_clock <= coarse_next(6'd0, 1'b1);
                        end
                    end else if (state_timer >= LIMIT_CLOCK_WAIT)
                        fail_with(NO_SIGNAL_CLOCK);
                end

                // -------------------------------------------------------------
                // Raise the clock threshold until edges are lost. The data
                // searches run with the clock at three quarters of the top
                // code, above the low codes where the latch can fall back
                // after a large lobe; the floor is searched once the data
                // codes can judge it.
                CLOCK_SEARCH: begin
                    step_timer <= step_timer + 8'd1;
                    if (!step_measuring) begin
                        if (step_timer == CLOCK_SETTLE - 1) begin
                            step_measuring <= 1'b1;
                            step_timer     <= '0;
                        end
                    end else if (window_done && step_timer > 8'd1) begin
                        step_measuring <= 1'b0;
                        step_timer     <= '0;
                        search_first   <= 1'b0;
                        search_code    <= step_next_code;
                        search_fine    <= step_next_fine;
                        search_fail    <= step_next_fail;
                        search_pass    <= step_next_pass;
                        if (step_finished) begin
                            clock_top                <= step_bound;
                            threshold_start          <= loss_code >> 1;
                            code_th_clock            <= step_bound - (step_bound >> 2);
                            range_end[END_TH_CLOCK]  <= step_at_end;
                            state                    <= DATA_WAIT;
                            state_timer              <= '0;
                        end else
                            code_th_clock <= step_next_code;
                    end
                    if (state_timer >= LIMIT_CLOCK_SEARCH)
                        fail_with(TIME_OUT);
                end

                // -------------------------------------------------------------
                DATA_WAIT: begin
                    if (checked && transition) begin
                        state_timer <= '0;
                        if (warm || force_codes) begin
                            state       <= LOCK;
                            lock_words  <= '0;
                            flush_words <= 4'(FLUSH_WORDS);
                        end else begin
                            state        <= SEARCH;
                            search_index <= '0;
                            code_th_data <= threshold_start;
                            begin_search(6'd32, 1'b1, 1'b0);
                            code_deskew  <= 6'd32;
                        end
                    end else if (state_timer >= LIMIT_DATA_WAIT)
                        fail_with(NO_SIGNAL_DATA);
                end

                // -------------------------------------------------------------
                // Deskew window edges at the starting threshold, threshold
                // bounds at the window centre, the clock floor, then the
                // deskew edges again at the final clock threshold.
                SEARCH: begin
                    if (step_measured) begin
                        search_first <= 1'b0;
                        search_code  <= step_next_code;
                        search_fine  <= step_next_fine;
                        search_fail  <= step_next_fail;
                        search_pass  <= step_next_pass;
                        if (step_start_failed && search_index == CLOCK_FLOOR)
                            fail_with(NO_CLEAN_CLOCK);
                        else if (step_start_failed) begin
                            state       <= SCAN;
                            state_timer <= '0;
                            scan_index   <= '0;
                            code_th_data <= scan_threshold(threshold_start, 3'd0);
                        end else if (!step_finished) begin
                            if (searches_deskew(search_index))
                                code_deskew <= step_next_code;
                            else if (search_index == CLOCK_FLOOR)
                                code_th_clock <= step_next_code;
                            else
                                code_th_data <= step_next_code;
                        end else begin
                            state_timer  <= '0;
                            search_index <= search_index + 3'd1;
                            case (search_index)
                                DESKEW_HIGH, THRESHOLD_HIGH, FINAL_HIGH: begin
                                    bound_high <= step_bound;
                                    begin_search(search_start, 1'b0, 1'b1);
                                    if (searches_deskew(search_index)) begin
                                        range_end[END_DESKEW_HIGH] <= step_at_end;
                                        code_deskew <= coarse_next(search_start, 1'b0);
                                    end else begin
                                        range_end[END_TH_HIGH] <= step_at_end;
                                        code_th_data <= coarse_next(search_start, 1'b0);
                                    end
                                end
                                DESKEW_LOW: begin
                                    range_end[END_DESKEW_LOW] <= step_at_end;
                                    code_deskew <= centre;
                                    begin_search(code_th_data, 1'b1, 1'b1);
                                    code_th_data <= coarse_next(code_th_data, 1'b1);
                                end
                                THRESHOLD_LOW: begin
                                    range_end[END_TH_LOW] <= step_at_end;
                                    code_th_data <= centre;

                                    // Clock floor, halving toward code 0. Code 0 is taken as
                                    // failing and is checked only as a start code.
                                    begin_search(code_th_clock, 1'b0, 1'b0);
                                    search_fine <= 1'b1;
                                    search_fail <= '0;
                                end
                                CLOCK_FLOOR: begin
                                    code_th_clock <= between(step_bound, clock_top);
                                    begin_search(code_deskew, 1'b1, 1'b1);
                                    code_deskew <= coarse_next(code_deskew, 1'b1);
                                end
                                default: begin
                                    range_end[END_DESKEW_LOW] <= step_at_end;
                                    code_deskew <= centre;
                                    state       <= LOCK;
                                    lock_words  <= '0;
                                    flush_words <= '0;
                                end
                            endcase
                        end
                    end
                    if (state_timer >= LIMIT_SEARCH)
                        fail_with(TIME_OUT);
                end

                // -------------------------------------------------------------
                // The eye missed the starting codes: try thresholds around the
                // starting one at the middle deskew code, then deskew codes at
                // the starting threshold, each moving outwards, and start the
                // window search from the first that passes.
                SCAN: begin
                    if (step_measured) begin
                        if (step_pass) begin
                            state        <= SEARCH;
                            state_timer  <= '0;
                            search_index <= '0;
                            begin_search(code_deskew, 1'b1, 1'b1);
                            code_deskew  <= coarse_next(code_deskew, 1'b1);
                        end else if (scan_index == 4'd15)
                            fail_with(NO_EYE);
                        else begin
                            scan_index <= scan_index + 4'd1;
                            if (!scan_index[3] && scan_index != 4'd7)
                                code_th_data <= scan_threshold(threshold_start, 3'(scan_index + 4'd1));
                            else begin
                                code_th_data <= threshold_start;
                                code_deskew  <= scan_code(3'(scan_index + 4'd1));
                            end
                        end
                    end
                    if (state_timer >= LIMIT_SEARCH)
                        fail_with(TIME_OUT);
                end

                // -------------------------------------------------------------
                LOCK: begin
                    if (checked) begin
                        if (flush_words != FLUSH_WORDS)
                            flush_words <= flush_words + 4'd1;
                        else if (bit_errors != '0)
                            lock_words <= '0;
                        else if (lock_words + 7'd1 == (warm ? LOCK_IDLE : LOCK_COLD)) begin
                            trained        <= 1'b1;
                            counting_wake  <= 1'b0;
                            marker_pending <= 1'b0;
                            state          <= MARKER_WAIT;
                            state_timer    <= '0;
                        end else
                            lock_words <= lock_words + 7'd1;
                    end
                    if (state_timer >= LIMIT_LOCK)
                        fail_with(TIME_OUT);
                end

                // -------------------------------------------------------------
                MARKER_WAIT: begin
                    if (idle_request)
                        state <= IDLE;
                    else if (marker_accept) begin
                        aligned            <= 1'b1;
                        marker_offset_kept <= marker_start;
                        marker_pending     <= 1'b0;
                        scramble_state     <= lane_map::SCRAMBLE_SEED;
                        state              <= RUN;
                    end else if (checked && !marker_pending) begin
                        if (bit_errors != '0) begin
                            marker_pending <= 1'b1;
                            marker_words   <= '0;
                            marker_start   <= first_error(error_bits);
                        end
                    end else if (checked) begin
                        marker_words <= marker_words + 2'd1;
                        if (marker_words != 2'd0 && bit_errors != '0)
                            fail_with(MARKER_MISS);
                        else if (marker_words == 2'd2)
                            marker_pending <= 1'b0;
                    end
                    if (state_timer >= LIMIT_MARKER)
                        fail_with(TIME_OUT);
                end

                // -------------------------------------------------------------
                RUN: begin
                    if (idle_request)
                        state <= IDLE;
                    else if (checked) begin
                        user_data      <= 8'({checked_word, previous_word} >> marker_offset_kept) ^ scramble_word;
                        user_valid     <= 1'b1;
                        scramble_state <= scramble_next;
                    end
                end

                // -------------------------------------------------------------
                IDLE: begin
                    if (!idle_request) begin
                        state         <= SETTLE;
                        state_timer   <= '0;
                        warm          <= 1'b1;
                        wake_count    <= 16'd1;
                        counting_wake <= 1'b1;
                    end
                end

                // -------------------------------------------------------------
                default: ;

            endcase

            // checker errors, held back two words so that the end marker's
            // own run and recurrence errors can be dropped
            if (checked) begin
                errors_older  <= errors_eligible ? bit_errors : 4'd0;
                errors_oldest <= errors_older;
                if (marker_accept) begin
                    errors_older  <= '0;
                    errors_oldest <= '0;
                end else if (error_count <= 16'hFFFF - 16'd15)
                    error_count <= error_count + {12'd0, errors_oldest};
            end
            if (clear_errors)
                error_count <= '0;

            // clock and FIFO watch once trained words flow
            if (state == LOCK || state == MARKER_WAIT || state == RUN) begin
                if (window_done && !clock_good)
                    fail_with(CLOCK_LOST);
                if (underflow || overflow)
                    fail_with(FIFO_ERROR);
            end

            // data watch, only where the codes are final and data must move
            if (!watching_data)
                quiet_words <= '0;
            else if (checked) begin
                if (transition)
                    quiet_words <= '0;
                else if (quiet_words == QUIET_WORDS - 1)
                    fail_with(NO_SIGNAL_DATA);
                else
                    quiet_words <= quiet_words + 5'd1;
            end

            if (state == IDLE || state == OFF || state == FAILED || state == SETTLE) begin
                trained <= 1'b0;
                aligned <= 1'b0;
            end

            if (!enable) begin
                state         <= OFF;
                trained       <= 1'b0;
                aligned       <= 1'b0;
                counting_wake <= 1'b0;
            end
        end

    // =========================================================================
    // Outputs to the analog blocks and the crossing
    // =========================================================================

    // The flush is registered because it resets the recovered domain
    // asynchronously, where a decode glitch would act.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            fifo_flush <= 1'b1;
        else
            fifo_flush <= state == OFF || state == IDLE || state == FAILED || state == SETTLE ||
                          state == OFFSET;

    // cal holds the comparator's latch at rest through every settle count
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            cal        <= 1'b0;
            short_mode <= 1'b0;
        end else begin
            cal        <= state == SETTLE || state == OFFSET;
            short_mode <= state == OFFSET ? trim_detector : short_request;
        end

    always_comb begin
        bias_en         = state != OFF;
        comparator_en   = !(state == OFF || state == IDLE || state == FAILED);
        divider_reset   = state == OFF;
        checker_clear   = fifo_flush;
        checker_restart = state == DATA_WAIT && checked && transition;
        watching_data   = state == LOCK || state == MARKER_WAIT || state == RUN;
        window_start    = state == CLOCK_SEARCH && !step_measuring && step_timer == CLOCK_SETTLE - 1;
        errors_eligible = (state == LOCK && flush_words == FLUSH_WORDS) || state == MARKER_WAIT;
        step_pass       = state == CLOCK_SEARCH ? clock_good :
                          !(step_errors || bit_errors != '0) &&
                          (state != SEARCH || search_index != CLOCK_FLOOR || clock_good);
    end

endmodule
