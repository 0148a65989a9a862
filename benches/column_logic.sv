// Cosimulation top of the conversion logic for the column benches
//
// d_cosim passes at most 32 bits a port, and Verilator may reorder ports, so the
// logic is wrapped in one input vector and one output vector, each listed in the
// deck from its most significant bit down. The benches wire rows 0 to 5; others
// is high whenever any row line above them is, and the post scripts fail the run
// if it ever rises. pre_n and ramp_rst leave inverted: the cosimulated outputs read
// 0 in the operating point, before the logic's first evaluation, and the benches
// turn them back with kit inverters, so that the operating point sees the reset state.

module column_logic (
    input  logic [10:0] in,
    output logic [29:0] out
);

    logic [127:0] sel;
    logic [127:0] rwl;
    logic [127:0] rst;
    logic         pre_n;
    logic         ramp_rst;
    logic         valid;
    logic [7:0]   code;
    logic [6:0]   code_row;

    dashcolumn_logic core (
        .clk(in[10]), .rst_n(in[9]), .sleep(in[8]), .hit(in[7]), .ahead(in[6:0]),
        .sel(sel), .rwl(rwl), .rst(rst), .pre_n(pre_n), .ramp_rst(ramp_rst),
        .code(code), .code_row(code_row), .valid(valid)
    );

    assign out = {sel[5:0], rwl[5:0], rst[5:0], !pre_n, !ramp_rst, valid, code,
                  |{sel[127:6], rwl[127:6], rst[127:6]}};

endmodule
