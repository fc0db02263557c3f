// =============================================================================
// lane_map.sv             Register addresses, control bits and scrambler
// =============================================================================

package lane_map;

    // -------------------------------------------------------------------------
    // Addresses
    // -------------------------------------------------------------------------

    localparam logic [7:0] CONTROL         = 8'h00;
    localparam logic [7:0] SETTLE          = 8'h01;
    localparam logic [7:0] FORCE_THRESHOLD = 8'h02;
    localparam logic [7:0] FORCE_OFFSET    = 8'h03;
    localparam logic [7:0] FORCE_DESKEW    = 8'h04;
    localparam logic [7:0] STATUS          = 8'h08;
    localparam logic [7:0] RANGE_END       = 8'h09;
    localparam logic [7:0] THRESHOLD       = 8'h0A;
    localparam logic [7:0] OFFSET          = 8'h0B;
    localparam logic [7:0] DESKEW          = 8'h0C;
    localparam logic [7:0] ERROR_COUNT     = 8'h0D;
    localparam logic [7:0] WAKE_COUNT      = 8'h0E;
    localparam logic [7:0] EDGE_COUNT      = 8'h0F;

    // -------------------------------------------------------------------------
    // CONTROL bits
    // -------------------------------------------------------------------------

    localparam logic [15:0] ENABLE = 16'h1;
    localparam logic [15:0] IDLE   = 16'h2;
    localparam logic [15:0] SHORT  = 16'h4;
    localparam logic [15:0] FORCE  = 16'h8;

    // -------------------------------------------------------------------------
    // User word scrambler
    // -------------------------------------------------------------------------
    // Additive x^15 + x^14 + 1, eight bits a word, bit 0 first. Its longest
    // run is 15 bits, so 16 words without a data transition mean a dead coil
    // even when the user words are constant.

    localparam logic [14:0] SCRAMBLE_SEED = 15'h7FFF;

    function automatic logic [22:0] scramble_advance(input logic [14:0] start);
        logic [14:0] register;
        logic [7:0]  bits;
        register = start;
        for (int i = 0; i < 8; i++) begin
            bits[i]  = register[14];
            register = {register[13:0], register[14] ^ register[13]};
        end
        return {register, bits};
    endfunction

endpackage
