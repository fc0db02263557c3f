// =============================================================================
// lane_map.sv             Register addresses and control bits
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

endpackage
