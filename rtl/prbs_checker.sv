// =============================================================================
// prbs_checker.sv         Self-synchronising PRBS7 checker with run limit
// =============================================================================

module prbs_checker (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       restart,
    input  logic       in_valid,
    input  logic [7:0] in_word,

    output logic       out_valid,
    output logic [3:0] bit_errors,
    output logic [7:0] error_bits,
    output logic       transition
);

    localparam int LONGEST_RUN = 7;

    logic [6:0]  history;
    logic        run_bit;
    logic [3:0]  run_length;
    logic        fresh;
    logic        starting;

    logic [14:0] stream;
    logic [7:0]  error;
    logic [3:0]  error_count;
    logic        next_run_bit;
    logic [3:0]  next_run_length;
    logic        changed;

    assign starting = restart || fresh;

    // -------------------------------------------------------------------------
    // Per-bit checks
    // -------------------------------------------------------------------------
    // stream[0] is the oldest bit. Each bit must equal the sum of the bits six
    // and seven places before it (x^7 + x^6 + 1), and no run of equal bits may
    // pass seven, because the all-zero stream satisfies the recurrence.

    always_comb begin
        stream          = {in_word, history};
        next_run_bit    = starting ? stream[7] : run_bit;
        next_run_length = starting ? 4'd0 : run_length;
        changed         = 1'b0;
        error_count     = '0;
        for (int i = 0; i < 8; i++) begin
            if (stream[7+i] == next_run_bit) begin
                if (next_run_length != 4'hF)
                    next_run_length = next_run_length + 4'd1;
            end else begin
                next_run_bit    = stream[7+i];
                next_run_length = 4'd1;
            end
            if (stream[7+i] != stream[6+i])
                changed = 1'b1;
            error[i]    = (stream[7+i] ^ stream[1+i] ^ stream[i]) | (next_run_length > LONGEST_RUN);
            error_count = error_count + {3'd0, error[i]};
        end
    end

    // -------------------------------------------------------------------------
    // Registered result
    // -------------------------------------------------------------------------
    // The first word after a restart only refills the history, because its
    // first bits would be judged against bits from before the restart.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            history    <= '0;
            run_bit    <= 1'b0;
            run_length <= '0;
            fresh      <= 1'b0;
            out_valid  <= 1'b0;
            bit_errors <= '0;
            error_bits <= '0;
            transition <= 1'b0;
        end else if (clear) begin
            history    <= '0;
            run_bit    <= 1'b0;
            run_length <= '0;
            fresh      <= 1'b0;
            out_valid  <= 1'b0;
            bit_errors <= '0;
            error_bits <= '0;
            transition <= 1'b0;
        end else begin
            out_valid <= in_valid;
            if (in_valid) begin
                history    <= in_word[7:1];
                run_bit    <= next_run_bit;
                run_length <= next_run_length;
                fresh      <= 1'b0;
                bit_errors <= starting ? 4'd0 : error_count;
                error_bits <= starting ? 8'd0 : error;
                transition <= starting ? in_word != 8'h00 && in_word != 8'hFF : changed;
            end else if (restart)
                fresh <= 1'b1;
        end

endmodule
