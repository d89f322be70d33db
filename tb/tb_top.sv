`timescale 1ns / 1fs

module tb_top;

    logic        clk2 = 1'b0;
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

    // clk2 rises 100 ps after every other reference edge; clk2_run low drops its edges
    logic clk2_run = 1'b1;

    initial begin
        #0.1;
        forever begin
            if (clk2_run)
                clk2 = 1'b1;
            #5.0 clk2 = 1'b0;
            #5.0;
        end
    end

    // fdiv from a free-running oscillator while the loop is open
    logic fdiv_nco = 1'b0;
    logic nco_on = 1'b0;
    real  nco_period = 5.0;

    initial begin
        forever begin
            if (!nco_on)
                @(posedge nco_on);
            fdiv_nco = 1'b1;
            #(nco_period / 2.0) fdiv_nco = 1'b0;
            #(nco_period / 2.0);
        end
    end

    // fdiv edges at the plant's own times (fs) while the loop is closed
    logic        fdiv_edges = 1'b0;
    logic [63:0] edge_slot0 = '0;
    logic [63:0] edge_slot1 = '0;
    logic [63:0] edge_slot2 = '0;
    logic [63:0] edge_slot3 = '0;
    logic        use_edges = 1'b0;

    task automatic place(input logic [63:0] at);
        real wait_ns;
        wait_ns = at / 1.0e6 - $realtime;
        if (wait_ns < 0.0)
            wait_ns = 0.0;
        fdiv_edges <= #(wait_ns) 1'b1;
        fdiv_edges <= #(wait_ns + 1.0) 1'b0;
    endtask

    always @(edge_slot0) place(edge_slot0);
    always @(edge_slot1) place(edge_slot1);
    always @(edge_slot2) place(edge_slot2);
    always @(edge_slot3) place(edge_slot3);

    logic fdiv;
    assign fdiv = use_edges ? fdiv_edges : fdiv_nco;

    // the analog controls in one vector, so that one trigger sees any change
    logic [23:0] controls;
    assign controls = {en, bank, ptrim, itrim, nsel, pfd_en, pump_en, vi_sel,
                       calp_up, calp_dn, cali_up};

    sugel_ctrl dut (
        .clk2, .rst_n, .fdiv, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .en, .bank, .ptrim, .itrim, .nsel, .pfd_en, .pump_en, .vi_sel,
        .calp_up, .calp_dn, .cali_up, .lock, .lol, .cal_fail, .trim_sat
    );

endmodule
