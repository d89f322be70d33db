`timescale 1ns / 1ps

module bank_search (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        run,
    input  logic [7:0]  reach_margin,
    output logic        count_start,
    output logic [4:0]  count_exponent,
    input  logic        count_done,
    input  logic [18:0] count,
    output logic [4:0]  code,
    output logic [1:0]  vi_sel,
    output logic        done,
    output logic        fail,
    output logic        tie
);

    localparam logic [1:0] VI_LO = 2'b01;
    localparam logic [1:0] VI_MID = 2'b10;
    localparam logic [1:0] VI_HI = 2'b11;

    localparam logic [18:0] SEARCH_TARGET = 19'd512;
    localparam logic [18:0] CHECK_TARGET = 19'd2048;
    localparam logic [6:0] SETTLE_CYCLES = 7'd64;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        COUNT,
        WAIT,
        DECIDE,
        CHOOSE,
        HOLD
    } step_t;

    typedef enum logic [1:0] {
        SEARCH,
        NEIGHBOUR,
        REACH_LO,
        REACH_HI
    } phase_t;

    step_t       step;
    phase_t      phase;
    logic [6:0]  settle;
    logic [2:0]  bit_index;
    logic [4:0]  base;
    logic [1:0]  slot;
    logic [2:0]  candidates;
    logic        second_pass;
    logic [2:0][18:0] error;
    logic [18:0] count_lo;
    logic [18:0] deviation;
    logic        keep;
    logic [4:0]  kept;

    assign count_exponent = (phase == SEARCH) ? 5'd9 : 5'd11;
    assign deviation = (count >= CHECK_TARGET) ? count - CHECK_TARGET : CHECK_TARGET - count;

    // a stalled divider reads slow, so a count below half the target in the fast half reads fast
    assign keep = count >= SEARCH_TARGET || (!code[4] && count < (SEARCH_TARGET >> 1));
    assign kept = keep ? code : base;

    // neighbour slots hold base - 1, base and base + 1
    function automatic logic [4:0] slot_code(input logic [4:0] centre, input logic [1:0] index);
        slot_code = centre + 5'(index) - 5'd1;
    endfunction

    function automatic logic [2:0] valid_slots(input logic [4:0] centre);
        valid_slots = {centre != 5'd31, 1'b1, centre != 5'd0};
    endfunction

    // first slot at or above from that is set in mask, 3 if none
    function automatic logic [1:0] next_slot(input logic [2:0] mask, input logic [1:0] from);
        next_slot = 2'd3;
        for (int i = 2; i >= 0; i--)
            if (mask[i] && 2'(i) >= from)
                next_slot = 2'(i);
    endfunction

    // slots with the smallest error, among those in mask
    function automatic logic [2:0] best_slots(input logic [2:0] mask, input logic [18:0] e0,
                                              input logic [18:0] e1, input logic [18:0] e2);
        logic [18:0] least;
        least = '1;
        if (mask[0] && e0 < least) least = e0;
        if (mask[1] && e1 < least) least = e1;
        if (mask[2] && e2 < least) least = e2;
        best_slots = {mask[2] && e2 == least, mask[1] && e1 == least, mask[0] && e0 == least};
    endfunction

    logic [2:0] best;
    logic       tied;
    assign best = best_slots(candidates, error[0], error[1], error[2]);
    assign tied = (best[0] && best[1]) || (best[0] && best[2]) || (best[1] && best[2]);

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            step <= IDLE;
            phase <= SEARCH;
            settle <= '0;
            bit_index <= '0;
            base <= '0;
            slot <= '0;
            candidates <= '0;
            second_pass <= 1'b0;
            error <= '0;
            count_lo <= '0;
            code <= 5'd16;
            vi_sel <= VI_MID;
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            tie <= 1'b0;
        end else if (!run) begin
            step <= IDLE;
            count_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            vi_sel <= VI_MID;
        end else begin
            count_start <= 1'b0;
            case (step)
                IDLE: begin
                    phase <= SEARCH;
                    bit_index <= 3'd4;
                    base <= '0;
                    code <= 5'd16;
                    tie <= 1'b0;
                    second_pass <= 1'b0;
                    vi_sel <= VI_MID;
                    settle <= SETTLE_CYCLES;
                    step <= SETTLE;
                end

                SETTLE: begin
                    if (settle == 7'd1)
                        step <= COUNT;
                    settle <= settle - 7'd1;
                end

                COUNT: begin
                    count_start <= 1'b1;
                    step <= WAIT;
                end

                WAIT: begin
                    if (count_done)
                        step <= DECIDE;
                end

                DECIDE: begin
                    case (phase)
                        SEARCH: begin
                            base <= kept;
                            if (bit_index == 3'd0) begin
                                phase <= NEIGHBOUR;
                                candidates <= valid_slots(kept);
                                slot <= next_slot(valid_slots(kept), 2'd0);
                                code <= slot_code(kept, next_slot(valid_slots(kept), 2'd0));
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                code <= kept | (5'd1 << (bit_index - 3'd1));
                            end
                            settle <= SETTLE_CYCLES;
                            step <= SETTLE;
                        end

                        NEIGHBOUR: begin
                            error[slot] <= deviation;
                            if (next_slot(candidates, slot + 2'd1) != 2'd3) begin
                                slot <= next_slot(candidates, slot + 2'd1);
                                code <= slot_code(base, next_slot(candidates, slot + 2'd1));
                                settle <= SETTLE_CYCLES;
                                step <= SETTLE;
                            end else begin
                                step <= CHOOSE;
                            end
                        end

                        REACH_LO: begin
                            count_lo <= count;
                            phase <= REACH_HI;
                            vi_sel <= VI_HI;
                            settle <= SETTLE_CYCLES;
                            step <= SETTLE;
                        end

                        default: begin
                            fail <= {1'b0, count_lo} + {12'd0, reach_margin} > {1'b0, CHECK_TARGET}
                                    || {1'b0, CHECK_TARGET} + {12'd0, reach_margin} > {1'b0, count};
                            vi_sel <= VI_MID;
                            done <= 1'b1;
                            step <= HOLD;
                        end
                    endcase
                end

                // a tie is measured once more, and a second tie keeps the higher code
                CHOOSE: begin
                    if (tied && !second_pass) begin
                        tie <= 1'b1;
                        second_pass <= 1'b1;
                        candidates <= best;
                        slot <= next_slot(best, 2'd0);
                        code <= slot_code(base, next_slot(best, 2'd0));
                        settle <= SETTLE_CYCLES;
                        step <= SETTLE;
                    end else begin
                        code <= best[2] ? base + 5'd1 : best[1] ? base : base - 5'd1;
                        phase <= REACH_LO;
                        vi_sel <= VI_LO;
                        settle <= SETTLE_CYCLES;
                        step <= SETTLE;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
