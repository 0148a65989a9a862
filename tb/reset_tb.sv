// Reset test of the conversion logic: no output bit may be X or Z during or after reset

`timescale 1ns/1ps

module reset_tb;

    localparam int ROWS = 128;
    localparam int ROW_BITS = 7;
    localparam real COUNT_NS = 250.0;
    localparam int RESET_COUNTS = 6;
    localparam int AFTER_COUNTS = 600;
    localparam int OUTPUT_BITS = 3 * ROWS + 2 + 8 + ROW_BITS + 1;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sleep = 1'b0;
    logic hit = 1'b0;
    logic [ROW_BITS-1:0] ahead = 7'd1;
    logic [ROWS-1:0] sel, rwl, rst;
    logic pre_n, ramp_rst, valid;
    logic [7:0] code;
    logic [ROW_BITS-1:0] code_row;

    dashcolumn_logic #(.ROWS(ROWS)) dut (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .hit(hit), .ahead(ahead),
        .sel(sel), .rwl(rwl), .rst(rst), .pre_n(pre_n), .ramp_rst(ramp_rst),
        .code(code), .code_row(code_row), .valid(valid)
    );

    always #(COUNT_NS / 2) clk = !clk;

    wire [OUTPUT_BITS-1:0] outputs = {sel, rwl, rst, pre_n, ramp_rst, code, code_row, valid};
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    task automatic sample;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
        samples++;
    endtask

    // unknown bits of one port, by its place in the output vector
    task automatic name_port(string name, int low, int width);
        int found = 0;
        for (int bit_index = low; bit_index < low + width; bit_index++)
            found += unknown[bit_index];
        if (found > 0)
            $display("unknown after reset: %s, %0d of %0d bits", name, found, width);
    endtask

    initial begin
        // reset asserted before the first clock edge, so the clear is asynchronous alone
        #50 rst_n = 1'b0;
        #50 sample();

        repeat (RESET_COUNTS) begin
            @(negedge clk);
            sample();
        end

        // Released away from the clock edge. The wake-up wait, the first slot and its
        // conversion (one warm-up row, then row 0) all fall within the samples.
        #37.3 rst_n = 1'b1;
        repeat (AFTER_COUNTS) begin
            @(negedge clk);
            sample();
        end

        name_port("valid", 0, 1);
        name_port("code_row", 1, ROW_BITS);
        name_port("code", 1 + ROW_BITS, 8);
        name_port("ramp_rst", 9 + ROW_BITS, 1);
        name_port("pre_n", 10 + ROW_BITS, 1);
        name_port("rst", 11 + ROW_BITS, ROWS);
        name_port("rwl", 11 + ROW_BITS + ROWS, ROWS);
        name_port("sel", 11 + ROW_BITS + 2 * ROWS, ROWS);
        $display("%0d samples", samples);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
