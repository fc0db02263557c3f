// =============================================================================
// lane_model.sv           Lane behaviour from a model table
// =============================================================================

`timescale 1ps/1fs

module lane_model #(
    parameter real UI = 833.333
) (
    // transmit die
    input  logic       ph0,
    input  logic [3:0] d,
    input  logic       clock_en,

    // receive controls and codes
    input  logic       bias_en,
    input  logic       comparator_en,
    input  logic       cal,
    input  logic       short_mode,
    input  logic       divider_reset,
    input  logic [4:0] os_data,
    input  logic [4:0] os_clock,
    input  logic [5:0] th_data,
    input  logic [5:0] th_clock,
    input  logic [5:0] deskew,

    // receive outputs
    output logic       data_level,
    output logic       clock_level,
    output logic       clk_half,
    output logic       q0_even,
    output logic       q1_even,
    output logic       q0_odd,
    output logic       q1_odd
);

    // -------------------------------------------------------------------------
    // Table
    // -------------------------------------------------------------------------

    localparam int DATA_OK         = 16'h0000;
    localparam int CLOCK_MODE      = 16'h1000;
    localparam int CAL_DATA        = 16'h1040;
    localparam int CAL_CLOCK       = 16'h1060;
    localparam int PARAMETERS      = 16'h1080;
    localparam int CAL_DATA_RESET  = 16'h10A0;
    localparam int CAL_CLOCK_RESET = 16'h10C0;

    localparam int EDGES_LOST = 0;
    localparam int TAIL_SHIFT = 2;

    logic [7:0] lane_table [0:16'h10FF];

    integer settle_cold;
    integer settle_idle;
    integer latency;

    // Faults and stimulus, set by the testbench.
    integer data_open  = 0;      // 1 holds the data comparator at 0, 2 at 1
    integer clock_open = 0;      // 1 leaves the clock comparator without signal
    integer data_slip  = 0;      // whole UI added to the data path alone
    integer inject     = 0;      // bit errors still to be inserted
    integer injected   = 0;
    integer burst_skip = 0;      // bits sent before a burst starts
    integer burst_bits = 0;      // sent bits still to be inverted
    real    clock_skew = 0.0;    // extra delay of the recovered clock, ps

    task automatic load(input string path);
        for (int i = 0; i <= 16'h10FF; i++)
            lane_table[i] = 8'hxx;
        $readmemh(path, lane_table);
        settle_cold = lane_table[PARAMETERS];
        settle_idle = lane_table[PARAMETERS + 1];
        latency     = lane_table[PARAMETERS + 2];
    endtask

    function automatic logic loaded();
        return !$isunknown(lane_table[PARAMETERS]) && !$isunknown(lane_table[PARAMETERS + 2]) &&
               !$isunknown(lane_table[DATA_OK]) && !$isunknown(lane_table[CAL_CLOCK + 31]) &&
               !$isunknown(lane_table[CAL_DATA_RESET]) && !$isunknown(lane_table[CAL_CLOCK_RESET + 31]);
    endfunction

    function automatic int data_ok(input logic [5:0] threshold, input logic [5:0] skew);
        return lane_table[DATA_OK + threshold * 64 + skew];
    endfunction

    function automatic int clock_mode(input logic [5:0] threshold);
        return lane_table[CLOCK_MODE + threshold];
    endfunction

    // -------------------------------------------------------------------------
    // Settling after power-up and after idle
    // -------------------------------------------------------------------------

    realtime bias_on_at;
    realtime enable_on_at;

    initial begin
        bias_on_at   = 0;
        enable_on_at = 0;
    end

    always @(posedge bias_en)       bias_on_at   = $realtime;
    always @(posedge comparator_en) enable_on_at = $realtime;

    function automatic logic settled();
        return bias_en && comparator_en &&
               $realtime >= bias_on_at + settle_cold * 8 * UI &&
               $realtime >= enable_on_at + settle_idle * 8 * UI;
    endfunction

    // -------------------------------------------------------------------------
    // Cal-mode levels
    // -------------------------------------------------------------------------
    // short_mode low reads the set detector, high the reset detector.

    always @(posedge ph0) begin
        data_level  <= cal && settled() ? lane_table[(short_mode ? CAL_DATA_RESET : CAL_DATA) + os_data][0]
                                        : 1'b0;
        clock_level <= cal && settled() ? lane_table[(short_mode ? CAL_CLOCK_RESET : CAL_CLOCK) + os_clock][0]
                                        : 1'b0;
    end

    // -------------------------------------------------------------------------
    // Transmitted bits
    // -------------------------------------------------------------------------
    // Each ph0 edge takes the word launched at the edge before, sent d0 first.

    logic    sent_bit  [0:255];
    realtime sent_time [0:255];
    integer  sent = 0;
    logic    launch = 1'b0;

    always @(posedge ph0) begin
        for (int j = 0; j < 4; j++) begin
            sent_bit[(sent + j) % 256]  = d[j];
            sent_time[(sent + j) % 256] = $realtime + j * UI;
            if (burst_skip > 0)
                burst_skip = burst_skip - 1;
            else if (burst_bits > 0) begin
                sent_bit[(sent + j) % 256] = !d[j];
                burst_bits = burst_bits - 1;
            end
        end
        sent = sent + 4;

        // forwarded clock, in quadrature, two rising edges a word
        if (clock_en) begin
            launch <= #(0.5 * UI + latency * UI + clock_skew) 1'b1;
            launch <= #(1.5 * UI + latency * UI + clock_skew) 1'b0;
            launch <= #(2.5 * UI + latency * UI + clock_skew) 1'b1;
            launch <= #(3.5 * UI + latency * UI + clock_skew) 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Recovered clock and divider
    // -------------------------------------------------------------------------

    logic [15:0] drop_register  = 16'hACE1;
    logic [15:0] error_register = 16'h1D0F;
    logic        divider_state  = 1'b0;
    integer      mode;

    initial clk_half = 1'b0;

    always @(posedge launch or posedge divider_reset) begin
        if (divider_reset) begin
            divider_state = 1'b0;
            clk_half     <= 1'b0;
        end else if (settled() && !cal && clock_open == 0) begin
            mode          = clock_mode(th_clock);
            drop_register = {drop_register[14:0], drop_register[15] ^ drop_register[13] ^
                             drop_register[12] ^ drop_register[10]};
            if (!(mode == EDGES_LOST && drop_register[0])) begin
                divider_state = !divider_state;
                clk_half <= #(mode == TAIL_SHIFT ? UI - 100.0 : 0.0) divider_state;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Sampled bits at the deserialiser outputs
    // -------------------------------------------------------------------------

    function automatic logic received(input int index);
        logic bit_value;
        logic wrong;
        if (!settled() || cal)
            return 1'b0;
        if (data_open == 1)
            return 1'b0;
        if (data_open == 2)
            return 1'b1;
        bit_value      = sent_bit[index % 256];
        error_register = {error_register[14:0], error_register[15] ^ error_register[13] ^
                          error_register[12] ^ error_register[10]};
        wrong = data_ok(th_data, deskew) == 0 || clock_mode(th_clock) == TAIL_SHIFT;
        if (wrong && error_register[0] && error_register[1])
            bit_value = !bit_value;
        return bit_value;
    endfunction

    always @(posedge clk_half) begin
        int newest;
        logic [3:0] bits;
        newest = -1;
        for (int back = 1; back <= 64 && back <= sent; back++)
            if (newest < 0 && sent_time[(sent - back) % 256] + (latency + data_slip) * UI <= $realtime)
                newest = sent - back;
        if (newest >= 3) begin
            for (int j = 0; j < 4; j++)
                bits[j] = received(newest - 3 + j);
            if (inject > 0 && settled() && data_open == 0) begin
                bits[3] = !bits[3];
                inject   = inject - 1;
                injected = injected + 1;
            end
            q1_even <= #100 bits[0];
            q1_odd  <= #100 bits[1];
            q0_even <= #100 bits[2];
            q0_odd  <= #100 bits[3];
        end
    end

    initial begin
        q1_even = 1'b0;
        q1_odd  = 1'b0;
        q0_even = 1'b0;
        q0_odd  = 1'b0;
        data_level  = 1'b0;
        clock_level = 1'b0;
    end

endmodule
