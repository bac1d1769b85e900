module ammolite_ctrl (
    input  logic        clk_ref,
    input  logic        pre_clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [5:0]  band,
    output logic        inj_en,
    output logic        ftl_en,
    output logic        preset,
    output logic        nsel,
    output logic        div_rst,
    output logic        pre_rst,
    output logic        locked,
    output logic        alarm,
    output logic        ref_lost
);

    localparam int WIDTH = 10;

    logic             ref_rst_n;
    logic             sequencer_rst_n;
    logic             ring_rst_n;
    logic [8:0]       divider;
    logic             window_end;
    logic             window_toggle;
    logic [WIDTH-1:0] held_count;
    logic             count_toggle;
    logic             count_sync;
    logic             count_seen;
    logic             count_pending;
    logic             window_event;
    logic             window_missing;
    logic [WIDTH-1:0] window_count;
    logic             ref_lost_sync;
    logic             auto_recal;
    logic             manual_band;
    logic [WIDTH-1:0] search_lo;
    logic [WIDTH-1:0] search_hi;
    logic [WIDTH-1:0] mon_lo;
    logic [WIDTH-1:0] mon_hi;
    logic             restart;
    logic             band_update;
    logic [5:0]       band_next;
    logic [2:0]       state;
    logic             fail;
    logic             inject;

    // resets
    reset_sync ref_reset (
        .clk    (clk_ref),
        .clear_n(rst_n),
        .rst_n  (ref_rst_n)
    );

    // a lost reference clears the sequencer at once, and its return releases it on clk_ref
    reset_sync sequencer_reset (
        .clk    (clk_ref),
        .clear_n(rst_n & ~ref_lost),
        .rst_n  (sequencer_rst_n)
    );

    reset_sync ring_reset (
        .clk    (pre_clk),
        .clear_n(rst_n),
        .rst_n  (ring_rst_n)
    );

    // pre32 must keep running through a reference loss, so that the watchdog keeps its clock
    assign pre_rst = ~rst_n;

    // free-running window divider
    assign window_end = &divider;

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            divider <= '0;
            window_toggle <= 1'b0;
        end else begin
            divider <= divider + 1'b1;
            if (window_end)
                window_toggle <= ~window_toggle;
        end

    ring_counter #(
        .WIDTH(WIDTH)
    ) counter (
        .pre_clk      (pre_clk),
        .rst_n        (ring_rst_n),
        .window_toggle(window_toggle),
        .tracking     (ftl_en),
        .held_count   (held_count),
        .count_toggle (count_toggle),
        .ref_lost     (ref_lost)
    );

    // count return
    sync_bit count_sync_bit (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .in   (count_toggle),
        .out  (count_sync)
    );

    // held_count is stable for a whole window after its toggle, so it is sampled without a synchroniser
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            count_seen <= 1'b0;
            count_pending <= 1'b0;
            window_event <= 1'b0;
            window_missing <= 1'b0;
            window_count <= '0;
        end else begin
            count_seen <= count_sync;
            window_event <= 1'b0;
            if (count_sync != count_seen) begin
                window_event <= 1'b1;
                window_missing <= 1'b0;
                window_count <= held_count;
            end else if (window_end && count_pending) begin
                // no count for a whole window: read as zero
                window_event <= 1'b1;
                window_missing <= 1'b1;
                window_count <= '0;
            end
            if (window_end)
                count_pending <= 1'b1;
            else if (count_sync != count_seen)
                count_pending <= 1'b0;
        end

    sync_bit ref_lost_sync_bit (
        .clk  (clk_ref),
        .rst_n(ref_rst_n),
        .in   (ref_lost),
        .out  (ref_lost_sync)
    );

    ctrl_registers #(
        .WIDTH(WIDTH)
    ) registers (
        .clk        (clk_ref),
        .rst_n      (ref_rst_n),
        .addr       (reg_addr),
        .wdata      (reg_wdata),
        .we         (reg_we),
        .rdata      (reg_rdata),
        .state      (state),
        .locked     (locked),
        .fail       (fail),
        .alarm      (alarm),
        .ref_lost   (ref_lost_sync),
        .count      (window_count),
        .band_update(band_update),
        .band_next  (band_next),
        .nsel       (nsel),
        .auto_recal (auto_recal),
        .manual_band(manual_band),
        .band_code  (band),
        .search_lo  (search_lo),
        .search_hi  (search_hi),
        .mon_lo     (mon_lo),
        .mon_hi     (mon_hi),
        .restart    (restart)
    );

    ctrl_sequencer #(
        .WIDTH(WIDTH)
    ) sequencer (
        .clk           (clk_ref),
        .rst_n         (sequencer_rst_n),
        .restart       (restart),
        .nsel          (nsel),
        .auto_recal    (auto_recal),
        .manual_band   (manual_band),
        .search_lo     (search_lo),
        .search_hi     (search_hi),
        .mon_lo        (mon_lo),
        .mon_hi        (mon_hi),
        .window_event  (window_event),
        .window_missing(window_missing),
        .window_count  (window_count),
        .band_code     (band),
        .band_update   (band_update),
        .band_next     (band_next),
        .state         (state),
        .preset        (preset),
        .ftl_en        (ftl_en),
        .div_rst       (div_rst),
        .inject        (inject),
        .locked        (locked),
        .fail          (fail),
        .alarm         (alarm)
    );

    // injection enable changes on the falling reference edge, away from the pulse after the rising one
    always_ff @(negedge clk_ref or negedge sequencer_rst_n)
        if (!sequencer_rst_n)
            inj_en <= 1'b0;
        else
            inj_en <= inject;

endmodule
