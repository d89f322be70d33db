`timescale 1ns / 10ps

module lock_activity;

    // valid presets let the sequencer close the loop without calibrating; the codes
    // (bank 16 and 15, PTRIM 12, ITRIM 13) do not change the activity in lock
    localparam logic [15:0] PRESET31 = 16'hb590;
    localparam logic [15:0] PRESET32 = 16'hb58f;
    localparam int LOCK_TIMEOUT = 12000;
    localparam int WINDOW = 1024;

    logic        clk2 = 1'b0;
    logic        fdiv = 1'b0;
    logic        rst_n = 1'b0;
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

    // in lock FDIV rises with REF, and CLK2 follows every other REF edge by 100 ps
    initial begin
        #0.1;
        forever begin
            clk2 = 1'b1;
            #5.0 clk2 = 1'b0;
            #5.0;
        end
    end

    always #2.5 fdiv = ~fdiv;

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

    // edges of both clocks inside the recorded window
    logic counting = 1'b0;
    int   clk2_edges = 0;
    int   fdiv_edges = 0;

    always @(posedge clk2) if (counting) clk2_edges++;
    always @(posedge fdiv) if (counting) fdiv_edges++;

    string sdf;
    string vcd;
    int    cycles;
    int    drops;
    real   start;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $fatal(1, "no +vcd= given");
        end
        if ($value$plusargs("sdf=%s", sdf))
            $sdf_annotate(sdf, dut);

        #20.3 rst_n = 1'b1;
        repeat (4) @(posedge clk2);

        // both presets valid, so the sequencer closes the loop without calibrating
        apb_write(6'h14, PRESET31);
        apb_write(6'h18, PRESET32);
        apb_write(6'h00, 16'h0002);

        cycles = 0;
        while (lock !== 1'b1 && cycles < LOCK_TIMEOUT) begin
            @(posedge clk2);
            cycles++;
        end
        if (lock !== 1'b1) begin
            $fatal(1, "no lock after %0d clk2 cycles", cycles);
        end
        $display("lock_after_cycles = %0d", cycles);

        // the window starts and ends just after a CLK2 edge, so it holds whole cycles
        @(posedge clk2);
        #1;
        $dumpfile(vcd);
        $dumpvars(0, dut);
        start = $realtime;
        counting = 1'b1;
        drops = 0;
        repeat (WINDOW) begin
            @(posedge clk2);
            if (lock !== 1'b1 || lol !== 1'b0)
                drops++;
        end
        #1;
        counting = 1'b0;
        $display("window_ps = %0d", $rtoi(($realtime - start) * 1000.0 + 0.5));
        $display("window_clk2_edges = %0d", clk2_edges);
        $display("window_fdiv_edges = %0d", fdiv_edges);
        $display("lock_drops = %0d", drops);
        $dumpflush;
        $finish;
    end

endmodule
