// Row sequence of the column: sleep, wake-up wait, then one slot a row.
//
// A slot is HOLD counts of precharge and ramp hold, then RAMP_COUNTS counts of ramp with
// the read row selected and its word line raised. The reset pointer runs LEAD rows ahead
// of the read pointer and raises its row's rst for RESET_COUNTS counts inside the hold.
// While asleep and for WAKE_COUNTS counts after the release nothing is selected or reset.
// After the wait the reset pointer starts at row 0 and runs alone for LEAD slots, so the
// first row read is row 0 with a whole exposure behind it.

module row_sequencer #(
    parameter int ROWS = 128,
    parameter int ROW_BITS = $clog2(ROWS),
    parameter int HOLD_COUNTS = 8,
    parameter int RAMP_COUNTS = 256,
    parameter int RESET_FIRST = 1,
    parameter int RESET_COUNTS = 6,
    parameter int WAKE_COUNTS = 28,
    parameter int SYNC_STAGES = 2
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                asleep,
    input  logic [ROW_BITS-1:0] ahead,
    output logic                idle,
    output logic                select,
    output logic                reset,
    output logic                precharge,
    output logic                ramp_hold,
    output logic                ramp_start,
    output logic                convert,
    output logic [ROW_BITS-1:0] read_row,
    output logic [ROW_BITS-1:0] reset_row
);

    localparam int SLOT_COUNTS = HOLD_COUNTS + RAMP_COUNTS;
    localparam int PHASE_BITS = $clog2(SLOT_COUNTS);

    // The wait counts from the release at the pin to the first rst, so the synchroniser,
    // the output register and the reset's place in the slot come off it.
    localparam int WAKE_WAIT = WAKE_COUNTS - SYNC_STAGES - 1 - RESET_FIRST;
    localparam int WAIT_BITS = $clog2(WAKE_WAIT + 1);

    typedef enum logic [1:0] {SLEEP, WAKE, RUN} state_t;

    state_t                state;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [PHASE_BITS-1:0] phase;
    logic [ROW_BITS:0]     warm;
    logic [ROW_BITS-1:0]   lead;

    assign lead = (ahead == '0) ? ROW_BITS'(1) : ahead;

    function automatic logic [ROW_BITS-1:0] next_row(input logic [ROW_BITS-1:0] row);
        return (row == ROW_BITS'(ROWS - 1)) ? '0 : row + 1'b1;
    endfunction

    // A fired pixel lifts vsc until its row is deselected, and every floating photodiode
    // follows vsc through M4. A reset therefore starts once the last row is off and ends
    // before the ramp starts, so that each photodiode sees every rise and fall of vsc.
    localparam int RESET_LAST = RESET_FIRST + RESET_COUNTS - 1;

    // The read row's ramp line joins the ramp only at the ramp start. Selected in the hold,
    // a dark pixel's comparator already half conducts at the start level and kicks its own
    // photodiode before the ramp starts, which bends the dark end of the transfer.
    always_comb begin
        idle       = state != RUN;
        convert    = warm == '0;
        select     = !idle && convert && phase >= PHASE_BITS'(HOLD_COUNTS);
        reset      = !idle && phase >= PHASE_BITS'(RESET_FIRST) && phase <= PHASE_BITS'(RESET_LAST);
        precharge  = !idle && phase < PHASE_BITS'(HOLD_COUNTS);
        ramp_hold  = idle || phase < PHASE_BITS'(HOLD_COUNTS);
        ramp_start = !idle && phase == PHASE_BITS'(HOLD_COUNTS);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= SLEEP;
            wait_count <= '0;
            phase      <= '0;
            warm       <= '0;
            read_row   <= '0;
            reset_row  <= '0;
        end else if (asleep) begin
            state      <= SLEEP;
            wait_count <= '0;
            phase      <= '0;
        end else begin
            case (state)
                SLEEP: begin
                    state      <= WAKE;
                    wait_count <= '0;
                end

                WAKE:
                    if (wait_count == WAIT_BITS'(WAKE_WAIT - 1)) begin
                        state     <= RUN;
                        phase     <= '0;
                        warm      <= {1'b0, lead};
                        reset_row <= '0;
                        read_row  <= ROW_BITS'(ROWS - int'(lead));
                    end else begin
                        wait_count <= wait_count + 1'b1;
                    end

                RUN:
                    if (phase == PHASE_BITS'(SLOT_COUNTS - 1)) begin
                        phase     <= '0;
                        read_row  <= next_row(read_row);
                        reset_row <= next_row(reset_row);
                        if (warm != '0)
                            warm <= warm - 1'b1;
                    end else begin
                        phase <= phase + 1'b1;
                    end

                default:
                    state <= SLEEP;
            endcase
        end

endmodule
