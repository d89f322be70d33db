`timescale 1ns / 1ps

module seq (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        channel,
    input  logic        use_preset,
    input  logic        restart,
    input  logic [15:0] preset31,
    input  logic [15:0] preset32,
    output logic        search_run,
    input  logic        search_done,
    input  logic        search_fail,
    input  logic [4:0]  search_code,
    input  logic [1:0]  search_vi_sel,
    output logic        trim_run,
    input  logic        trim_done,
    input  logic        trim_saturated,
    input  logic [4:0]  trim_ptrim,
    input  logic [4:0]  trim_itrim,
    input  logic [1:0]  trim_vi_sel,
    input  logic        trim_calp_up,
    input  logic        trim_calp_dn,
    input  logic        trim_cali_up,
    output logic        store,
    output logic        store_channel,
    output logic [14:0] store_value,
    output logic        closed,
    output logic        requalify,
    output logic [3:0]  state_code,
    output logic        en,
    output logic [4:0]  bank,
    output logic [4:0]  ptrim,
    output logic [4:0]  itrim,
    output logic        nsel,
    output logic        pfd_en,
    output logic        pump_en,
    output logic [1:0]  vi_sel,
    output logic        calp_up,
    output logic        calp_dn,
    output logic        cali_up,
    output logic        cal_fail,
    output logic        trim_sat
);

    localparam logic [1:0] VI_RELEASED = 2'b00;
    localparam logic [1:0] VI_MID = 2'b10;
    localparam logic [7:0] BIAS_CYCLES = 8'd200;
    localparam logic [8:0] CLOSE_SETTLE = 9'd256;

    typedef enum logic [3:0] {
        BIAS = 4'd0,
        CHOOSE = 4'd1,
        SEARCH = 4'd2,
        TRIM = 4'd3,
        SETTLE = 4'd4,
        CLOSED = 4'd5,
        FAIL = 4'd6
    } state_t;

    state_t      state;
    logic [8:0]  timer;
    logic [1:0]  calibrating;
    logic [4:0]  found_code;
    logic [15:0] preset_now;
    logic [15:0] preset_selected;

    assign preset_now = calibrating[0] ? preset32 : preset31;
    assign preset_selected = channel ? preset32 : preset31;

    assign state_code = state;
    assign closed = state == CLOSED;
    assign search_run = state == SEARCH;
    assign trim_run = state == TRIM;

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            state <= BIAS;
            timer <= '0;
            calibrating <= '0;
            found_code <= '0;
            store <= 1'b0;
            store_channel <= 1'b0;
            store_value <= '0;
            requalify <= 1'b0;
            en <= 1'b0;
            bank <= 5'd16;
            ptrim <= 5'd16;
            itrim <= 5'd16;
            nsel <= 1'b0;
            pfd_en <= 1'b0;
            pump_en <= 1'b0;
            vi_sel <= VI_MID;
            calp_up <= 1'b0;
            calp_dn <= 1'b0;
            cali_up <= 1'b0;
            cal_fail <= 1'b0;
            trim_sat <= 1'b0;
        end else begin
            en <= 1'b1;
            store <= 1'b0;
            requalify <= 1'b0;

            if (restart) begin
                state <= BIAS;
                timer <= '0;
                pfd_en <= 1'b0;
                pump_en <= 1'b0;
                vi_sel <= VI_MID;
                calp_up <= 1'b0;
                calp_dn <= 1'b0;
                cali_up <= 1'b0;
                cal_fail <= 1'b0;
                trim_sat <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(BIAS_CYCLES - 1)) begin
                            calibrating <= 2'd0;
                            state <= CHOOSE;
                        end
                    end

                    // channel 31 then 32, skipping a valid preset when asked to
                    CHOOSE: begin
                        if (calibrating == 2'd2) begin
                            timer <= CLOSE_SETTLE;
                            pump_en <= 1'b1;
                            state <= SETTLE;
                        end else if (use_preset && preset_now[15]) begin
                            calibrating <= calibrating + 2'd1;
                        end else begin
                            nsel <= calibrating[0];
                            pump_en <= 1'b0;
                            state <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        bank <= search_code;
                        vi_sel <= search_vi_sel;
                        if (search_done) begin
                            found_code <= search_code;
                            if (search_fail) begin
                                cal_fail <= 1'b1;
                                vi_sel <= VI_MID;
                                state <= FAIL;
                            end else begin
                                pump_en <= 1'b1;
                                state <= TRIM;
                            end
                        end
                    end

                    // the legs only ever run with the pumps enabled
                    TRIM: begin
                        vi_sel <= trim_vi_sel;
                        calp_up <= trim_calp_up;
                        calp_dn <= trim_calp_dn;
                        cali_up <= trim_cali_up;
                        if (trim_done) begin
                            store <= 1'b1;
                            store_channel <= calibrating[0];
                            store_value <= {trim_itrim, trim_ptrim, found_code};
                            trim_sat <= trim_sat || trim_saturated;
                            vi_sel <= VI_MID;
                            calp_up <= 1'b0;
                            calp_dn <= 1'b0;
                            cali_up <= 1'b0;
                            calibrating <= calibrating + 2'd1;
                            state <= CHOOSE;
                        end
                    end

                    SETTLE: begin
                        timer <= timer - 9'd1;
                        if (timer == 9'd1) begin
                            bank <= preset_selected[4:0];
                            ptrim <= preset_selected[9:5];
                            itrim <= preset_selected[14:10];
                            nsel <= channel;
                            vi_sel <= VI_RELEASED;
                            pfd_en <= 1'b1;
                            state <= CLOSED;
                        end
                    end

                    // a channel change reloads at one edge and keeps the loop closed
                    CLOSED: begin
                        if (channel != nsel) begin
                            bank <= preset_selected[4:0];
                            ptrim <= preset_selected[9:5];
                            itrim <= preset_selected[14:10];
                            nsel <= channel;
                            requalify <= 1'b1;
                        end
                    end

                    default: begin
                        pfd_en <= 1'b0;
                        pump_en <= 1'b0;
                        vi_sel <= VI_MID;
                    end
                endcase
            end
        end
    end

endmodule
