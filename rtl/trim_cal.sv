`timescale 1ns / 1ps

module trim_cal (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        run,
    input  logic [4:0]  wp,
    input  logic [4:0]  wi,
    input  logic [3:0]  ti,
    input  logic [15:0] p_target,
    input  logic [15:0] i_target,
    output logic        count_start,
    output logic [4:0]  count_exponent,
    input  logic        count_done,
    input  logic [18:0] count,
    output logic        calp_up,
    output logic        calp_dn,
    output logic        cali_up,
    output logic [1:0]  vi_sel,
    output logic [4:0]  ptrim,
    output logic [4:0]  itrim,
    output logic        saturated,
    output logic        done
);

    localparam logic [8:0] LEG_SETTLE = 9'd256;
    localparam logic [8:0] HOLD_SETTLE = 9'd256;
    localparam logic [8:0] PULSE_SETTLE = 9'd64;

    typedef enum logic [3:0] {
        IDLE,
        P_UP_SETTLE,
        P_UP_COUNT,
        P_DN_SETTLE,
        P_DN_COUNT,
        P_SETUP,
        I_HOLD,
        I_COUNT_BEFORE,
        I_PULSE,
        I_SETTLE,
        I_COUNT_AFTER,
        I_SETUP,
        DIVIDE,
        FINISH
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic [18:0] first_count;
    logic        integral;

    // restoring divider for round(num / den) = floor((2 num + den) / (2 den))
    logic [31:0] quotient;
    logic [32:0] remainder;
    logic [31:0] divisor;
    logic [5:0]  iterations;
    logic [32:0] shifted;

    logic signed [19:0] difference;
    logic [31:0] p_den;
    logic [31:0] i_num;
    logic [31:0] i_den;
    logic signed [5:0] i_shift;
    logic [4:0]  trim;
    logic        clamped;

    // up minus down for the proportional pair, after minus before for the integral pair
    assign difference = (state == P_SETUP) ? $signed({1'b0, first_count}) - $signed({1'b0, count})
                                           : $signed({1'b0, count}) - $signed({1'b0, first_count});
    assign p_den = {12'd0, difference[19:0]} << (5'd17 - wp);
    assign i_shift = $signed({1'b0, wi}) + $signed({2'b0, ti}) - 6'sd22;
    assign i_num = (i_shift >= 0) ? {16'd0, i_target} << i_shift : {16'd0, i_target};
    assign i_den = (i_shift >= 0) ? {12'd0, difference[19:0]}
                                  : {12'd0, difference[19:0]} << (-i_shift);

    assign shifted = {remainder[31:0], quotient[31]};

    always_comb begin
        if (quotient < 32'd16) begin
            trim = 5'd0;
            clamped = 1'b1;
        end else if (quotient > 32'd47) begin
            trim = 5'd31;
            clamped = 1'b1;
        end else begin
            trim = 5'(quotient - 32'd16);
            clamped = 1'b0;
        end
    end

    assign count_exponent = (state == P_UP_COUNT || state == P_DN_COUNT) ? wp : wi;
    assign calp_up = state == P_UP_SETTLE || state == P_UP_COUNT;
    assign calp_dn = state == P_DN_SETTLE || state == P_DN_COUNT;
    assign cali_up = state == I_PULSE;
    assign vi_sel = (state == I_COUNT_BEFORE || state == I_PULSE || state == I_SETTLE
                     || state == I_COUNT_AFTER) ? 2'b00 : 2'b10;

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            first_count <= '0;
            integral <= 1'b0;
            quotient <= '0;
            remainder <= '0;
            divisor <= '0;
            iterations <= '0;
            count_start <= 1'b0;
            ptrim <= 5'd16;
            itrim <= 5'd16;
            saturated <= 1'b0;
            done <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            count_start <= 1'b0;
            done <= 1'b0;
        end else begin
            count_start <= 1'b0;
            case (state)
                IDLE: begin
                    saturated <= 1'b0;
                    timer <= LEG_SETTLE;
                    state <= P_UP_SETTLE;
                end

                P_UP_SETTLE: begin
                    timer <= timer - 9'd1;
                    if (timer == 9'd1) begin
                        count_start <= 1'b1;
                        state <= P_UP_COUNT;
                    end
                end

                P_UP_COUNT: begin
                    if (count_done) begin
                        first_count <= count;
                        timer <= LEG_SETTLE;
                        state <= P_DN_SETTLE;
                    end
                end

                P_DN_SETTLE: begin
                    timer <= timer - 9'd1;
                    if (timer == 9'd1) begin
                        count_start <= 1'b1;
                        state <= P_DN_COUNT;
                    end
                end

                P_DN_COUNT: begin
                    if (count_done)
                        state <= P_SETUP;
                end

                // count holds the down count, first_count the up count
                P_SETUP: begin
                    integral <= 1'b0;
                    if (difference <= 0) begin
                        ptrim <= 5'd31;
                        saturated <= 1'b1;
                        timer <= HOLD_SETTLE;
                        state <= I_HOLD;
                    end else begin
                        quotient <= {15'd0, p_target, 1'b0} + p_den;
                        divisor <= p_den << 1;
                        remainder <= '0;
                        iterations <= 6'd32;
                        state <= DIVIDE;
                    end
                end

                I_HOLD: begin
                    timer <= timer - 9'd1;
                    if (timer == 9'd1) begin
                        count_start <= 1'b1;
                        state <= I_COUNT_BEFORE;
                    end
                end

                I_COUNT_BEFORE: begin
                    if (count_done) begin
                        first_count <= count;
                        timer <= 9'd1 << ti;
                        state <= I_PULSE;
                    end
                end

                I_PULSE: begin
                    timer <= timer - 9'd1;
                    if (timer == 9'd1) begin
                        timer <= PULSE_SETTLE;
                        state <= I_SETTLE;
                    end
                end

                I_SETTLE: begin
                    timer <= timer - 9'd1;
                    if (timer == 9'd1) begin
                        count_start <= 1'b1;
                        state <= I_COUNT_AFTER;
                    end
                end

                I_COUNT_AFTER: begin
                    if (count_done)
                        state <= I_SETUP;
                end

                I_SETUP: begin
                    integral <= 1'b1;
                    if (difference <= 0) begin
                        itrim <= 5'd31;
                        saturated <= 1'b1;
                        state <= FINISH;
                    end else begin
                        quotient <= (i_num << 1) + i_den;
                        divisor <= i_den << 1;
                        remainder <= '0;
                        iterations <= 6'd32;
                        state <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    if (iterations != 6'd0) begin
                        iterations <= iterations - 6'd1;
                        if (shifted >= {1'b0, divisor}) begin
                            remainder <= shifted - {1'b0, divisor};
                            quotient <= {quotient[30:0], 1'b1};
                        end else begin
                            remainder <= shifted;
                            quotient <= {quotient[30:0], 1'b0};
                        end
                    end else if (integral) begin
                        itrim <= trim;
                        saturated <= saturated || clamped;
                        state <= FINISH;
                    end else begin
                        ptrim <= trim;
                        saturated <= saturated || clamped;
                        timer <= HOLD_SETTLE;
                        state <= I_HOLD;
                    end
                end

                default: begin
                    done <= 1'b1;
                end
            endcase
        end
    end

endmodule
