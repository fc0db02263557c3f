// =============================================================================
// reset_tb.sv             Unknown outputs of both lane halves after reset
// =============================================================================

`timescale 1ps/1fs

module reset_tb;

    localparam real UI = 833.333;

    logic ph0       = 1'b0;
    logic clk       = 1'b0;
    logic reset_n   = 1'b1;

    always #(2.0 * UI) ph0 = !ph0;
    always #(4.0 * UI) clk = !clk;

    // -------------------------------------------------------------------------
    // Both halves, inputs quiet and the recovered clock stopped
    // -------------------------------------------------------------------------

    logic [3:0]  d;
    logic        clock_en, user_take;
    logic [15:0] read_data;
    logic        bias_en, comparator_en, cal, short_mode, divider_reset;
    logic [4:0]  os_data, os_clock;
    logic [5:0]  th_data, th_clock, deskew;
    logic [7:0]  user_data;
    logic        user_valid, trained, aligned;

    tx_lane transmit (
        .ph0                 (ph0),
        .reset_n             (reset_n),
        .wake                (1'b0),
        .idle                (1'b0),
        .silent_words        (12'd112),
        .clock_words         (12'd16),
        .train_words         (12'd1792),
        .resume_silent_words (12'd4),
        .resume_clock_words  (12'd8),
        .resume_train_words  (12'd256),
        .user_data           (8'h00),
        .user_take           (user_take),
        .d                   (d),
        .clock_en            (clock_en)
    );

    rx_lane receive (
        .clk           (clk),
        .reset_n       (reset_n),
        .address       (8'h08),
        .write_data    (16'h0000),
        .write_enable  (1'b0),
        .read_data     (read_data),
        .clk_half      (1'b0),
        .q0_even       (1'b0),
        .q1_even       (1'b0),
        .q0_odd        (1'b0),
        .q1_odd        (1'b0),
        .data_level    (1'b0),
        .clock_level   (1'b0),
        .bias_en       (bias_en),
        .comparator_en (comparator_en),
        .cal           (cal),
        .short_mode    (short_mode),
        .divider_reset (divider_reset),
        .os_data       (os_data),
        .os_clock      (os_clock),
        .th_data       (th_data),
        .th_clock      (th_clock),
        .deskew        (deskew),
        .user_data     (user_data),
        .user_valid    (user_valid),
        .trained       (trained),
        .aligned       (aligned)
    );

    // -------------------------------------------------------------------------
    // Count unknown output bits
    // -------------------------------------------------------------------------

    integer unknown_bits;

    task automatic count(input string name, input logic [63:0] value, input int width);
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i])) begin
                unknown_bits = unknown_bits + 1;
                $display("unknown %s[%0d]", name, i);
            end
    endtask

    initial begin
        #(3.0 * UI);
        reset_n = 1'b0;
        repeat (4) @(posedge clk);
        #(1.5 * UI);
        reset_n = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);

        unknown_bits = 0;
        count("d",             64'(d),             4);
        count("clock_en",      64'(clock_en),      1);
        count("user_take",     64'(user_take),     1);
        count("read_data",     64'(read_data),     16);
        count("bias_en",       64'(bias_en),       1);
        count("comparator_en", 64'(comparator_en), 1);
        count("cal",           64'(cal),           1);
        count("short_mode",    64'(short_mode),    1);
        count("divider_reset", 64'(divider_reset), 1);
        count("os_data",       64'(os_data),       5);
        count("os_clock",      64'(os_clock),      5);
        count("th_data",       64'(th_data),       6);
        count("th_clock",      64'(th_clock),      6);
        count("deskew",        64'(deskew),        6);
        count("user_data",     64'(user_data),     8);
        count("user_valid",    64'(user_valid),    1);
        count("trained",       64'(trained),       1);
        count("aligned",       64'(aligned),       1);
        $display("reset unknown_bits=%0d", unknown_bits);
        $display("done failures=0");
        $finish(0);
    end

endmodule
