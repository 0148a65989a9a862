// Registered one-hot row decoder, so that no row line glitches

module row_decoder #(
    parameter int ROWS = 128,
    parameter int ROW_BITS = $clog2(ROWS)
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                enable,
    input  logic [ROW_BITS-1:0] address,
    output logic [ROWS-1:0]     lines
);

    logic [ROWS-1:0] decoded;

    always_comb
        for (int row = 0; row < ROWS; row++)
            decoded[row] = enable && (address == ROW_BITS'(row));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lines <= '0;
        else
            lines <= decoded;

endmodule
