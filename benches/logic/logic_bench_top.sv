`timescale 1ns / 1ps

module logic_bench_top;

    // pre_clk stays high this long after each edge from the model, less than half its shortest period
    localparam real PRE_HIGH_NS = 6.0;

    logic        clk_ref = 1'b0;
    logic        pre_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ref_on = 1'b1;
    logic        pre_toggle = 1'b0;
    logic [2:0]  reg_addr = 3'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_we = 1'b0;

    logic [15:0] reg_rdata;
    logic [5:0]  band;
    logic        inj_en;
    logic        ftl_en;
    logic        preset;
    logic        nsel;
    logic        div_rst;
    logic        pre_rst;
    logic        locked;
    logic        alarm;
    logic        ref_lost;

    ammolite_ctrl dut (
        .clk_ref  (clk_ref),
        .pre_clk  (pre_clk),
        .rst_n    (rst_n),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we   (reg_we),
        .reg_rdata(reg_rdata),
        .band     (band),
        .inj_en   (inj_en),
        .ftl_en   (ftl_en),
        .preset   (preset),
        .nsel     (nsel),
        .div_rst  (div_rst),
        .pre_rst  (pre_rst),
        .locked   (locked),
        .alarm    (alarm),
        .ref_lost (ref_lost)
    );

    // reference on the 10 ns grid, rising at whole multiples, held low while off
    always begin
        clk_ref = ref_on;
        #5 clk_ref = 1'b0;
        #5;
    end

    // each toggle from the model is one pre_clk pulse
    always @(pre_toggle) begin
        pre_clk = 1'b1;
        #(PRE_HIGH_NS) pre_clk = 1'b0;
    end

    // sequencer state and window results, for the bench's records
    logic [2:0] state;
    logic       fail;
    logic       window_event;
    logic       window_missing;
    logic [9:0] window_count;

    assign state = dut.sequencer.state;
    assign fail = dut.sequencer.fail;
    assign window_event = dut.window_event;
    assign window_missing = dut.window_missing;
    assign window_count = dut.window_count;

    logic [30:0] observed;

    assign observed = {state, fail, locked, alarm, ref_lost, band, inj_en, ftl_en, preset, nsel, div_rst, pre_rst,
                       window_event, window_missing, window_count};

endmodule
