// Self-checking testbench of the conversion logic around a model of the column's hit timing

`timescale 1ns/1ps

module logic_tb;

    localparam int ROWS = 128;
    localparam int ROW_BITS = 7;
    localparam real COUNT_NS = 250.0;
    localparam int HOLD = 8;
    localparam int RAMP = 256;
    localparam int SLOT = HOLD + RAMP;
    localparam int RESET_FIRST = 1;
    localparam int RESET_COUNTS = 6;
    localparam int WAKE_COUNTS = 28;
    localparam real FIRST_RAMP_NS = 9500.0;
    localparam int FULL_SCALE = 255;
    localparam int PRINTED_FAILURES = 5;

    // The sleep pin reaches the outputs through two synchroniser flops, the state register
    // and the output register, so a slot may run on for up to four counts after it.
    localparam int SLEEP_COUNTS = 4;

    // column model at tt
    localparam real SLOPE_MV = 1.45;
    localparam real DARK_MV = 40.0;
    localparam real SENSE_NS = 100.0;
    localparam real SLOW_SENSE_NS = 500.0;
    localparam real RESTORE_NS = 20.0;

    typedef enum int {
        CODE_TRANSFER, DARK_START, LATENCY_WINDOW, FULL_SCALE_CODE, RWL_AT_RAMP_START,
        RST_IN_SLEEP, FIRST_RAMP, WAKE_SEQUENCE, RESET_LEAD, SLOT_TIMING, ONE_HOT,
        PRECHARGE_IN_HOLD, SLEEP_IDLE, SLEEP_ABORT, ROW_WRAP, VALID_STROBE, CHECKS
    } check_t;

    string names [CHECKS] = '{
        "code_transfer", "dark_start", "latency_window", "full_scale", "rwl_at_ramp_start",
        "rst_in_sleep", "first_ramp", "wake_sequence", "reset_lead", "slot_timing", "one_hot",
        "precharge_in_hold", "sleep_idle", "sleep_abort", "row_wrap", "valid_strobe"
    };
    int least_runs [CHECKS];
    int runs [CHECKS];
    int failures [CHECKS];

    // rows that stand for special cases, and random pixels on every other row
    typedef enum int {RANDOM, DARK, UNRESTORED, EARLY, LAST, LATE, OVER_RANGE} pixel_t;

    function automatic pixel_t pixel_case(int row);
        if (row == 3) return DARK;
        if (row == 4) return UNRESTORED;
        if (row >= 5 && row <= 10) return EARLY;
        if (row == 11) return LAST;
        if (row == 12) return LATE;
        if (row == 13) return OVER_RANGE;
        return RANDOM;
    endfunction

    // hit times in counts after the ramp start, one for each EARLY row
    real early_counts [6] = '{0.45, 0.7, 0.99, 1.01, 1.5, 1.99};

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sleep = 1'b1;
    logic hit = 1'b0;
    logic [ROW_BITS-1:0] ahead = 7'd5;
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

    function automatic bit passed(check_t check, bit condition);
        runs[check]++;
        if (condition)
            return 1'b1;
        failures[check]++;
        return failures[check] > PRINTED_FAILURES;
    endfunction

`define EXPECT(check, condition, text) \
    if (!passed(check, condition)) \
        $display("%11.3f us  %s: %s", $realtime / 1000.0, names[check], $sformatf text);

    // the one high row of a set of row lines, -1 for none and -2 for several
    function automatic int row_of(logic [ROWS-1:0] lines);
        int found = -1;
        for (int row = 0; row < ROWS; row++)
            if (lines[row] === 1'b1)
                found = (found == -1) ? row : -2;
        return found;
    endfunction

    function automatic logic [ROWS-1:0] line_of(int row);
        return (row >= 0) ? (ROWS'(1) << row) : '0;
    endfunction

    function automatic real slots_ns(real count);
        return count * SLOT * COUNT_NS;
    endfunction

    // Pixel and bitline model
    //
    // A pixel's crossing time after the ramp start is drawn at its reset. Once it has crossed
    // and its rwl is high, the read port pulls the bitline low, and hit follows the bitline
    // after the sense delay. The precharge restores the bitline within RESTORE_NS.

    int seed = 1;
    real crossing_ns [ROWS];
    int selected = -1;
    int last_selected = -1;
    logic crossed = 1'b0;
    logic bitline_low = 1'b0;
    real sense_ns = SENSE_NS;
    logic [ROWS-1:0] rst_before_event = '0;

    wire read_port = crossed && pre_n && |(rwl & sel);

    // pd from 40 mV below the dark level to 330 mV above it covers the whole code range
    function automatic real crossing(int row);
        real pd_mv;
        case (pixel_case(row))
            DARK, UNRESTORED: return -3.0 * COUNT_NS;
            EARLY: return early_counts[row - 5] * COUNT_NS - SENSE_NS;
            LAST: return 255.6 * COUNT_NS - SENSE_NS;
            LATE: return 255.7 * COUNT_NS;
            OVER_RANGE: return 300.0 * COUNT_NS;
            default: begin
                pd_mv = $dist_uniform(seed, -40000, 330000) / 1000.0;
                return (DARK_MV + pd_mv) / SLOPE_MV * COUNT_NS;
            end
        endcase
    endfunction

    always @(sel) begin
        selected = row_of(sel);
        if (selected >= 0)
            last_selected = selected;
    end

    always @(rst) begin
        for (int row = 0; row < ROWS; row++)
            if (rst[row] === 1'b1 && rst_before_event[row] !== 1'b1)
                crossing_ns[row] = crossing(row);
        rst_before_event = rst;
    end

    // The LATE row's sense edge is slow, so its hit comes after the ramp's end.
    // sel rises on the clock edge that releases the ramp, so it is read a delta later.
    initial forever begin
        @(negedge ramp_rst);
        #0;
        sense_ns = (selected >= 0 && pixel_case(selected) == LATE) ? SLOW_SENSE_NS : SENSE_NS;
        if (selected >= 0) begin
            if (crossing_ns[selected] <= 0.0)
                crossed = 1'b1;
            else begin
                fork
                    #(crossing_ns[selected]) crossed = 1'b1;
                    @(posedge ramp_rst);
                join_any
                disable fork;
            end
        end
    end

    always @(posedge ramp_rst)
        crossed = 1'b0;

    always @(posedge read_port)
        bitline_low = 1'b1;

    // The bitline stays low through the hold before an UNRESTORED row, as if the precharge
    // had failed. No row is selected in the hold, so the row is the one after the last read.
    always @(negedge pre_n) begin
        #(RESTORE_NS);
        bitline_low = last_selected >= 0 && pixel_case((last_selected + 1) % ROWS) == UNRESTORED;
    end

    always @(bitline_low)
        hit <= #(sense_ns) bitline_low;

    // Conversion record, from each ramp start to the next

    bit open = 1'b0;
    real ramp_ns;
    int ramp_row;
    bit hit_at_start, hit_seen, reported, aborted, excused;
    real hit_ns;
    int ramps = 0;
    int valids = 0;

    function automatic check_t code_check(pixel_t kind);
        case (kind)
            RANDOM: return CODE_TRANSFER;
            DARK, UNRESTORED: return DARK_START;
            EARLY: return LATENCY_WINDOW;
            default: return FULL_SCALE_CODE;
        endcase
    endfunction

    // whether the case the row stands for really came about in this conversion
    function automatic bit case_seen(pixel_t kind, real offset_ns);
        case (kind)
            DARK: return hit_seen && offset_ns <= SENSE_NS + 1.0;
            UNRESTORED: return hit_at_start;
            EARLY: return hit_seen && offset_ns < 2 * COUNT_NS;
            LAST: return hit_seen && offset_ns >= (RAMP - 1) * COUNT_NS && offset_ns < RAMP * COUNT_NS;
            LATE: return hit_seen && offset_ns >= RAMP * COUNT_NS;
            OVER_RANGE: return !hit_seen && !hit_at_start;
            default: return 1'b1;
        endcase
    endfunction

    task automatic check_code;
        pixel_t kind = pixel_case(ramp_row);
        real offset_ns = hit_seen ? hit_ns - ramp_ns : 0.0;
        int offset_ps = $rtoi(offset_ns * 1000.0 + 0.5);
        int expected;
        bit on_edge = 1'b0;

        // floor((t_hit - t_ramp_start) / 250 ns), clamped to 0..255
        if (hit_at_start)
            expected = 0;
        else if (!hit_seen || offset_ns >= RAMP * COUNT_NS)
            expected = FULL_SCALE;
        else begin
            expected = int'(offset_ps / 250000);
            on_edge = offset_ps % 250000 == 0 && expected > 0;
        end

        // a hit exactly on a clock edge may land in either count
        `EXPECT(code_check(kind), case_seen(kind, offset_ns)
                && (code == expected || (on_edge && code == expected - 1)),
                ("row %0d (%s) read %0d, expected %0d (hit %s, %0.3f counts after the ramp start)",
                 ramp_row, kind.name(), code, expected,
                 hit_at_start ? "high at the start" : hit_seen ? "seen" : "not seen",
                 offset_ns / COUNT_NS))
    endtask

    task automatic close_conversion;
        if (open && ramp_row >= 0) begin
            if (aborted) begin
                `EXPECT(SLEEP_ABORT, !reported, ("row %0d gave a valid after sleep cut its ramp", ramp_row))
            end else if (!excused) begin
                `EXPECT(VALID_STROBE, reported, ("row %0d gave no valid", ramp_row))
            end
        end
        open = 1'b0;
    endtask

    always @(negedge ramp_rst) begin
        close_conversion();
        open = 1'b1;
        ramp_ns = $realtime;
        #0;
        ramp_row = row_of(sel);
        hit_at_start = hit === 1'b1;
        hit_seen = 1'b0;
        reported = 1'b0;
        aborted = 1'b0;
        excused = 1'b0;
        ramps++;
    end

    always @(posedge hit)
        if (open && !hit_seen && !reported && $realtime > ramp_ns) begin
            hit_seen = 1'b1;
            hit_ns = $realtime;
        end

    // Sleep and wake-up bookkeeping

    real sleep_ns = -1.0e9;
    real release_ns = 0.0;
    bit first_rst_pending = 1'b0;
    bit first_ramp_pending = 1'b0;
    bit hold_cut = 1'b0;
    int ramps_at_sleep, valids_at_sleep;
    int lead = 1;

    // run state seen from the outputs
    int count = 0;
    bit running = 1'b0;
    int slot_start;
    real slot_start_ns;
    int slot_number;
    int slot_sel, slot_rst;
    int last_sel, last_rst;
    int reset_slot [ROWS];
    bit first_valid_seen;
    int sel_wraps = 0;
    int rst_wraps = 0;

    always @(posedge sleep) begin
        sleep_ns = $realtime;
        last_selected = -1;
        hold_cut = running && $realtime - slot_start_ns < (HOLD - SLEEP_COUNTS) * COUNT_NS;
        ramps_at_sleep = ramps;
        valids_at_sleep = valids;
        running = 1'b0;
        first_rst_pending = 1'b0;
        first_ramp_pending = 1'b0;
        if (open && ramp_row >= 0 && !reported) begin
            if (!hit_seen && !hit_at_start)
                aborted = 1'b1;
            else
                excused = 1'b1;
        end
    end

    always @(negedge sleep) begin
        if (hold_cut) begin
            `EXPECT(SLEEP_ABORT, ramps == ramps_at_sleep && valids == valids_at_sleep,
                    ("a slot cut in its hold went on to %0d ramps and %0d valids",
                     ramps - ramps_at_sleep, valids - valids_at_sleep))
            hold_cut = 1'b0;
        end
        release_ns = $realtime;
        first_rst_pending = 1'b1;
        first_ramp_pending = 1'b1;
        lead = (ahead == 0) ? 1 : ahead;
        slot_number = 0;
        last_sel = -1;
        last_rst = -1;
        first_valid_seen = 1'b0;
        foreach (reset_slot[row])
            reset_slot[row] = -ROWS;
    end

    // Output checks, sampled in the middle of each count

    logic [ROWS-1:0] sel_before = '0;
    logic [ROWS-1:0] rwl_before = '0;
    logic [ROWS-1:0] rst_before = '0;
    logic pre_before = 1'b1;
    logic ramp_before = 1'b1;
    logic valid_before = 1'b0;

    task automatic start_slot(real edge_ns);
        running = 1'b1;
        slot_start = count;
        slot_start_ns = edge_ns;
        slot_number++;
        slot_sel = -1;
        slot_rst = -1;

        `EXPECT(SLOT_TIMING, ramp_rst && (slot_number == 1 || !ramp_before),
                ("slot %0d starts with ramp_rst %b, %b a count before", slot_number, ramp_rst, ramp_before))
    endtask

    // the slot's reset starts inside the hold, after the last row has been deselected
    task automatic start_reset;
        slot_rst = row_of(rst);

        `EXPECT(SLOT_TIMING, slot_rst >= 0 && rst_before === '0,
                ("slot %0d starts its reset with rst row %0d, row %0d a count before",
                 slot_number, slot_rst, row_of(rst_before)))
        if (slot_rst >= 0)
            reset_slot[slot_rst] = slot_number;

        // wake-up: the reset pointer alone for the lead
        if (slot_number <= lead) begin
            `EXPECT(WAKE_SEQUENCE, slot_rst == slot_number - 1,
                    ("warm-up slot %0d of %0d resets row %0d", slot_number, lead, slot_rst))
        end

        // row order, with the wrap from the last row to row 0
        if (last_rst >= 0) begin
            `EXPECT(ROW_WRAP, slot_rst == (last_rst + 1) % ROWS,
                    ("reset pointer steps from row %0d to row %0d", last_rst, slot_rst))
            if (last_rst == ROWS - 1)
                rst_wraps++;
        end
        last_rst = slot_rst;
    endtask

    // the read row is selected at the ramp start, after its own reset lead slots before
    task automatic start_read;
        slot_sel = row_of(sel);

        if (slot_number <= lead) begin
            `EXPECT(WAKE_SEQUENCE, slot_sel == -1,
                    ("warm-up slot %0d of %0d selects row %0d", slot_number, lead, slot_sel))
        end else if (slot_number == lead + 1) begin
            `EXPECT(WAKE_SEQUENCE, slot_sel == 0 && reset_slot[0] == 1,
                    ("first read slot selects row %0d, row 0 reset in slot %0d", slot_sel, reset_slot[0]))
        end

        if (slot_sel >= 0) begin
            `EXPECT(RESET_LEAD, slot_rst == (slot_sel + lead) % ROWS
                    && reset_slot[slot_sel] == slot_number - lead,
                    ("row %0d read with rst on row %0d and its own rst %0d slots before, lead %0d",
                     slot_sel, slot_rst, slot_number - reset_slot[slot_sel], lead))
        end

        if (last_sel >= 0) begin
            `EXPECT(ROW_WRAP, slot_sel == (last_sel + 1) % ROWS,
                    ("read pointer steps from row %0d to row %0d", last_sel, slot_sel))
            if (last_sel == ROWS - 1)
                sel_wraps++;
        end
        last_sel = slot_sel;
    endtask

    task automatic check_slot(int phase);
        bit hold = phase < HOLD;
        logic [ROWS-1:0] read_line = line_of(slot_sel);

        `EXPECT(SLOT_TIMING, ramp_rst === hold,
                ("ramp_rst is %b at count %0d of the slot", ramp_rst, phase))
        `EXPECT(SLOT_TIMING, sel === (hold ? '0 : read_line),
                ("sel is on row %0d at count %0d of a slot of row %0d", row_of(sel), phase, slot_sel))
        `EXPECT(SLOT_TIMING, rst === (phase >= RESET_FIRST && phase < RESET_FIRST + RESET_COUNTS
                                      ? line_of(slot_rst) : '0),
                ("rst is on row %0d at count %0d of the slot", row_of(rst), phase))
        `EXPECT(PRECHARGE_IN_HOLD, pre_n === !hold,
                ("pre_n is %b at count %0d of the slot", pre_n, phase))
        `EXPECT(RWL_AT_RAMP_START, rwl === (hold ? '0 : read_line),
                ("rwl is on row %0d at count %0d of a slot of row %0d", row_of(rwl), phase, slot_sel))
    endtask

    task automatic check_idle(bit waking);
        `EXPECT(SLEEP_IDLE, sel === '0 && rwl === '0 && pre_n === 1'b1 && ramp_rst === 1'b1,
                ("%s: sel row %0d, rwl row %0d, pre_n %b, ramp_rst %b", waking ? "waking" : "asleep",
                 row_of(sel), row_of(rwl), pre_n, ramp_rst))
        `EXPECT(RST_IN_SLEEP, rst === '0,
                ("%s: rst on row %0d", waking ? "waking" : "asleep", row_of(rst)))
    endtask

    task automatic take_valid;
        valids++;
        if (!open || ramp_row < 0 || reported) begin
            `EXPECT(slot_number <= lead ? WAKE_SEQUENCE : VALID_STROBE, 1'b0,
                    ("valid for row %0d without a conversion of a read row", code_row))
        end else begin
            reported = 1'b1;
            if (!aborted && !excused) begin
                `EXPECT(VALID_STROBE, code_row == ramp_row,
                        ("valid carries row %0d for a conversion of row %0d", code_row, ramp_row))
                check_code();
                if (!first_valid_seen) begin
                    `EXPECT(WAKE_SEQUENCE, code_row == 0,
                            ("first valid after the wake-up is row %0d", code_row))
                    first_valid_seen = 1'b1;
                end
            end
        end
    endtask

    always @(negedge clk) begin
        real edge_ns;
        edge_ns = $realtime - COUNT_NS / 2;
        count++;

        `EXPECT(ONE_HOT, $countones(sel) <= 1 && $countones(rwl) <= 1 && $countones(rst) <= 1
                && !$isunknown({sel, rwl, rst}),
                ("sel %0d, rwl %0d, rst %0d lines high", $countones(sel), $countones(rwl), $countones(rst)))

        // rules that hold in every state
        if ((rwl & ~rwl_before) != '0) begin
            `EXPECT(RWL_AT_RAMP_START, ramp_before === 1'b1 && ramp_rst === 1'b0,
                    ("rwl of row %0d rises with ramp_rst %b, %b a count before", row_of(rwl), ramp_rst, ramp_before))
        end
        if (rwl != '0) begin
            `EXPECT(RWL_AT_RAMP_START, ramp_rst === 1'b0, ("rwl of row %0d high in the hold", row_of(rwl)))
        end
        if (pre_n !== 1'b1) begin
            `EXPECT(PRECHARGE_IN_HOLD, ramp_rst === 1'b1, ("pre_n %b outside the hold", pre_n))
        end

        // wake-up timing from the release at the pin
        if (first_rst_pending && (rst & ~rst_before) != '0) begin
            `EXPECT(RST_IN_SLEEP, edge_ns - release_ns >= WAKE_COUNTS * COUNT_NS,
                    ("first rst %0.2f counts after the release", (edge_ns - release_ns) / COUNT_NS))
            first_rst_pending = 1'b0;
        end
        if (first_ramp_pending && ramp_before === 1'b1 && ramp_rst === 1'b0) begin
            `EXPECT(FIRST_RAMP, edge_ns - release_ns <= FIRST_RAMP_NS,
                    ("first ramp start %0.3f us after the release", (edge_ns - release_ns) / 1000.0))
            first_ramp_pending = 1'b0;
        end

        if (sleep) begin
            if ($realtime - sleep_ns >= SLEEP_COUNTS * COUNT_NS)
                check_idle(1'b0);
        end else if (!running) begin
            if (pre_before === 1'b1 && pre_n === 1'b0) begin
                start_slot(edge_ns);
                check_slot(0);
            end else
                check_idle(1'b1);
        end else begin
            if (pre_before === 1'b1 && pre_n === 1'b0) begin
                `EXPECT(SLOT_TIMING, count - slot_start == SLOT,
                        ("slot of %0d counts", count - slot_start))
                start_slot(edge_ns);
            end else if (count - slot_start == SLOT) begin
                `EXPECT(SLOT_TIMING, 1'b0, ("no slot start %0d counts after the last", SLOT))
            end
            if (count - slot_start == RESET_FIRST)
                start_reset();
            if (count - slot_start == HOLD)
                start_read();
            if (count - slot_start < SLOT)
                check_slot(count - slot_start);
        end

        if (valid === 1'b1) begin
            `EXPECT(VALID_STROBE, valid_before !== 1'b1, ("valid high for more than one count"))
            if (valid_before !== 1'b1)
                take_valid();
        end else begin
            `EXPECT(VALID_STROBE, valid === 1'b0, ("valid is %b", valid))
        end

        sel_before = sel;
        rwl_before = rwl;
        rst_before = rst;
        pre_before = pre_n;
        ramp_before = ramp_rst;
        valid_before = valid;
    end

    // Stimulus

    task automatic wait_slot_start;
        fork
            @(negedge pre_n);
            #(slots_ns(2));
        join_any
        disable fork;
    endtask

    task automatic report;
        int total = 0;
        `EXPECT(ROW_WRAP, sel_wraps > 0 && rst_wraps > 0,
                ("read pointer wrapped %0d times, reset pointer %0d times", sel_wraps, rst_wraps))
        $display("%-20s %8s %9s", "check", "runs", "failures");
        for (int check = 0; check < CHECKS; check++)
            $display("%-20s %8d %9d", names[check], runs[check], failures[check]);
        for (int check = 0; check < CHECKS; check++) begin
            if (runs[check] < least_runs[check]) begin
                $display("failed: %s (ran %0d times, needs %0d)", names[check], runs[check], least_runs[check]);
                total += 1;
            end else if (failures[check] > 0)
                $display("failed: %s", names[check]);
            total += failures[check];
        end
        $display("failures = %0d", total);
    endtask

    initial begin
        int row;

        foreach (least_runs[check])
            least_runs[check] = 1;
        least_runs[CODE_TRANSFER] = 200;
        least_runs[LATENCY_WINDOW] = 12;
        least_runs[DARK_START] = 4;
        least_runs[FULL_SCALE_CODE] = 6;
        least_runs[FIRST_RAMP] = 3;
        least_runs[SLEEP_ABORT] = 2;
        foreach (reset_slot[each])
            reset_slot[each] = -ROWS;

        // asynchronous reset, released away from the clock edges
        #10 rst_n = 1'b0;
        #990.3 rst_n = 1'b1;

        // first wake-up with a lead of 5 rows, two frames
        #19037.1 sleep = 1'b0;
        #(slots_ns(2 * ROWS + 5 + 2));

        // sleep in the middle of a read row's ramp, before its pixel fires
        wait_slot_start();
        #1 row = row_of(sel);
        if (row >= 0)
            crossing_ns[row] = 200 * COUNT_NS;
        #((HOLD + 120.37) * COUNT_NS - 1) sleep = 1'b1;

        // ahead = 0 stands for a lead of one row
        ahead = 7'd0;
        #30011.7 sleep = 1'b0;
        #(slots_ns(1 + 4) + WAKE_COUNTS * COUNT_NS);

        // sleep in the hold of a slot
        wait_slot_start();
        #(2.3 * COUNT_NS) sleep = 1'b1;

        // lead of 127 rows, with a sleep in the middle of the wake-up wait
        ahead = 7'd127;
        #12345.6 sleep = 1'b0;
        #(15.1 * COUNT_NS) sleep = 1'b1;
        #3003.3 sleep = 1'b0;
        #(slots_ns(127 + 3) + (WAKE_COUNTS + 12) * COUNT_NS);

        if (open && ramp_row >= 0 && $realtime - ramp_ns > (RAMP + 3) * COUNT_NS)
            close_conversion();
        report();
        $finish;
    end

endmodule
