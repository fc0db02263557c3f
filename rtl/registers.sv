// =============================================================================
// registers.sv            Receive lane control and status registers
// =============================================================================

module registers
    import lane_map::*;
(
    input  logic        clk,
    input  logic        reset_n,

    // host port
    input  logic [7:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_enable,
    output logic [15:0] read_data,

    // control
    output logic        enable,
    output logic        idle,
    output logic        short_mode,
    output logic        force_codes,
    output logic [7:0]  settle_cold,
    output logic [7:0]  settle_idle,
    output logic [5:0]  force_th_data,
    output logic [5:0]  force_th_clock,
    output logic [4:0]  force_os_data,
    output logic [4:0]  force_os_clock,
    output logic [5:0]  force_deskew,
    output logic        clear_errors,

    // status
    input  logic [3:0]  state,
    input  logic        trained,
    input  logic        aligned,
    input  logic [9:0]  flags,
    input  logic [4:0]  range_end,
    input  logic [5:0]  th_data,
    input  logic [5:0]  th_clock,
    input  logic [4:0]  os_data,
    input  logic [4:0]  os_clock,
    input  logic [5:0]  deskew,
    input  logic [15:0] error_count,
    input  logic [15:0] wake_count,
    input  logic [5:0]  edge_count
);

    // -------------------------------------------------------------------------
    // Writable registers
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable         <= 1'b0;
            idle           <= 1'b0;
            short_mode     <= 1'b0;
            force_codes    <= 1'b0;
            settle_cold    <= 8'd16;
            settle_idle    <= 8'd4;
            force_th_data  <= 6'd22;
            force_th_clock <= 6'd22;
            force_os_data  <= 5'd0;
            force_os_clock <= 5'd0;
            force_deskew   <= 6'd32;
            clear_errors   <= 1'b0;
        end else begin
            clear_errors <= write_enable && address == ERROR_COUNT;
            if (write_enable)
                case (address)
                    CONTROL:         {force_codes, short_mode, idle, enable} <= write_data[3:0];
                    SETTLE:          {settle_idle, settle_cold} <= write_data;
                    FORCE_THRESHOLD: {force_th_clock, force_th_data} <= {write_data[13:8], write_data[5:0]};
                    FORCE_OFFSET:    {force_os_clock, force_os_data} <= {write_data[12:8], write_data[4:0]};
                    FORCE_DESKEW:    force_deskew <= write_data[5:0];
                    default: ;
                endcase
        end

    // -------------------------------------------------------------------------
    // Read port
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            read_data <= '0;
        else
            case (address)
                CONTROL:         read_data <= {12'd0, force_codes, short_mode, idle, enable};
                SETTLE:          read_data <= {settle_idle, settle_cold};
                FORCE_THRESHOLD: read_data <= {2'd0, force_th_clock, 2'd0, force_th_data};
                FORCE_OFFSET:    read_data <= {3'd0, force_os_clock, 3'd0, force_os_data};
                FORCE_DESKEW:    read_data <= {10'd0, force_deskew};
                STATUS:          read_data <= {flags, aligned, trained, state};
                RANGE_END:       read_data <= {11'd0, range_end};
                THRESHOLD:       read_data <= {2'd0, th_clock, 2'd0, th_data};
                OFFSET:          read_data <= {3'd0, os_clock, 3'd0, os_data};
                DESKEW:          read_data <= {10'd0, deskew};
                ERROR_COUNT:     read_data <= error_count;
                WAKE_COUNT:      read_data <= wake_count;
                EDGE_COUNT:      read_data <= {10'd0, edge_count};
                default:         read_data <= '0;
            endcase

endmodule
