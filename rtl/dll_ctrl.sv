`timescale 1ns/1ps

// Loop logic of the read-strobe DLL. After reset we wait for the reference, load
// the trims, then walk the master delay up from its minimum until the detector
// goes from early to late, and bisect the fine code next to that crossing. At the
// first walk point a second pair of samples on segment 2 tells a master below T
// from one between T and 2T, so the walk never climbs to a harmonic. Tracking then
// moves the fine code one step per majority vote of eight decisions, and `locked`
// follows the reversals of those steps. The slave segment has its own code, which
// follows the master's only when the two differ by more than one, so the master's
// dither never reaches the strobe.
module dll_ctrl #(
    parameter int WALK_FINE_LOW = 38,
    parameter int WALK_FINE = 50,
    parameter int WALK_FINE_HIGH = 57,
    parameter int WAIT_CYCLES = 64,
    parameter int SETTLE_CYCLES = 50,
    parameter int TRIM_I_RESET = 16,
    parameter int TRIM_TC_RESET = 8,
    parameter int TAP_RESET = 0,
    parameter int FINE_RESET = 0
) (
    input  logic       ctl_clk,
    input  logic       rst_n,
    input  logic [7:0] word,
    input  logic [1:0] harm,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic [9:0] tap_sel,
    output logic [5:0] fine,
    output logic [5:0] slave_fine,
    output logic       iref_en,
    output logic [4:0] trim_i,
    output logic [3:0] trim_tc,
    output logic       locked,
    output logic       out_of_range
);

    // States, as read in STATUS[7:4]
    localparam logic [3:0] S_IDLE  = 4'd0;
    localparam logic [3:0] S_WAIT  = 4'd1;
    localparam logic [3:0] S_TRIM  = 4'd2;
    localparam logic [3:0] S_WALK  = 4'd3;
    localparam logic [3:0] S_FINE  = 4'd4;
    localparam logic [3:0] S_TRACK = 4'd5;
    localparam logic [3:0] S_STOP  = 4'd6;
    localparam logic [3:0] S_LAND  = 4'd7;

    localparam logic [3:0] LAST_WALK_POINT = 4'd13;
    localparam logic [3:0] LAST_TAP = 4'd9;

    localparam logic [2:0] A_CTRL    = 3'd0;
    localparam logic [2:0] A_TRIM_I  = 3'd1;
    localparam logic [2:0] A_TRIM_TC = 3'd2;
    localparam logic [2:0] A_TAP     = 3'd3;
    localparam logic [2:0] A_FINE    = 3'd4;
    localparam logic [2:0] A_STATUS  = 3'd5;
    localparam logic [2:0] A_SLAVE   = 3'd6;

    // Words skipped after a code change. The word register loads one input
    // cycle after the ctl_clk rise, and the code registers take a new code on
    // the ctl_clk fall three input cycles later. The word loaded next still
    // holds decisions from before the change (retiming flop and first shift
    // stage), the edge in flight and edges that met the segments still moving
    // to the new code. The word loaded after that is the first made wholly on
    // the new code, and the sequencer votes on it at the next rise, so a code
    // change comes three cycles after the last.
    localparam logic [1:0] SKIP_WORDS = 2'd2;

    localparam logic [3:0] RESET_TAP = 4'(TAP_RESET);
    localparam logic [5:0] RESET_FINE = 6'(FINE_RESET);

    // Walk points in rising delay
    // The extra point at WALK_FINE_LOW splits the climb from code 0 to the walk
    // code, which alone moves the master by nearly half a period at 800 MHz.
    // The starved stage's delay bends up towards the walk code, so code 38
    // splits the climb into two nearly equal moves on the measured tables.
    function automatic logic [3:0] walk_tap(input logic [3:0] index);
        if (index <= 4'd2)
            return 4'd0;
        else if (index <= 4'd11)
            return index - 4'd2;
        else
            return LAST_TAP;
    endfunction

    function automatic logic [5:0] walk_fine(input logic [3:0] index);
        case (index)
            4'd0:    return 6'd0;
            4'd1:    return 6'(WALK_FINE_LOW);
            4'd12:   return 6'(WALK_FINE_HIGH);
            4'd13:   return 6'd63;
            default: return 6'(WALK_FINE);
        endcase
    endfunction

    // Register bank
    logic       run, hold, force_request;
    logic [4:0] trim_i_value;
    logic [3:0] trim_tc_value;
    logic [3:0] tap_value;
    logic [5:0] fine_value;

    always_ff @(posedge ctl_clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= 1'b1;
            hold <= 1'b0;
            force_request <= 1'b0;
            trim_i_value <= 5'(TRIM_I_RESET);
            trim_tc_value <= 4'(TRIM_TC_RESET);
            tap_value <= RESET_TAP;
            fine_value <= RESET_FINE;
        end else begin
            force_request <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    A_CTRL: begin
                        run <= reg_wdata[0];
                        force_request <= reg_wdata[1];
                        hold <= reg_wdata[2];
                    end
                    A_TRIM_I:  trim_i_value <= reg_wdata[4:0];
                    A_TRIM_TC: trim_tc_value <= reg_wdata[3:0];
                    A_TAP:     tap_value <= (reg_wdata[3:0] > LAST_TAP) ? LAST_TAP : reg_wdata[3:0];
                    A_FINE:    fine_value <= reg_wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // Word vote
    // The word settles seven input cycles before the rise that reads it, so its
    // majority runs straight into the sequencer and the vote costs no cycle.
    // The word passes only in the cycles whose vote is read, so that while
    // words are skipped its changes do not ripple through the sequencer. The
    // two vote nets keep their names through synthesis, so that the flow's
    // power figure takes their switching from the run rather than from a
    // switching probability carried through the count.
    logic       listen;
    logic [7:0] heard;
    logic [3:0] ones;
    (* keep *) logic vote_late;
    (* keep *) logic vote_early;

    assign heard = word & {8{listen}};

    always_comb begin
        ones = 4'd0;
        for (int i = 0; i < 8; i++)
            ones = ones + 4'(heard[i]);
        vote_late = ones > 4'd4;
        vote_early = ones < 4'd4;
    end

    // Harmonic samples
    // harm comes from segment 2's own sampler and is not timed to ctl_clk. It is
    // static while the codes hold, and it is read only at the first walk point,
    // which skips one word more than any other code change, so that the second
    // flop holds a sample taken on the point's own codes. Two flops are enough.
    logic [1:0] harm_meta, harm_sync;

    always_ff @(posedge ctl_clk or negedge rst_n) begin
        if (!rst_n) begin
            harm_meta <= 2'b00;
            harm_sync <= 2'b00;
        end else begin
            harm_meta <= harm;
            harm_sync <= harm_meta;
        end
    end

    // Sequencer state
    logic [3:0] state, state_next;
    logic [6:0] count, count_next;
    logic [1:0] skip, skip_next;
    logic       seen_early, seen_early_next;
    logic [3:0] walk_index, walk_index_next;
    logic [6:0] low, low_next, high, high_next;
    logic [3:0] tap, tap_next;
    logic [5:0] fine_next, slave_next;
    logic       locked_next, out_of_range_next;
    logic       moved, moved_next;
    logic       last_up, last_up_next;
    logic [1:0] reversals, reversals_next;
    logic [2:0] run_length, run_length_next;

    logic       late, early, voted;
    logic       harmonic;
    logic [6:0] search_low, search_high, middle;
    logic       want_up, at_limit, reversal;
    logic       master_up, master_down, slave_below, slave_above, slave_far;

    assign late = vote_late;
    assign early = vote_early;
    assign voted = late || early;

    // Slave against master, from the registers alone to keep the compares off
    // the vote's path
    assign slave_below = slave_fine < fine;
    assign slave_above = slave_fine > fine;
    assign slave_far = ({1'b0, slave_fine} + 7'd1 < {1'b0, fine}) || ({1'b0, fine} + 7'd1 < {1'b0, slave_fine});

    // The master lies between T and 2T when both samples say so, or when they
    // disagree (master within about 8% of T) and the detector reads late.
    assign harmonic = (harm_sync == 2'b00) || (harm_sync != 2'b11 && late);

    always_comb begin
        state_next = state;
        count_next = count;
        skip_next = skip;
        seen_early_next = seen_early;
        walk_index_next = walk_index;
        low_next = low;
        high_next = high;
        tap_next = tap;
        fine_next = fine;
        slave_next = slave_fine;
        master_up = 1'b0;
        master_down = 1'b0;
        locked_next = locked;
        out_of_range_next = out_of_range;
        moved_next = moved;
        last_up_next = last_up;
        reversals_next = reversals;
        run_length_next = run_length;

        search_low = low;
        search_high = high;
        middle = 7'd0;
        want_up = 1'b0;
        at_limit = 1'b0;
        reversal = 1'b0;

        if (!run) begin
            state_next = S_IDLE;
            locked_next = 1'b0;

        end else if (force_request) begin
            // Forced start from the TAP and FINE values
            state_next = S_TRACK;
            tap_next = tap_value;
            fine_next = fine_value;
            slave_next = fine_value;
            skip_next = SKIP_WORDS;
            locked_next = 1'b0;
            out_of_range_next = 1'b0;
            moved_next = 1'b0;
            reversals_next = 2'd0;
            run_length_next = 3'd0;

        end else if (!hold) begin
            case (state)
                S_IDLE: begin
                    state_next = S_WAIT;
                    count_next = 7'd0;
                    out_of_range_next = 1'b0;
                end

                S_WAIT: begin
                    count_next = count + 7'd1;
                    if (count == 7'(WAIT_CYCLES - 1)) begin
                        state_next = S_TRIM;
                        count_next = 7'd0;
                    end
                end

                // One cycle to load the trims, then let the reference settle
                S_TRIM: begin
                    count_next = count + 7'd1;
                    if (count == 7'(SETTLE_CYCLES)) begin
                        state_next = S_WALK;
                        walk_index_next = 4'd0;
                        seen_early_next = 1'b0;
                        tap_next = walk_tap(4'd0);
                        fine_next = walk_fine(4'd0);
                        skip_next = SKIP_WORDS + 2'd1;
                    end
                end

                // Walk up from the minimum delay
                S_WALK: begin
                    if (skip != 2'd0) begin
                        skip_next = skip - 2'd1;
                    end else if (walk_index == 4'd0 && harmonic) begin
                        state_next = S_STOP;
                        out_of_range_next = 1'b1;
                        slave_next = fine;
                    end else if (late && seen_early) begin
                        // Crossing at T lies between the previous point and this one
                        if (walk_tap(walk_index - 4'd1) == tap) begin
                            state_next = S_FINE;
                            search_low = {1'b0, walk_fine(walk_index - 4'd1)};
                            search_high = {1'b0, fine};
                            low_next = search_low;
                            high_next = search_high;
                            middle = (search_low + search_high) >> 1;
                            fine_next = 6'(middle);
                        end else begin
                            state_next = S_LAND;
                            fine_next = 6'd0;
                        end
                        skip_next = SKIP_WORDS;
                    end else if (voted) begin
                        if (early)
                            seen_early_next = 1'b1;
                        if (walk_index == LAST_WALK_POINT) begin
                            state_next = S_STOP;
                            out_of_range_next = 1'b1;
                            slave_next = fine;
                        end else begin
                            walk_index_next = walk_index + 4'd1;
                            tap_next = walk_tap(walk_index + 4'd1);
                            fine_next = walk_fine(walk_index + 4'd1);
                            skip_next = SKIP_WORDS;
                        end
                    end
                end

                // One vote at (late tap, fine 0) picks the tap whose codes are
                // searched, so the lock lands below the walk code where it can
                S_LAND: begin
                    if (skip != 2'd0) begin
                        skip_next = skip - 2'd1;
                    end else if (voted) begin
                        state_next = S_FINE;
                        if (early) begin
                            search_low = 7'd0;
                            search_high = 7'(WALK_FINE);
                        end else begin
                            tap_next = tap - 4'd1;
                            search_low = 7'(WALK_FINE);
                            search_high = 7'd64;
                        end
                        low_next = search_low;
                        high_next = search_high;
                        middle = (search_low + search_high) >> 1;
                        fine_next = 6'(middle);
                        skip_next = SKIP_WORDS;
                    end
                end

                // Bisect the fine code. A high bound of 64 stands for a code above
                // the range, so ending on it means code 63 was still early.
                S_FINE: begin
                    if (skip != 2'd0) begin
                        skip_next = skip - 2'd1;
                    end else if (voted) begin
                        if (late)
                            search_high = {1'b0, fine};
                        else
                            search_low = {1'b0, fine};
                        low_next = search_low;
                        high_next = search_high;
                        if (search_high - search_low <= 7'd1) begin
                            state_next = S_TRACK;
                            moved_next = 1'b0;
                            reversals_next = 2'd0;
                            run_length_next = 3'd0;
                            if (search_high == 7'd64) begin
                                out_of_range_next = 1'b1;
                                fine_next = 6'd63;
                            end else begin
                                fine_next = 6'(search_high);
                            end
                            slave_next = fine_next;
                            skip_next = (fine_next != fine) ? SKIP_WORDS : 2'd0;
                        end else begin
                            middle = (search_low + search_high) >> 1;
                            fine_next = 6'(middle);
                            skip_next = SKIP_WORDS;
                        end
                    end
                end

                // Track one step per vote, a tie holds
                S_TRACK: begin
                    if (skip != 2'd0) begin
                        skip_next = skip - 2'd1;
                    end else if (voted) begin
                        want_up = early;
                        at_limit = want_up ? (fine == 6'd63) : (fine == 6'd0);
                        if (at_limit) begin
                            // The slave joins a clamped master, so the strobe sits at the same end
                            out_of_range_next = 1'b1;
                            slave_next = fine;
                        end else begin
                            fine_next = want_up ? fine + 6'd1 : fine - 6'd1;
                            master_up = want_up;
                            master_down = !want_up;
                            skip_next = SKIP_WORDS;
                        end

                        // A clamped request still counts as a step in its direction
                        reversal = moved && (want_up != last_up);
                        moved_next = 1'b1;
                        last_up_next = want_up;
                        if (reversal) begin
                            run_length_next = 3'd1;
                            if (!locked) begin
                                reversals_next = reversals + 2'd1;
                                if (reversals == 2'd1)
                                    locked_next = 1'b1;
                            end
                        end else begin
                            run_length_next = (run_length == 3'd4) ? 3'd4 : run_length + 3'd1;
                            if (locked && run_length >= 3'd3) begin
                                locked_next = 1'b0;
                                reversals_next = 2'd0;
                            end
                        end
                    end

                    // The slave steps in the same cycle as a master that moves
                    // away from it, so the two never stand two codes apart
                    if (slave_below && (master_up || slave_far))
                        slave_next = slave_fine + 6'd1;
                    else if (slave_above && (master_down || slave_far))
                        slave_next = slave_fine - 6'd1;
                end

                default: ;
            endcase
        end

        if (slave_far)
            locked_next = 1'b0;
    end

    always_ff @(posedge ctl_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_WAIT;
            count <= 7'd0;
            skip <= 2'd0;
            listen <= 1'b0;
            seen_early <= 1'b0;
            walk_index <= 4'd0;
            low <= 7'd0;
            high <= 7'd0;
            tap <= RESET_TAP;
            tap_sel <= 10'd1 << RESET_TAP;
            fine <= RESET_FINE;
            slave_fine <= RESET_FINE;
            locked <= 1'b0;
            out_of_range <= 1'b0;
            moved <= 1'b0;
            last_up <= 1'b0;
            reversals <= 2'd0;
            run_length <= 3'd0;
        end else begin
            state <= state_next;
            count <= count_next;
            skip <= skip_next;
            listen <= skip_next == 2'd0;
            seen_early <= seen_early_next;
            walk_index <= walk_index_next;
            low <= low_next;
            high <= high_next;
            tap <= tap_next;
            // One-hot from a flop, so the select lines never glitch
            tap_sel <= 10'd1 << tap_next;
            fine <= fine_next;
            slave_fine <= slave_next;
            locked <= locked_next;
            out_of_range <= out_of_range_next;
            moved <= moved_next;
            last_up <= last_up_next;
            reversals <= reversals_next;
            run_length <= run_length_next;
        end
    end

    // Reference enable and trims
    always_ff @(posedge ctl_clk or negedge rst_n) begin
        if (!rst_n) begin
            iref_en <= 1'b1;
            trim_i <= 5'(TRIM_I_RESET);
            trim_tc <= 4'(TRIM_TC_RESET);
        end else begin
            iref_en <= run;
            // The trims reach the reference from the trim step on, so the reference
            // starts on its reset values even if TRIM_I or TRIM_TC is written early.
            if (state != S_IDLE && state != S_WAIT) begin
                trim_i <= trim_i_value;
                trim_tc <= trim_tc_value;
            end
        end
    end

    // Read back, one cycle after the address
    always_ff @(posedge ctl_clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'd0;
        end else begin
            case (reg_addr)
                A_CTRL:    reg_rdata <= {5'd0, hold, force_request, run};
                A_TRIM_I:  reg_rdata <= {3'd0, trim_i_value};
                A_TRIM_TC: reg_rdata <= {4'd0, trim_tc_value};
                A_TAP:     reg_rdata <= {4'd0, tap};
                A_FINE:    reg_rdata <= {2'd0, fine};
                A_STATUS:  reg_rdata <= {state, 2'd0, out_of_range, locked};
                A_SLAVE:   reg_rdata <= {2'd0, slave_fine};
                default:   reg_rdata <= 8'd0;
            endcase
        end
    end

endmodule
