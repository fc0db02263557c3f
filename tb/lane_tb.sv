// =============================================================================
// lane_tb.sv              Self-checking lane testbench around the lane model
// =============================================================================

`timescale 1ps/1fs

module lane_tb;

    import lane_map::*;

    localparam real UI          = 833.333;
    localparam int  WAKE_LIMIT  = 8192;
    localparam int  USER_BYTES  = 64;

    // status flag bits, above state, trained and aligned
    localparam int NO_SIGNAL_DATA  = 6;
    localparam int NO_SIGNAL_CLOCK = 7;
    localparam int CAL_FAIL_DATA   = 8;
    localparam int CAL_FAIL_CLOCK  = 9;
    localparam int NO_EYE          = 11;
    localparam int FIFO_ERROR      = 13;
    localparam int MARKER_MISS     = 14;
    localparam int NO_CLEAN_CLOCK  = 15;

    localparam logic [3:0] STATE_RUN    = 4'd9;
    localparam logic [3:0] STATE_IDLE   = 4'd10;
    localparam logic [3:0] STATE_FAILED = 4'd11;

    // transmit phases
    localparam logic [2:0] SENDING_MARKER = 3'd5;
    localparam logic [2:0] SENDING_DATA   = 3'd6;

    // =========================================================================
    // Clocks
    // =========================================================================
    // ph0 and the local word clock come from one reference, so they keep
    // their phase unless local_stretch is set.

    logic ph0 = 1'b0;
    logic clk = 1'b0;
    real  local_phase   = 1234.5;
    real  local_stretch = 0.0;

    always #(2.0 * UI) ph0 = !ph0;

    initial begin
        void'($value$plusargs("local_phase=%f", local_phase));
        #(local_phase);
        forever #(4.0 * UI * (1.0 + local_stretch)) clk = !clk;
    end

    // =========================================================================
    // Transmit die
    // =========================================================================

    logic        tx_reset_n = 1'b1;
    logic        tx_wake    = 1'b0;
    logic        tx_idle    = 1'b0;
    logic [11:0] silent_words        = 12'd112;
    logic [11:0] clock_words         = 12'd16;
    logic [11:0] train_words         = 12'd1792;
    logic [11:0] resume_silent_words = 12'd4;
    logic [11:0] resume_clock_words  = 12'd8;
    logic [11:0] resume_train_words  = 12'd256;
    logic [3:0]  d;
    logic        clock_en;
    logic        user_take;
    integer      user_index = 0;
    logic        user_zero  = 1'b0;

    function automatic logic [7:0] user_pattern(input integer index);
        return 8'(index * 73 + 5) ^ 8'(index >> 3);
    endfunction

    always @(posedge ph0)
        if (user_take)
            user_index <= user_index + 1;

    tx_lane transmit (
        .ph0                 (ph0),
        .reset_n             (tx_reset_n),
        .wake                (tx_wake),
        .idle                (tx_idle),
        .silent_words        (silent_words),
        .clock_words         (clock_words),
        .train_words         (train_words),
        .resume_silent_words (resume_silent_words),
        .resume_clock_words  (resume_clock_words),
        .resume_train_words  (resume_train_words),
        .user_data           (user_zero ? 8'h00 : user_pattern(user_index)),
        .user_take           (user_take),
        .d                   (d),
        .clock_en            (clock_en)
    );

    // =========================================================================
    // Lane and receive die
    // =========================================================================

    logic        rx_reset_n   = 1'b1;
    logic [7:0]  address      = '0;
    logic [15:0] write_data   = '0;
    logic        write_enable = 1'b0;
    logic [15:0] read_data;
    logic        bias_en, comparator_en, cal, short_mode, divider_reset;
    logic [4:0]  os_data, os_clock;
    logic [5:0]  th_data, th_clock, deskew;
    logic        data_level, clock_level, clk_half;
    logic        q0_even, q1_even, q0_odd, q1_odd;
    logic [7:0]  user_data;
    logic        user_valid, trained, aligned;

    lane_model #(.UI(UI)) model (.*);

    rx_lane receive (.*, .reset_n(rx_reset_n));

    // =========================================================================
    // Host and checks
    // =========================================================================

    string  case_name;
    string  table_path;
    integer failures  = 0;
    logic   tracing   = 1'b0;
    integer clock_count = 0;

    always @(posedge clk)
        clock_count <= clock_count + 1;

    task automatic write_register(input logic [7:0] where, input logic [15:0] value);
        @(negedge clk);
        address      = where;
        write_data   = value;
        write_enable = 1'b1;
        @(negedge clk);
        write_enable = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] where, output logic [15:0] value);
        @(negedge clk);
        address = where;
        @(negedge clk);
        value = read_data;
    endtask

    task automatic report(input string name, input string problem);
        if (problem == "")
            $display("case %s pass", name);
        else begin
            $display("case %s fail %s", name, problem);
            failures = failures + 1;
        end
    endtask

    // -------------------------------------------------------------------------
    // Expected trim
    // -------------------------------------------------------------------------
    // Each detector's trim is the last signed trim, counted out from zero,
    // before its cal-mode level flips. The code in use is the mean of the two,
    // truncated toward zero.

    function automatic logic cal_level(input int base, input int trim);
        return model.lane_table[base + (trim > 0 ? 16 + trim : -trim)][0];
    endfunction

    function automatic int detector_trim(input int base);
        logic first;
        int   trim;
        first = cal_level(base, 0);
        trim  = 0;
        while (trim > -15 && trim < 15 && cal_level(base, first ? trim - 1 : trim + 1) == first)
            trim = first ? trim - 1 : trim + 1;
        return trim;
    endfunction

    function automatic logic [4:0] expected_trim(input int set_base, input int reset_base);
        int mean;
        mean = (detector_trim(set_base) + detector_trim(reset_base)) / 2;
        return mean > 0 ? {1'b1, 4'(mean)} : {1'b0, 4'(-mean)};
    endfunction

    // cal must stay high through every settle count, from the clock after
    // the sequencer enters it
    localparam logic [3:0] STATE_SETTLE = 4'd1;

    logic       cal_dropped  = 1'b0;
    logic [3:0] state_before = 4'd0;

    always @(posedge clk) begin
        if (state_before == STATE_SETTLE && receive.state == STATE_SETTLE && !cal)
            cal_dropped = 1'b1;
        state_before = receive.state;
    end

    task automatic start_lane(input logic short_channel, input logic forced);
        rx_reset_n = 1'b0;
        tx_reset_n = 1'b0;
        tx_wake    = 1'b0;
        tx_idle    = 1'b0;
        repeat (4) @(posedge clk);
        rx_reset_n = 1'b1;
        tx_reset_n = 1'b1;
        silent_words        = 12'(model.settle_cold + 176);
        resume_silent_words = 12'(model.settle_idle);
        write_register(SETTLE, {8'(model.settle_idle), 8'(model.settle_cold)});
        write_register(CONTROL, (short_channel ? SHORT : 16'h0) | (forced ? FORCE : 16'h0));
    endtask

    // Wake request on both dies; returns the word clocks to trained, or -1.
    task automatic wake(input logic [15:0] control, output integer clocks, output integer register_clocks);
        logic [15:0] value;
        user_index  = 0;
        cal_dropped = 1'b0;
        write_register(CONTROL, control);
        tx_wake = 1'b1;
        tx_idle = 1'b0;
        clocks  = 0;
        while (!trained && clocks < WAKE_LIMIT && receive.state != STATE_FAILED) begin
            @(posedge clk);
            clocks = clocks + 1;
            if (tracing)
                $display("trace clock=%0d state=%0d th_data=%0d th_clock=%0d deskew=%0d os_data=%0d os_clock=%0d errors=%0d",
                         clocks, receive.state, th_data, th_clock, deskew, os_data, os_clock,
                         receive.checked ? receive.bit_errors : 4'd0);
        end
        if (!trained)
            clocks = -1;
        read_register(WAKE_COUNT, value);
        register_clocks = value;
    endtask

    // Compare the user bytes that follow the end marker with those sent.
    task automatic check_user_bytes(input integer count, output string problem);
        integer waited;
        integer index;
        problem = "";
        waited  = 0;
        while (!aligned && waited < 4096) begin
            @(posedge clk);
            waited = waited + 1;
        end
        if (!aligned)
            problem = "no end marker after training";
        index = 0;
        while (aligned && index < count && waited < 8192) begin
            @(posedge clk);
            waited = waited + 1;
            if (user_valid) begin
                if (user_data !== (user_zero ? 8'h00 : user_pattern(index)) && problem == "")
                    problem = $sformatf("user byte %0d is %02h, sent %02h", index, user_data,
                                        user_zero ? 8'h00 : user_pattern(index));
                index = index + 1;
            end
        end
        if (index < count && problem == "")
            problem = $sformatf("only %0d of %0d user bytes arrived", index, count);
    endtask

    // Codes in use must sit in the table's open eye and match the registers.
    task automatic check_codes(input logic short_channel, output string problem);
        logic [15:0] status, thresholds, offsets, skew;
        problem = "";
        read_register(STATUS, status);
        read_register(THRESHOLD, thresholds);
        read_register(OFFSET, offsets);
        read_register(DESKEW, skew);
        if (status[15:6] != '0)
            problem = $sformatf("status flags %03h", status[15:6]);
        else if (cal_dropped)
            problem = "cal fell during the settle count";
        else if (short_mode != short_channel)
            problem = $sformatf("short mode %b on the %s channel", short_mode, short_channel ? "short" : "long");
        else if (thresholds != {2'd0, th_clock, 2'd0, th_data} || offsets != {3'd0, os_clock, 3'd0, os_data} ||
                 skew != {10'd0, deskew})
            problem = "code registers differ from the codes applied";
        else if (os_data != expected_trim(16'h1040, 16'h10A0) || os_clock != expected_trim(16'h1060, 16'h10C0))
            problem = $sformatf("trim codes %0d and %0d, the table gives %0d and %0d", os_data, os_clock,
                                expected_trim(16'h1040, 16'h10A0), expected_trim(16'h1060, 16'h10C0));
        else if (model.data_ok(th_data, deskew) != 1)
            problem = $sformatf("data threshold %0d at deskew %0d is outside the eye", th_data, deskew);
        else if (model.clock_mode(th_clock) != 1)
            problem = $sformatf("clock threshold %0d is in clock mode %0d", th_clock, model.clock_mode(th_clock));
    endtask

    // Good codes straight from the table, for the forced-code cases.
    task automatic force_table_codes();
        int best_th, best_skew, best_width, best_clock;
        best_width = -1;
        best_th    = 0;
        best_skew  = 0;
        for (int th = 0; th < 64; th++) begin
            int low, width;
            low = -1;
            width = 0;
            for (int skew = 0; skew < 64; skew++)
                if (model.data_ok(th, skew) == 1) begin
                    if (low < 0) low = skew;
                    width = skew - low + 1;
                end
            if (width > best_width) begin
                best_width = width;
                best_th    = th;
                best_skew  = low + width / 2;
            end
        end
        best_clock = 0;
        for (int th = 0; th < 64; th++)
            if (model.clock_mode(th) == 1 && best_clock == 0)
                best_clock = th;
        write_register(FORCE_THRESHOLD, {2'd0, 6'(best_clock), 2'd0, 6'(best_th)});
        write_register(FORCE_OFFSET, {3'd0, expected_trim(16'h1060, 16'h10C0), 3'd0, expected_trim(16'h1040, 16'h10A0)});
        write_register(FORCE_DESKEW, 16'(best_skew));
    endtask

    // A data coil that opens once the deskew and threshold searches begin,
    // after the no-signal watch has seen transitions.
    logic open_late = 1'b0;

    always @(posedge clk)
        if (open_late && receive.state == 4'd6)
            model.data_open = 1;

    // Eight bit errors sent from the fifth flush word of the clock floor
    // search's first check, so that some reach the checker while it judges
    // at every table latency.
    logic floor_error = 1'b0;

    always @(posedge clk)
        if (floor_error && receive.state == 4'd6 && receive.search_index == 3'd4 && receive.search_first &&
            !receive.step_measuring && receive.step_words == 4'd4) begin
            model.inject = 8;
            floor_error  = 1'b0;
        end

    // Wake, expecting the lane never to train and a flag to be raised.
    task automatic expect_flag(input string name, input logic short_channel, input int flag);
        integer clocks, register_clocks;
        logic [15:0] status;
        start_lane(short_channel, 1'b0);
        wake(ENABLE | (short_channel ? SHORT : 16'h0), clocks, register_clocks);
        read_register(STATUS, status);
        if (clocks >= 0)
            report(name, $sformatf("trained after %0d word clocks", clocks));
        else if (!status[flag])
            report(name, $sformatf("flag bit %0d not raised, status %04h", flag, status));
        else if (status[3:0] != STATE_FAILED)
            report(name, $sformatf("sequencer in state %0d, not failed", status[3:0]));
        else
            report(name, "");
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    task automatic case_wake(input logic short_channel);
        integer cold, cold_register, idle;
        logic [15:0] status, range_bits;
        string problem;

        // cold wake
        start_lane(short_channel, 1'b0);
        tracing = $test$plusargs("trace");
        wake(ENABLE | (short_channel ? SHORT : 16'h0), cold, cold_register);
        tracing = 1'b0;
        problem = "";
        if (cold < 0) begin
            read_register(STATUS, status);
            problem = $sformatf("not trained, status %04h", status);
        end else if (cold_register < cold - 2 || cold_register > cold + 2)
            problem = $sformatf("wake counter reads %0d against %0d", cold_register, cold);
        if (problem == "")
            check_codes(short_channel, problem);
        if (problem == "")
            check_user_bytes(USER_BYTES, problem);
        read_register(RANGE_END, range_bits);
        report("cold", problem);
        if (problem != "") begin
            report("idle", "cold wake failed");
            idle = -1;
        end else
            case_idle(short_channel, idle);
        $display("wake cold_wake=%0d idle_wake=%0d th_data=%0d th_clock=%0d os_data=%0d os_clock=%0d deskew=%0d range_end=%0d",
                 cold, idle, th_data, th_clock, os_data, os_clock, deskew, range_bits[4:0]);
    endtask

    // Idle, then a wake with the kept codes.
    task automatic case_idle(input logic short_channel, output integer idle);
        integer idle_register;
        logic [5:0]  kept_th_data, kept_th_clock, kept_deskew;
        logic [4:0]  kept_os_data, kept_os_clock;
        logic [15:0] status;
        string problem;
        problem       = "";
        kept_th_data  = th_data;
        kept_th_clock = th_clock;
        kept_deskew   = deskew;
        kept_os_data  = os_data;
        kept_os_clock = os_clock;
        write_register(CONTROL, ENABLE | IDLE | (short_channel ? SHORT : 16'h0));
        tx_idle = 1'b1;
        repeat (64) @(posedge clk);
        read_register(STATUS, status);
        if (status[3:0] != STATE_IDLE || trained)
            problem = $sformatf("not idle, status %04h", status);
        tx_idle = 1'b0;
        wake(ENABLE | (short_channel ? SHORT : 16'h0), idle, idle_register);
        if (problem == "" && idle < 0)
            problem = "not trained after idle";
        if (problem == "" && (idle_register < idle - 2 || idle_register > idle + 2))
            problem = $sformatf("wake counter reads %0d against %0d", idle_register, idle);
        if (problem == "" && {th_data, th_clock, deskew, os_data, os_clock} !=
                             {kept_th_data, kept_th_clock, kept_deskew, kept_os_data, kept_os_clock})
            problem = "codes changed over idle";
        if (problem == "")
            check_codes(short_channel, problem);
        if (problem == "")
            check_user_bytes(USER_BYTES, problem);
        report("idle", problem);
    endtask

    // A wake that must train with some codes at their range end.
    task automatic case_range(input string name, input logic short_channel, input logic [4:0] ends,
                              input int centre_deskew, input int centre_clock);
        integer clocks, register_clocks;
        logic [15:0] range_bits;
        string problem;
        start_lane(short_channel, 1'b0);
        wake(ENABLE | (short_channel ? SHORT : 16'h0), clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        if (problem == "")
            check_codes(short_channel, problem);
        read_register(RANGE_END, range_bits);
        if (problem == "" && (range_bits[4:0] & ends) != ends)
            problem = $sformatf("range-end bits %02h, expected %02h set", range_bits[4:0], ends);
        if (problem == "" && centre_deskew >= 0 && deskew != centre_deskew)
            problem = $sformatf("deskew %0d, expected the range centre %0d", deskew, centre_deskew);
        if (problem == "" && centre_clock >= 0 && th_clock != centre_clock)
            problem = $sformatf("clock threshold %0d, expected %0d", th_clock, centre_clock);
        if (problem == "")
            check_user_bytes(USER_BYTES, problem);
        report(name, problem);
    endtask

    task automatic case_tail_clock();
        integer clocks, register_clocks;
        integer lowest_good;
        string problem;
        start_lane(1'b0, 1'b0);
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        lowest_good = 0;
        while (model.clock_mode(lowest_good) == 2)
            lowest_good = lowest_good + 1;
        if (problem == "" && lowest_good == 0)
            problem = "the table has no tail-crossing codes";
        if (problem == "")
            check_codes(1'b0, problem);
        if (problem == "")
            check_user_bytes(USER_BYTES, problem);
        report("tail_clock", problem);
    endtask

    task automatic case_inject();
        integer clocks, register_clocks;
        logic [15:0] count;
        string problem;
        localparam int INJECTED = 5;
        start_lane(1'b0, 1'b0);
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        if (problem == "") begin
            repeat (16) @(posedge clk);
            write_register(ERROR_COUNT, 16'h0);
            for (int i = 0; i < INJECTED; i++) begin
                model.inject = 1;
                repeat (12) @(posedge clk);
            end
            repeat (16) @(posedge clk);
            read_register(ERROR_COUNT, count);
            if (aligned)
                problem = "the end marker came before the errors were counted";
            else if (model.injected != INJECTED)
                problem = $sformatf("model inserted %0d errors", model.injected);
            else if (count != 3 * INJECTED)
                problem = $sformatf("error count %0d for %0d single-bit errors, expected %0d",
                                    count, INJECTED, 3 * INJECTED);
        end
        report("inject", problem);
    endtask

    // The local clock runs 1/1024 slow and then 1/1024 fast, so the recovered
    // clock passes through every phase against it, both ways, while more than
    // 1,000 user bytes cross each time.
    task automatic case_phases();
        integer clocks, register_clocks;
        logic [15:0] status;
        string problem, this_problem;
        problem = "";
        for (int direction = 0; direction < 2; direction++) begin
            local_stretch = direction == 0 ? 1.0 / 1024.0 : -1.0 / 1024.0;
            start_lane(1'b0, 1'b1);
            force_table_codes();
            train_words = 12'd160;
            wake(ENABLE | FORCE, clocks, register_clocks);
            this_problem = clocks < 0 ? "not trained with forced codes" : "";
            if (this_problem == "")
                check_user_bytes(1200, this_problem);
            read_register(STATUS, status);
            if (this_problem == "" && status[FIFO_ERROR])
                this_problem = "FIFO under- or overflow";
            if (this_problem != "" && problem == "")
                problem = $sformatf("local clock %s: %s", direction == 0 ? "slow" : "fast", this_problem);
        end
        local_stretch = 0.0;
        report("phases", problem);
    endtask

    // Every bit offset of the byte against the recovered word.
    task automatic case_word_phase();
        integer clocks, register_clocks;
        string problem, this_problem;
        problem = "";
        for (int slip = 0; slip < 8; slip++) begin
            model.data_slip = slip;
            start_lane(1'b0, 1'b1);
            force_table_codes();
            train_words = 12'd160;
            wake(ENABLE | FORCE, clocks, register_clocks);
            this_problem = clocks < 0 ? "not trained" : "";
            if (this_problem == "")
                check_user_bytes(32, this_problem);
            if (this_problem != "" && problem == "")
                problem = $sformatf("slip %0d: %s", slip, this_problem);
        end
        report("word_phase", problem);
    endtask

    task automatic expect_register(input logic [7:0] where, input logic [15:0] expected, input string what,
                                   inout string problem);
        logic [15:0] value;
        read_register(where, value);
        if (problem == "" && value !== expected)
            problem = $sformatf("%s: register %02h reads %04h, expected %04h", what, where, value, expected);
    endtask

    task automatic case_registers();
        string problem;
        problem = "";
        rx_reset_n = 1'b0;
        repeat (2) @(posedge clk);
        rx_reset_n = 1'b1;

        // reset values
        expect_register(CONTROL,         16'h0000, "reset", problem);
        expect_register(SETTLE,          16'h0410, "reset", problem);
        expect_register(FORCE_THRESHOLD, 16'h1616, "reset", problem);
        expect_register(FORCE_OFFSET,    16'h0000, "reset", problem);
        expect_register(FORCE_DESKEW,    16'h0020, "reset", problem);
        expect_register(STATUS,          16'h0000, "reset", problem);
        expect_register(RANGE_END,       16'h0000, "reset", problem);
        expect_register(ERROR_COUNT,     16'h0000, "reset", problem);
        expect_register(WAKE_COUNT,      16'h0000, "reset", problem);

        // writable fields, unused bits dropped
        write_register(SETTLE, 16'hA55A);
        expect_register(SETTLE,          16'hA55A, "write", problem);
        write_register(FORCE_THRESHOLD, 16'hFFFF);
        expect_register(FORCE_THRESHOLD, 16'h3F3F, "write", problem);
        write_register(FORCE_OFFSET, 16'hFFFF);
        expect_register(FORCE_OFFSET,    16'h1F1F, "write", problem);
        write_register(FORCE_DESKEW, 16'h0015);
        expect_register(FORCE_DESKEW,    16'h0015, "write", problem);
        write_register(CONTROL, 16'hFFF4);
        expect_register(CONTROL,         16'h0004, "write", problem);

        // forced codes reach the outputs
        write_register(CONTROL, FORCE);
        @(posedge clk);
        if (problem == "" && {th_data, th_clock, os_data, os_clock, deskew} != {6'h3F, 6'h3F, 5'h1F, 5'h1F, 6'h15})
            problem = "forced codes do not reach the outputs";

        // read-only registers
        write_register(STATUS, 16'hFFFF);
        expect_register(STATUS,          16'h0000, "read-only", problem);
        write_register(WAKE_COUNT, 16'hFFFF);
        expect_register(WAKE_COUNT,      16'h0000, "read-only", problem);
        write_register(THRESHOLD, 16'hFFFF);
        expect_register(THRESHOLD,       16'h3F3F, "read-only", problem);
        report("registers", problem);
    endtask

    // =========================================================================
    // Marker, run-state and resume cases
    // =========================================================================

    // Burst on the end marker: the first byte of the marker goes out at the
    // ph0 edge after the transmitter enters SENDING_MARKER.
    logic burst_marker = 1'b0;

    always @(posedge ph0)
        if (burst_marker && transmit.phase == SENDING_MARKER) begin
            model.burst_skip <= 5;
            model.burst_bits <= 6;
            burst_marker     <= 1'b0;
        end

    // Longest run of equal bits sent in the data phase
    integer quiet_bits    = 0;
    integer longest_quiet = 0;
    logic   last_sent     = 1'b0;

    always @(posedge ph0)
        if (transmit.phase == SENDING_DATA)
            for (int j = 0; j < 4; j++) begin
                quiet_bits = d[j] == last_sent ? quiet_bits + 1 : 1;
                last_sent  = d[j];
                if (quiet_bits > longest_quiet)
                    longest_quiet = quiet_bits;
            end

    task automatic wait_failed(input integer limit, output integer waited, output logic aligned_seen);
        waited       = 0;
        aligned_seen = 1'b0;
        while (waited < limit && receive.state != STATE_FAILED) begin
            @(posedge clk);
            waited = waited + 1;
            if (aligned)
                aligned_seen = 1'b1;
        end
    endtask

    // Six bits of the marker inverted: a flag, no alignment, then a retrain
    // by the host trains and aligns.
    task automatic case_marker_burst();
        integer clocks, register_clocks, waited;
        logic [15:0] status;
        logic aligned_seen;
        string problem;
        start_lane(1'b0, 1'b0);
        burst_marker = 1'b1;
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        if (problem == "") begin
            wait_failed(4096, waited, aligned_seen);
            read_register(STATUS, status);
            if (burst_marker)
                problem = "the marker was never sent";
            else if (aligned_seen)
                problem = $sformatf("aligned on a false marker, status %04h", status);
            else if (!status[MARKER_MISS])
                problem = $sformatf("no marker flag, status %04h", status);
            else if (status[3:0] != STATE_FAILED)
                problem = $sformatf("sequencer in state %0d, not failed", status[3:0]);
        end
        if (problem == "") begin
            write_register(CONTROL, 16'h0);
            tx_wake = 1'b0;
            repeat (8) @(posedge clk);
            wake(ENABLE, clocks, register_clocks);
            if (clocks < 0)
                problem = "not trained on the retrain after the marker flag";
            else
                check_user_bytes(USER_BYTES, problem);
        end
        report("marker_burst", problem);
    endtask

    // A data coil that opens during user data must raise the no-signal flag
    // within the 16-word watch and the pipeline's few words.
    task automatic case_open_run(input string name, input integer level);
        integer clocks, register_clocks, waited;
        logic [15:0] status;
        logic aligned_seen;
        string problem;
        start_lane(1'b0, 1'b0);
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        if (problem == "")
            check_user_bytes(16, problem);
        if (problem == "") begin
            model.data_open = level;
            wait_failed(2048, waited, aligned_seen);
            read_register(STATUS, status);
            if (!status[NO_SIGNAL_DATA])
                problem = $sformatf("no flag %0d word clocks after the coil opened, status %04h", waited, status);
            else if (status[3:0] != STATE_FAILED)
                problem = $sformatf("sequencer in state %0d, not failed", status[3:0]);
            else if (waited > 32)
                problem = $sformatf("flag %0d word clocks after the coil opened", waited);
            else
                $display("note %s flagged %0d word clocks after the coil opened", name, waited);
        end
        model.data_open = 0;
        report(name, problem);
    endtask

    // User words of all zeros: the line must still toggle, and no flag.
    task automatic case_zero_words();
        integer clocks, register_clocks;
        logic [15:0] status;
        string problem;
        start_lane(1'b0, 1'b0);
        user_zero = 1'b1;
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        quiet_bits    = 0;
        longest_quiet = 0;
        if (problem == "")
            check_user_bytes(1024, problem);
        read_register(STATUS, status);
        if (problem == "" && (status[14:6] != '0 || status[3:0] != STATE_RUN))
            problem = $sformatf("status %04h after 1024 zero words", status);
        else if (problem == "" && longest_quiet >= 128)
            problem = $sformatf("%0d equal bits in a row on the data coil", longest_quiet);
        if (problem == "")
            $display("note zero_words longest run on the data coil %0d bits", longest_quiet);
        user_zero = 1'b0;
        report("zero_words", problem);
    endtask

    // A wake from idle with no wrong bit must count no error.
    task automatic case_idle_errors();
        integer clocks, register_clocks;
        logic [15:0] count;
        string problem;
        start_lane(1'b0, 1'b0);
        wake(ENABLE, clocks, register_clocks);
        problem = clocks < 0 ? "not trained" : "";
        if (problem == "")
            check_user_bytes(16, problem);
        if (problem == "") begin
            write_register(CONTROL, ENABLE | IDLE);
            tx_idle = 1'b1;
            repeat (64) @(posedge clk);
            write_register(ERROR_COUNT, 16'h0);
            tx_idle = 1'b0;
            wake(ENABLE, clocks, register_clocks);
            if (clocks < 0)
                problem = "not trained after idle";
            else
                check_user_bytes(16, problem);
        end
        if (problem == "") begin
            read_register(ERROR_COUNT, count);
            if (count != 0 || model.injected != 0)
                problem = $sformatf("error count %0d after a wake from idle with no wrong bit", count);
        end
        report("idle_errors", problem);
    endtask

    // =========================================================================
    // Run one case
    // =========================================================================

    initial begin
        if (!$value$plusargs("case=%s", case_name)) begin
            $display("error no +case given");
            $finish(0);
        end
        if (!$value$plusargs("table=%s", table_path)) begin
            $display("error no +table given");
            $finish(0);
        end
        model.load(table_path);
        if (!model.loaded()) begin
            $display("error table %s was not read", table_path);
            $finish(0);
        end

        if (case_name == "wake_long")
            case_wake(1'b0);
        else if (case_name == "wake_short")
            case_wake(1'b1);
        else if (case_name == "open_data_0") begin
            model.data_open = 1;
            expect_flag("open_data_0", 1'b0, NO_SIGNAL_DATA);
        end else if (case_name == "open_data_1") begin
            model.data_open = 2;
            expect_flag("open_data_1", 1'b0, NO_SIGNAL_DATA);
        end else if (case_name == "open_data_late") begin
            open_late = 1'b1;
            expect_flag("open_data_late", 1'b0, NO_EYE);
        end else if (case_name == "open_clock") begin
            model.clock_open = 1;
            expect_flag("open_clock", 1'b0, NO_SIGNAL_CLOCK);
        end else if (case_name == "floor_error") begin
            floor_error = 1'b1;
            expect_flag("floor_error", 1'b0, NO_CLEAN_CLOCK);
        end else if (case_name == "offset_range")
            expect_flag("offset_range", 1'b0, CAL_FAIL_DATA);
        else if (case_name == "deskew_wide")
            case_range("deskew_wide", 1'b0, 5'b00011, 31, -1);
        else if (case_name == "deskew_offset")
            case_range("deskew_offset", 1'b0, 5'b00000, 50, -1);
        else if (case_name == "window_above")
            case_range("window_above", 1'b0, 5'b00000, -1, -1);
        else if (case_name == "window_below")
            case_range("window_below", 1'b0, 5'b00000, -1, -1);
        else if (case_name == "short_top")
            case_range("short_top", 1'b1, 5'b11000, -1, 38);
        else if (case_name == "tail_clock")
            case_tail_clock();
        else if (case_name == "inject")
            case_inject();
        else if (case_name == "phases")
            case_phases();
        else if (case_name == "word_phase")
            case_word_phase();
        else if (case_name == "registers")
            case_registers();
        else if (case_name == "marker_burst")
            case_marker_burst();
        else if (case_name == "open_run_0")
            case_open_run("open_run_0", 1);
        else if (case_name == "open_run_1")
            case_open_run("open_run_1", 2);
        else if (case_name == "zero_words")
            case_zero_words();
        else if (case_name == "idle_errors")
            case_idle_errors();
        else
            $display("error unknown case %s", case_name);
        $display("done failures=%0d", failures);
        $finish(0);
    end

endmodule
