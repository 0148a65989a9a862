// Two-flop synchroniser for an asynchronous level

module synchronizer #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first <= RESET_VALUE;
            out   <= RESET_VALUE;
        end else begin
            first <= in;
            out   <= first;
        end

endmodule
