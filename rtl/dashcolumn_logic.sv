// Conversion control and 8-bit counter of the dashcolumn readout column.
//
// The row sequencer steps through the rows one 264-count slot at a time, and the
// counter turns the synchronised hit of each read row into its code. Every line to
// the column (row lines, pre_n and ramp_rst) leaves a flip-flop, so nothing glitches.
// sleep and hit are asynchronous and pass through synchronisers, and rst_n is
// asserted asynchronously and released on the clock.

module dashcolumn_logic #(
    parameter int ROWS = 128,
    parameter int ROW_BITS = $clog2(ROWS)
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                sleep,
    input  logic                hit,
    input  logic [ROW_BITS-1:0] ahead,
    output logic [ROWS-1:0]     sel,
    output logic [ROWS-1:0]     rwl,
    output logic [ROWS-1:0]     rst,
    output logic                pre_n,
    output logic                ramp_rst,
    output logic [7:0]          code,
    output logic [ROW_BITS-1:0] code_row,
    output logic                valid
);

    localparam int SYNC_STAGES = 2;

    logic reset_n;
    logic asleep;
    logic hit_sync;
    logic idle;
    logic select;
    logic reset;
    logic precharge;
    logic ramp_hold;
    logic ramp_start;
    logic convert;
    logic [ROW_BITS-1:0] read_row;
    logic [ROW_BITS-1:0] reset_row;

    // reset released on the clock
    synchronizer reset_sync (
        .clk(clk), .rst_n(rst_n), .in(1'b1), .out(reset_n)
    );

    // asleep until the first synchronised sample says otherwise
    synchronizer #(.RESET_VALUE(1'b1)) sleep_sync (
        .clk(clk), .rst_n(reset_n), .in(sleep), .out(asleep)
    );

    synchronizer hit_synchronizer (
        .clk(clk), .rst_n(reset_n), .in(hit), .out(hit_sync)
    );

    row_sequencer #(
        .ROWS(ROWS), .SYNC_STAGES(SYNC_STAGES)
    ) sequencer (
        .clk(clk), .rst_n(reset_n), .asleep(asleep), .ahead(ahead),
        .idle(idle), .select(select), .reset(reset),
        .precharge(precharge), .ramp_hold(ramp_hold), .ramp_start(ramp_start),
        .convert(convert), .read_row(read_row), .reset_row(reset_row)
    );

    code_counter #(
        .LATENCY(SYNC_STAGES), .ROW_BITS(ROW_BITS)
    ) counter (
        .clk(clk), .rst_n(reset_n), .idle(idle), .ramp_start(ramp_start),
        .convert(convert), .row(read_row), .hit_sync(hit_sync),
        .code(code), .code_row(code_row), .valid(valid)
    );

    // row lines
    // sel and rwl of the read row rise together at the ramp start
    row_decoder #(.ROWS(ROWS)) read_decoder (
        .clk(clk), .rst_n(reset_n), .enable(select), .address(read_row), .lines(rwl)
    );

    assign sel = rwl;

    row_decoder #(.ROWS(ROWS)) reset_decoder (
        .clk(clk), .rst_n(reset_n), .enable(reset), .address(reset_row), .lines(rst)
    );

    // column controls
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pre_n    <= 1'b1;
            ramp_rst <= 1'b1;
        end else begin
            pre_n    <= !precharge;
            ramp_rst <= ramp_hold;
        end

endmodule
