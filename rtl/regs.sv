`timescale 1ns / 1ps

module regs #(
    parameter logic [15:0] P_TARGET_RESET = 16'd7319,
    parameter logic [15:0] I_TARGET_RESET = 16'd3478,
    parameter logic [7:0]  REACH_MARGIN_RESET = 8'd12
) (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    input  logic        lock,
    input  logic        lol,
    input  logic        cal_fail,
    input  logic        trim_sat,
    input  logic [3:0]  state,
    input  logic [4:0]  bank,
    input  logic [4:0]  ptrim,
    input  logic [4:0]  itrim,
    input  logic        store,
    input  logic        store_channel,
    input  logic [14:0] store_value,
    output logic        channel,
    output logic        use_preset,
    output logic        restart,
    output logic        clear_lol,
    output logic [15:0] preset31,
    output logic [15:0] preset32,
    output logic [4:0]  wp,
    output logic [4:0]  wi,
    output logic [3:0]  ti,
    output logic [15:0] p_target,
    output logic [15:0] i_target,
    output logic [7:0]  reach_margin
);

    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] STATUS = 6'h04;
    localparam logic [5:0] BANK = 6'h08;
    localparam logic [5:0] PTRIM = 6'h0C;
    localparam logic [5:0] ITRIM = 6'h10;
    localparam logic [5:0] PRESET31 = 6'h14;
    localparam logic [5:0] PRESET32 = 6'h18;
    localparam logic [5:0] WP = 6'h1C;
    localparam logic [5:0] WI = 6'h20;
    localparam logic [5:0] TI = 6'h24;
    localparam logic [5:0] P_TARGET = 6'h28;
    localparam logic [5:0] I_TARGET = 6'h2C;
    localparam logic [5:0] REACH_MARGIN = 6'h30;

    logic write;
    assign write = psel && penable && pwrite;

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            channel <= 1'b0;
            use_preset <= 1'b0;
            restart <= 1'b0;
            clear_lol <= 1'b0;
            preset31 <= '0;
            preset32 <= '0;
            wp <= 5'd17;
            wi <= 5'd15;
            ti <= 4'd7;
            p_target <= P_TARGET_RESET;
            i_target <= I_TARGET_RESET;
            reach_margin <= REACH_MARGIN_RESET;
        end else begin
            restart <= write && paddr == CTRL && pwdata[2];
            clear_lol <= write && paddr == STATUS && pwdata[1];

            if (write) begin
                case (paddr)
                    CTRL: begin
                        channel <= pwdata[0];
                        use_preset <= pwdata[1];
                    end
                    PRESET31: preset31 <= pwdata;
                    PRESET32: preset32 <= pwdata;
                    // windows outside the legal set are ignored
                    WP: if (pwdata >= 16'd13 && pwdata <= 16'd17) wp <= pwdata[4:0];
                    WI: if (pwdata >= 16'd11 && pwdata <= 16'd15) wi <= pwdata[4:0];
                    TI: if (pwdata >= 16'd4 && pwdata <= 16'd8) ti <= pwdata[3:0];
                    P_TARGET: p_target <= pwdata;
                    I_TARGET: i_target <= pwdata;
                    REACH_MARGIN: reach_margin <= pwdata[7:0];
                    default: ;
                endcase
            end

            // calibration results land in the channel's preset
            if (store && !store_channel)
                preset31 <= {1'b1, store_value};
            if (store && store_channel)
                preset32 <= {1'b1, store_value};
        end
    end

    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                CTRL: prdata = {14'd0, use_preset, channel};
                STATUS: prdata = {8'd0, state, trim_sat, cal_fail, lol, lock};
                BANK: prdata = {11'd0, bank};
                PTRIM: prdata = {11'd0, ptrim};
                ITRIM: prdata = {11'd0, itrim};
                PRESET31: prdata = preset31;
                PRESET32: prdata = preset32;
                WP: prdata = {11'd0, wp};
                WI: prdata = {11'd0, wi};
                TI: prdata = {12'd0, ti};
                P_TARGET: prdata = p_target;
                I_TARGET: prdata = i_target;
                REACH_MARGIN: prdata = {8'd0, reach_margin};
                default: prdata = '0;
            endcase
        end
    end

endmodule
