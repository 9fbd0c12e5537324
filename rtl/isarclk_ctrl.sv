// Control logic of the isarclk PLL, clocked at half the reference.
`timescale 1ns/1ps

module isarclk_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic       ctl_clk,
    input  logic       fb4,
    input  logic       wide,
    input  logic       hi,
    input  logic       lo,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    output logic       bias_en,
    output logic       pre,
    output logic       cp_en,
    output logic [3:0] icode,
    output logic [2:0] band,
    output logic [5:0] trim,
    output logic [7:0] p1p2,
    output logic       lock
);

    logic [1:0] ctl_reset;
    logic [1:0] fb_reset;
    logic       ctl_rst_n;
    logic       fb_rst_n;
    logic [7:0] count;
    logic [7:0] n;
    logic       word_valid;
    logic       word_ready;
    logic       band_override;
    logic [2:0] band_forced;
    logic       trim_override;
    logic [5:0] trim_forced;
    logic [3:0] table_icode;
    logic       restart;
    logic       search_run;
    logic       search_done;
    logic       cal_fail;
    logic [2:0] search_band;
    logic       track;
    logic [2:0] state;
    logic       loss;
    logic       lock_held;
    logic [5:0] drift_trim;
    logic       trim_saturated;

    // CLOCK AND RESETS
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ctl_clk <= 1'b0;
        else
            ctl_clk <= !ctl_clk;

    always_ff @(posedge ctl_clk or negedge rst_n)
        if (!rst_n)
            ctl_reset <= '0;
        else
            ctl_reset <= {ctl_reset[0], 1'b1};

    always_ff @(posedge fb4 or negedge rst_n)
        if (!rst_n)
            fb_reset <= '0;
        else
            fb_reset <= {fb_reset[0], 1'b1};

    assign ctl_rst_n = ctl_reset[1];
    assign fb_rst_n = fb_reset[1];

    // BLOCKS
    fb_count u_fb_count (
        .fb4(fb4), .fb_rst_n(fb_rst_n), .clk(ctl_clk), .rst_n(ctl_rst_n), .count(count)
    );

    regs u_regs (
        .clk(ctl_clk), .rst_n(ctl_rst_n),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
        .lock(lock), .loss(loss), .cal_fail(cal_fail), .trim_saturated(trim_saturated),
        .band(band), .trim(trim), .table_icode(table_icode), .state(state),
        .n(n), .icode(icode),
        .band_override(band_override), .band_forced(band_forced),
        .trim_override(trim_override), .trim_forced(trim_forced),
        .restart(restart)
    );

    p1p2_dec u_p1p2_dec (
        .clk(ctl_clk), .rst_n(ctl_rst_n), .n(n),
        .fb4(fb4), .fb_rst_n(fb_rst_n),
        .p1p2(p1p2), .valid(word_valid), .ready(word_ready)
    );

    seq u_seq (
        .clk(ctl_clk), .rst_n(ctl_rst_n),
        .restart(restart), .word_ready(word_ready && word_valid), .band_override(band_override),
        .search_done(search_done), .cal_fail(cal_fail),
        .bias_en(bias_en), .pre(pre), .cp_en(cp_en),
        .search_run(search_run), .track(track), .state(state)
    );

    band_search u_band_search (
        .clk(ctl_clk), .rst_n(ctl_rst_n), .run(search_run), .count(count),
        .band(search_band), .done(search_done), .cal_fail(cal_fail)
    );

    lock_det u_lock_det (
        .clk(ctl_clk), .rst_n(ctl_rst_n), .enable(track), .wide(wide), .count(count),
        .lock(lock_held), .loss(loss)
    );

    pump_code u_pump_code (.n(n[3:0]), .band(band), .icode(table_icode));

    drift u_drift (
        .clk(ctl_clk), .rst_n(ctl_rst_n), .enable(track), .hi(hi), .lo(lo),
        .trim(drift_trim), .saturated(trim_saturated)
    );

    // OUTPUTS
    // Lock falls with the restart that takes the loop out of tracking, not a cycle later.
    assign lock = lock_held && track;
    assign band = band_override ? band_forced : search_band;
    assign trim = trim_override ? trim_forced : drift_trim;

endmodule
