`timescale 1ns / 1ps

module reset_bench;

    logic        clk_ref = 1'b0;
    logic        pre_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        clocks_on = 1'b0;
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

    // 100 MHz reference and a 31.25 MHz prescaler output, unrelated in phase
    always #5 if (clocks_on) clk_ref = ~clk_ref;
    always #16 if (clocks_on) pre_clk = ~pre_clk;

    localparam int OUTPUTS = 11;
    logic [OUTPUTS-1:0] unknown = '0;
    int checks = 0;

    // reduction xor is x when any bit is x or z
    task automatic check(input string when);
        logic [OUTPUTS-1:0] now;
        now = {^reg_rdata === 1'bx, ^band === 1'bx, inj_en === 1'bx || inj_en === 1'bz,
               ftl_en === 1'bx || ftl_en === 1'bz, preset === 1'bx || preset === 1'bz,
               nsel === 1'bx || nsel === 1'bz, div_rst === 1'bx || div_rst === 1'bz,
               pre_rst === 1'bx || pre_rst === 1'bz, locked === 1'bx || locked === 1'bz,
               alarm === 1'bx || alarm === 1'bz, ref_lost === 1'bx || ref_lost === 1'bz};
        if ((now & ~unknown) != '0)
            $display("# unknown %b %s at %0t ps", now, when, $time);
        unknown = unknown | now;
        checks = checks + 1;
    endtask

    initial begin
        // reset alone, no clock running
        #1 rst_n = 1'b0;
        #1 check("under reset with the clocks stopped");

        // reset held with the clocks running
        clocks_on = 1'b1;
        repeat (20) #10 check("under reset with the clocks running");

        // release between reference edges, then run
        #3 rst_n = 1'b1;
        repeat (400) #10 check("after release");

        // reset again in the middle of a cycle
        #4 rst_n = 1'b0;
        #0.5 check("at a second reset");
        #20 rst_n = 1'b1;
        repeat (100) #10 check("after the second release");

        // clocks stopped after reset
        clocks_on = 1'b0;
        #1 rst_n = 1'b0;
        #1 check("at a reset with the clocks stopped");

        $display("# %0d checks of every output", checks);
        $display("# pins in order: reg_rdata band inj_en ftl_en preset nsel div_rst pre_rst locked alarm ref_lost");
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("# reset bench finished");
        $finish;
    end

endmodule
