`timescale 1ns / 1ps

module sugel_ctrl (
    input  logic        clk2,
    input  logic        rst_n,
    input  logic        fdiv,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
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
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        trim_sat
);

    // reset released synchronously in each clock domain
    logic [1:0] clk2_reset;
    logic [1:0] fdiv_reset;
    logic       clk2_rst_n;
    logic       fdiv_rst_n;

    always_ff @(posedge clk2 or negedge rst_n)
        if (!rst_n)
            clk2_reset <= '0;
        else
            clk2_reset <= {clk2_reset[0], 1'b1};

    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n)
            fdiv_reset <= '0;
        else
            fdiv_reset <= {fdiv_reset[0], 1'b1};

    assign clk2_rst_n = clk2_reset[1];
    assign fdiv_rst_n = fdiv_reset[1];

    logic        channel;
    logic        use_preset;
    logic        restart;
    logic        clear_lol;
    logic [15:0] preset31;
    logic [15:0] preset32;
    logic [4:0]  wp;
    logic [4:0]  wi;
    logic [3:0]  ti;
    logic [15:0] p_target;
    logic [15:0] i_target;
    logic [7:0]  reach_margin;
    logic        store;
    logic        store_channel;
    logic [14:0] store_value;
    logic [3:0]  state_code;
    logic        closed;
    logic        requalify;

    logic        search_run;
    logic        search_done;
    logic        search_fail;
    logic        search_tie;
    logic [4:0]  search_code;
    logic [1:0]  search_vi_sel;
    logic        search_count_start;
    logic [4:0]  search_count_exponent;

    logic        trim_run;
    logic        trim_done;
    logic        trim_saturated;
    logic [4:0]  trim_ptrim;
    logic [4:0]  trim_itrim;
    logic [1:0]  trim_vi_sel;
    logic        trim_calp_up;
    logic        trim_calp_dn;
    logic        trim_cali_up;
    logic        trim_count_start;
    logic [4:0]  trim_count_exponent;

    logic        count_done;
    logic [18:0] count;
    logic [7:0]  edges;

    regs u_regs (
        .clk2, .rst_n(clk2_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .lock, .lol, .cal_fail, .trim_sat, .state(state_code), .bank, .ptrim, .itrim,
        .store, .store_channel, .store_value,
        .channel, .use_preset, .restart, .clear_lol, .preset31, .preset32,
        .wp, .wi, .ti, .p_target, .i_target, .reach_margin
    );

    seq u_seq (
        .clk2, .rst_n(clk2_rst_n),
        .channel, .use_preset, .restart, .preset31, .preset32,
        .search_run, .search_done, .search_fail, .search_code, .search_vi_sel,
        .trim_run, .trim_done, .trim_saturated, .trim_ptrim, .trim_itrim, .trim_vi_sel,
        .trim_calp_up, .trim_calp_dn, .trim_cali_up,
        .store, .store_channel, .store_value, .closed, .requalify, .state_code,
        .en, .bank, .ptrim, .itrim, .nsel, .pfd_en, .pump_en, .vi_sel,
        .calp_up, .calp_dn, .cali_up, .cal_fail, .trim_sat
    );

    freq_count u_freq_count (
        .clk2, .rst_n(clk2_rst_n), .fdiv, .fdiv_rst_n,
        .start(search_count_start || trim_count_start),
        .exponent(trim_run ? trim_count_exponent : search_count_exponent),
        .done(count_done), .count, .edges
    );

    bank_search u_bank_search (
        .clk2, .rst_n(clk2_rst_n), .run(search_run), .reach_margin,
        .count_start(search_count_start), .count_exponent(search_count_exponent),
        .count_done, .count,
        .code(search_code), .vi_sel(search_vi_sel), .done(search_done), .fail(search_fail),
        .tie(search_tie)
    );

    trim_cal u_trim_cal (
        .clk2, .rst_n(clk2_rst_n), .run(trim_run), .wp, .wi, .ti, .p_target, .i_target,
        .count_start(trim_count_start), .count_exponent(trim_count_exponent),
        .count_done, .count,
        .calp_up(trim_calp_up), .calp_dn(trim_calp_dn), .cali_up(trim_cali_up),
        .vi_sel(trim_vi_sel), .ptrim(trim_ptrim), .itrim(trim_itrim),
        .saturated(trim_saturated), .done(trim_done)
    );

    lock_det u_lock_det (
        .clk2, .rst_n(clk2_rst_n), .fdiv, .fdiv_rst_n, .closed, .requalify, .clear_lol,
        .edges, .lock, .lol
    );

endmodule
