`timescale 1ns / 1ps

module freq_count (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        fdiv_rst_n,
    input  logic        start,
    input  logic [4:0]  exponent,
    output logic        done,
    output logic [18:0] count,
    output logic [7:0]  edges
);

    // gray counter in the fdiv domain
    logic [7:0] fdiv_binary;
    logic [7:0] fdiv_gray;
    logic [7:0] fdiv_next;

    assign fdiv_next = fdiv_binary + 8'd1;

    always_ff @(posedge fdiv or negedge fdiv_rst_n) begin
        if (!fdiv_rst_n) begin
            fdiv_binary <= '0;
            fdiv_gray <= '0;
        end else begin
            fdiv_binary <= fdiv_next;
            fdiv_gray <= fdiv_next ^ (fdiv_next >> 1);
        end
    end

    // two-flop synchroniser into clk2
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] binary_now;
    logic [7:0] binary_last;

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign binary_now[i] = ^gray_sync[7:i];
    end

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            binary_last <= '0;
        end else begin
            gray_meta <= fdiv_gray;
            gray_sync <= gray_meta;
            binary_last <= binary_now;
        end
    end

    assign edges = binary_now - binary_last;

    // window of 2^exponent reference cycles, half as many clk2 cycles
    logic [16:0] remaining;
    logic        running;
    logic [19:0] sum;

    assign sum = {1'b0, count} + {12'd0, edges};

    always_ff @(posedge clk2 or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            running <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else if (start) begin
            remaining <= 17'd1 << (exponent - 5'd1);
            running <= 1'b1;
            done <= 1'b0;
            count <= '0;
        end else if (running) begin
            count <= sum[19] ? '1 : sum[18:0];
            remaining <= remaining - 17'd1;
            if (remaining == 17'd1) begin
                running <= 1'b0;
                done <= 1'b1;
            end
        end else begin
            done <= 1'b0;
        end
    end

endmodule
