// =============================================================================
// word_fifo.sv            Eight-word FIFO, recovered to local clock
// =============================================================================

module word_fifo (
    // recovered side
    input  logic       write_clk,
    input  logic       write_reset,
    input  logic       write_enable,
    input  logic [7:0] write_word,

    // local side
    input  logic       read_clk,
    input  logic       read_reset,
    output logic       read_valid,
    output logic [7:0] read_word,
    output logic       underflow,
    output logic       overflow
);

    // The synchronised write pointer trails the writer by two to three words.
    // Reading starts at two words seen, after which two or three are seen
    // before each read: about half full, with two words of margin to empty
    // and to an overwrite. Five seen means the writer is about to overwrite
    // an unread entry.
    localparam logic [3:0] RELEASE_SEEN = 4'd2;
    localparam logic [3:0] LAPPED_SEEN  = 4'd5;

    logic [7:0] memory [0:7];
    logic [3:0] write_pointer;
    logic [3:0] write_gray;
    logic [3:0] write_pointer_next;

    logic [3:0] read_pointer;
    logic [3:0] write_gray_synced;
    logic [3:0] write_pointer_synced;
    logic [3:0] occupancy;
    logic       reading;

    // -------------------------------------------------------------------------
    // Write side
    // -------------------------------------------------------------------------

    assign write_pointer_next = write_pointer + 4'd1;

    always_ff @(posedge write_clk or posedge write_reset)
        if (write_reset) begin
            write_pointer <= '0;
            write_gray    <= '0;
        end else if (write_enable) begin
            write_pointer <= write_pointer_next;
            write_gray    <= write_pointer_next ^ (write_pointer_next >> 1);
        end

    // Storage has no reset: an entry is read only after its pointer has crossed.
    always_ff @(posedge write_clk)
        if (write_enable)
            memory[write_pointer[2:0]] <= write_word;

    // -------------------------------------------------------------------------
    // Pointer crossing
    // -------------------------------------------------------------------------

    synchroniser #(.WIDTH(4), .STAGES(3)) pointer_sync (
        .clk     (read_clk),
        .reset_n (!read_reset),
        .in      (write_gray),
        .out     (write_gray_synced)
    );

    assign write_pointer_synced = write_gray_synced ^ (write_gray_synced >> 1) ^
                                  (write_gray_synced >> 2) ^ (write_gray_synced >> 3);

    assign occupancy = write_pointer_synced - read_pointer;

    // -------------------------------------------------------------------------
    // Read side
    // -------------------------------------------------------------------------
    // Reading starts at half full and then takes one word a clock. An empty
    // FIFO stops it until half full again, and a nearly lapped pointer
    // restarts it at the release distance.

    always_ff @(posedge read_clk or posedge read_reset)
        if (read_reset) begin
            read_pointer <= '0;
            reading      <= 1'b0;
            read_valid   <= 1'b0;
            read_word    <= '0;
            underflow    <= 1'b0;
            overflow     <= 1'b0;
        end else begin
            read_valid <= 1'b0;
            underflow  <= 1'b0;
            overflow   <= 1'b0;
            if (occupancy >= LAPPED_SEEN) begin
                read_pointer <= write_pointer_synced - RELEASE_SEEN;
                overflow     <= 1'b1;
            end else if (!reading) begin
                if (occupancy >= RELEASE_SEEN)
                    reading <= 1'b1;
            end else if (occupancy == 4'd0) begin
                reading   <= 1'b0;
                underflow <= 1'b1;
            end else begin
                read_word    <= memory[read_pointer[2:0]];
                read_valid   <= 1'b1;
                read_pointer <= read_pointer + 4'd1;
            end
        end

endmodule
