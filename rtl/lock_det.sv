`timescale 1ns / 1ps

module lock_det (
    input  logic       clk2,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       fdiv_rst_n,
    input  logic       closed,
    input  logic       requalify,
    input  logic       clear_lol,
    input  logic [7:0] edges,
    output logic       lock,
    output logic       lol
);

    localparam int WINDOW_CYCLES = 512;
    localparam int WINDOWS = 16;

    logic              lock_q;
    logic              lol_q;
    logic              tick;
    logic [1:0]        stalled_sync;
    logic signed [2:0] difference;
    logic signed [9:0] next_difference;
    logic              excursion;
    logic              restart;
    logic [8:0]        window_cycles;
    logic [3:0]        windows;
    logic              stalled;

    // reference minus fdiv cycles, two reference cycles a clk2 cycle
    assign next_difference = 10'(difference) + 10'sd2 - $signed({2'b00, edges});
    assign excursion = next_difference > 10'sd1 || next_difference < -10'sd1;
    assign restart = !closed || requalify || excursion || stalled_sync[1];

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            difference <= '0;
            window_cycles <= '0;
            windows <= '0;
            lock_q <= 1'b0;
        end else if (restart) begin
            difference <= '0;
            window_cycles <= '0;
            windows <= '0;
            lock_q <= 1'b0;
        end else begin
            difference <= next_difference[2:0];
            window_cycles <= window_cycles + 9'd1;
            if (window_cycles == 9'(WINDOW_CYCLES - 1)) begin
                if (windows == 4'(WINDOWS - 1))
                    lock_q <= 1'b1;
                else
                    windows <= windows + 4'd1;
            end
        end
    end

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n)
            lol_q <= 1'b0;
        else if ((lock_q && closed && !requalify && excursion) || stalled_sync[1])
            lol_q <= 1'b1;
        else if (clear_lol)
            lol_q <= 1'b0;
    end

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            tick <= 1'b0;
            stalled_sync <= '0;
        end else begin
            tick <= ~tick;
            stalled_sync <= {stalled_sync[0], stalled};
        end
    end

    // watchdog in the fdiv domain, armed while lock is high
    logic [2:0] tick_sync;
    logic [1:0] armed_sync;
    logic [1:0] lol_sync;
    logic [3:0] quiet;

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            tick_sync <= '0;
            armed_sync <= '0;
            lol_sync <= '0;
            quiet <= '0;
            stalled <= 1'b0;
        end else begin
            tick_sync <= {tick_sync[1:0], tick};
            armed_sync <= {armed_sync[0], lock_q};
            lol_sync <= {lol_sync[0], lol_q};
            if (tick_sync[2] != tick_sync[1]) begin
                quiet <= '0;
                if (lol_sync[1])
                    stalled <= 1'b0;
            end else if (quiet != 4'd8) begin
                quiet <= quiet + 4'd1;
                if (quiet == 4'd7 && armed_sync[1])
                    stalled <= 1'b1;
            end
        end
    end

    assign lock = lock_q && !stalled;
    assign lol = lol_q || stalled;

endmodule
