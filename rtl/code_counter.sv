// Ramp counter that stops on the synchronised hit.
//
// The count restarts at every ramp start and stops at the first clock edge that sees
// the synchronised hit high. That edge comes LATENCY counts after the edge that
// follows the bitline's fall, so the latency is subtracted, and a result below zero
// (a bitline that was already low when the ramp started) reads 0. A conversion with
// no hit by the last count reads full scale, and valid strobes for one count with
// the code of a read row.

module code_counter #(
    parameter int RAMP_COUNTS = 256,
    parameter int LATENCY = 2,
    parameter int ROW_BITS = 7
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                idle,
    input  logic                ramp_start,
    input  logic                convert,
    input  logic [ROW_BITS-1:0] row,
    input  logic                hit_sync,
    output logic [7:0]          code,
    output logic [ROW_BITS-1:0] code_row,
    output logic                valid
);

    localparam int COUNT_BITS = $clog2(RAMP_COUNTS + LATENCY + 1);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(RAMP_COUNTS - 1 + LATENCY);
    localparam logic [7:0] FULL_SCALE = 8'd255;

    logic [COUNT_BITS-1:0] count;
    logic                  armed;
    logic                  reading;
    logic [ROW_BITS-1:0]   row_held;
    logic [7:0]            result;

    // latency subtracted and clamped
    always_comb
        if (count <= COUNT_BITS'(LATENCY))
            result = '0;
        else if (count - COUNT_BITS'(LATENCY) > COUNT_BITS'(FULL_SCALE))
            result = FULL_SCALE;
        else
            result = 8'(count - COUNT_BITS'(LATENCY));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            count    <= '0;
            armed    <= 1'b0;
            reading  <= 1'b0;
            row_held <= '0;
            code     <= '0;
            code_row <= '0;
            valid    <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (idle) begin
                armed <= 1'b0;
            end else if (ramp_start) begin
                count    <= '0;
                armed    <= 1'b1;
                reading  <= convert;
                row_held <= row;
            end else if (armed) begin
                if (hit_sync || count == LAST) begin
                    armed    <= 1'b0;
                    code     <= hit_sync ? result : FULL_SCALE;
                    code_row <= row_held;
                    valid    <= reading;
                end else begin
                    count <= count + 1'b1;
                end
            end
        end

endmodule
