// =============================================================================
// tx_lane.sv              Transmit preamble, PRBS7 and 4-bit word stage
// =============================================================================

module tx_lane (
    input  logic        ph0,
    input  logic        reset_n,

    // control from the transmit die
    input  logic        wake,
    input  logic        idle,
    input  logic [11:0] silent_words,
    input  logic [11:0] clock_words,
    input  logic [11:0] train_words,
    input  logic [11:0] resume_silent_words,
    input  logic [11:0] resume_clock_words,
    input  logic [11:0] resume_train_words,

    // user bytes, taken when user_take is high at a ph0 edge
    input  logic [7:0]  user_data,
    output logic        user_take,

    // serialiser and clock lane
    output logic [3:0]  d,
    output logic        clock_en
);

    localparam logic [6:0] PRBS_SEED    = 7'h7F;
    localparam logic [7:0] MARKER_FIRST = 8'hFF;
    localparam logic [7:0] MARKER_LAST  = 8'h00;

    typedef enum logic [2:0] {
        OFF, SILENT, CLOCK, TRAIN, MARKER_ONES, MARKER_ZEROS, DATA, IDLE
    } phase_t;

    phase_t      phase;
    logic [11:0] remaining;
    logic        second_half;
    logic        resuming;
    logic [7:0]  word;
    logic [6:0]  prbs_state;
    logic [6:0]  prbs_next;
    logic [7:0]  prbs_word;
    logic [14:0] scramble_state;
    logic [14:0] scramble_next;
    logic [7:0]  scramble_word;
    logic        wake_synced;
    logic        idle_synced;
    logic        word_edge;

    // -------------------------------------------------------------------------
    // Control crossing
    // -------------------------------------------------------------------------

    synchroniser #(.WIDTH(2), .STAGES(2)) control_sync (
        .clk     (ph0),
        .reset_n (reset_n),
        .in      ({idle, wake}),
        .out     ({idle_synced, wake_synced})
    );

    // -------------------------------------------------------------------------
    // PRBS7, eight bits a word
    // -------------------------------------------------------------------------
    // x^7 + x^6 + 1 with the output taken from the top stage. Bit 0 of the
    // word is the first bit sent.

    function automatic logic [14:0] prbs_advance(input logic [6:0] start);
        logic [6:0] register;
        logic [7:0] bits;
        register = start;
        for (int i = 0; i < 8; i++) begin
            bits[i]  = register[6];
            register = {register[5:0], register[6] ^ register[5]};
        end
        return {register, bits};
    endfunction

    assign {prbs_next, prbs_word} = prbs_advance(prbs_state);

    // user word scrambler, restarted at the end marker
    assign {scramble_next, scramble_word} = lane_map::scramble_advance(scramble_state);

    // -------------------------------------------------------------------------
    // Word sequence
    // -------------------------------------------------------------------------
    // The word and its phase advance on every second ph0 edge, while the
    // upper nibble of the current word goes out.

    assign word_edge = second_half;
    assign user_take = word_edge && phase == DATA;

    always_ff @(posedge ph0 or negedge reset_n)
        if (!reset_n) begin
            phase          <= OFF;
            remaining      <= '0;
            second_half    <= 1'b0;
            resuming       <= 1'b0;
            word           <= '0;
            prbs_state     <= PRBS_SEED;
            scramble_state <= lane_map::SCRAMBLE_SEED;
            clock_en       <= 1'b0;
            d              <= '0;
        end else begin
            second_half <= !second_half;
            d           <= second_half ? word[7:4] : word[3:0];

            if (word_edge) begin
                if (remaining != '0)
                    remaining <= remaining - 12'd1;
                case (phase)
                    OFF, IDLE: begin
                        word     <= '0;
                        clock_en <= 1'b0;
                        if (wake_synced && !idle_synced) begin
                            phase     <= SILENT;
                            resuming  <= phase == IDLE;
                            remaining <= phase == IDLE ? resume_silent_words : silent_words;
                        end
                    end
                    SILENT: begin
                        word     <= '0;
                        clock_en <= 1'b0;
                        if (remaining <= 12'd1) begin
                            phase     <= CLOCK;
                            remaining <= resuming ? resume_clock_words : clock_words;
                        end
                    end
                    CLOCK: begin
                        word       <= '0;
                        clock_en   <= 1'b1;
                        prbs_state <= PRBS_SEED;
                        if (remaining <= 12'd1) begin
                            phase     <= TRAIN;
                            remaining <= resuming ? resume_train_words : train_words;
                        end
                    end
                    // The PRBS ends only where its next bit would be 0, so the
                    // marker's first 1 is the receiver's first checker error
                    // and fixes the marker's bit offset.
                    TRAIN: begin
                        word       <= prbs_word;
                        prbs_state <= prbs_next;
                        if (remaining <= 12'd1 && !prbs_next[6])
                            phase <= MARKER_ONES;
                    end
                    MARKER_ONES: begin
                        word  <= MARKER_FIRST;
                        phase <= MARKER_ZEROS;
                    end
                    MARKER_ZEROS: begin
                        word           <= MARKER_LAST;
                        scramble_state <= lane_map::SCRAMBLE_SEED;
                        phase          <= DATA;
                    end
                    DATA: begin
                        word           <= user_data ^ scramble_word;
                        scramble_state <= scramble_next;
                    end
                    default:
                        phase <= OFF;
                endcase

                if (!wake_synced)
                    phase <= OFF;
                else if (idle_synced && phase != OFF)
                    phase <= IDLE;
            end
        end

endmodule
