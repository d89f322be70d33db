`timescale 1ns / 1ps

module reset_test;

    logic        clk2 = 1'b0;
    logic        fdiv = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic [15:0] prdata;
    logic        en;
    logic [4:0]  bank;
    logic [4:0]  ptrim;
    logic [4:0]  itrim;
    logic        nsel;
    logic        pfd_en;
    logic        pump_en;
    logic [1:0]  vi_sel;
    logic        calp_up;
    logic        calp_dn;
    logic        cali_up;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic        trim_sat;

    sugel_ctrl dut (
        .clk2, .rst_n, .fdiv, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .en, .bank, .ptrim, .itrim, .nsel, .pfd_en, .pump_en, .vi_sel,
        .calp_up, .calp_dn, .cali_up, .lock, .lol, .cal_fail, .trim_sat
    );

    localparam int WIDTH = 46;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown;
    assign outputs = {prdata, en, bank, ptrim, itrim, nsel, pfd_en, pump_en, vi_sel,
                      calp_up, calp_dn, cali_up, lock, lol, cal_fail, trim_sat};

    logic clk2_run = 1'b0;
    logic fdiv_run = 1'b0;
    real  fdiv_half = 2.5;
    int   checks = 0;

    always #5.0 if (clk2_run) clk2 = ~clk2;
    always begin
        #(fdiv_half);
        if (fdiv_run)
            fdiv = ~fdiv;
    end

    task automatic check(input string when);
        int found;
        found = 0;
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown[i] = 1'b1;
                found++;
            end
        checks++;
        if (found != 0)
            $display("unknown outputs %b %s", outputs, when);
    endtask

    task automatic read_all(input string when);
        for (int address = 0; address < 64; address++) begin
            psel = 1'b1;
            paddr = 6'(address);
            #1 check(when);
        end
        psel = 1'b0;
        #1 check(when);
    endtask

    task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
        @(negedge clk2);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge clk2);
        penable = 1'b1;
        @(negedge clk2);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // run the logic for a while with the divider at fdiv_half, then reset between edges
    task automatic run_then_reset(input int cycles, input string when);
        #3.3;
        rst_n = 1'b1;
        repeat (cycles) @(posedge clk2);
        #2.7 rst_n = 1'b0;
        #0.1 check({when, ", at the reset edge"});
        read_all({when, ", registers in reset"});
        repeat (4) @(posedge clk2);
        #1 check({when, ", clocked in reset"});
    endtask

    initial begin
        unknown = '0;

        // reset with no clock at all
        #1 rst_n = 1'b0;
        #4 check("power-up, no clocks");
        read_all("power-up, registers");

        // clocks start under reset
        clk2_run = 1'b1;
        fdiv_run = 1'b1;
        repeat (8) @(posedge clk2);
        #1 check("clocks under reset");

        // reset after running into the calibration, in the closed loop and with windows written
        run_then_reset(150, "in the bias wait");
        run_then_reset(400, "in the bank search");
        fork
            run_then_reset(3000, "with registers written");
            begin
                #50;
                apb_write(6'h1C, 16'd13);
                apb_write(6'h20, 16'd11);
                apb_write(6'h14, 16'h89cf);
                apb_write(6'h18, 16'h822c);
                apb_write(6'h00, 16'h0003);
            end
        join
        run_then_reset(1000, "in the closed loop");

        // one clock domain stopped
        fdiv_run = 1'b0;
        run_then_reset(300, "with fdiv stopped");
        fdiv_run = 1'b1;
        clk2_run = 1'b0;
        #3.3 rst_n = 1'b1;
        #200 rst_n = 1'b0;
        #0.1 check("with clk2 stopped");
        clk2_run = 1'b1;

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
