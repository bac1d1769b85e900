module ctrl_registers #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [2:0]       addr,
    input  logic [15:0]      wdata,
    input  logic             we,
    output logic [15:0]      rdata,
    input  logic [2:0]       state,
    input  logic             locked,
    input  logic             fail,
    input  logic             alarm,
    input  logic             ref_lost,
    input  logic [WIDTH-1:0] count,
    input  logic             band_update,
    input  logic [5:0]       band_next,
    output logic             nsel,
    output logic             auto_recal,
    output logic             manual_band,
    output logic [5:0]       band_code,
    output logic [WIDTH-1:0] search_lo,
    output logic [WIDTH-1:0] search_hi,
    output logic [WIDTH-1:0] mon_lo,
    output logic [WIDTH-1:0] mon_hi,
    output logic             restart
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] SEARCH_LO = 3'd2;
    localparam logic [2:0] SEARCH_HI = 3'd3;
    localparam logic [2:0] MON_LO = 3'd4;
    localparam logic [2:0] MON_HI = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;
    localparam logic [2:0] COUNT = 3'd7;

    // window 16 N plus and minus 2
    localparam logic [WIDTH-1:0] LOW_N10 = 158;
    localparam logic [WIDTH-1:0] HIGH_N10 = 162;
    localparam logic [WIDTH-1:0] LOW_N8 = 126;
    localparam logic [WIDTH-1:0] HIGH_N8 = 130;

    localparam logic [5:0] BAND_RESET = 6'd32;

    logic [5:0] band_start;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            nsel <= 1'b1;
            auto_recal <= 1'b0;
            manual_band <= 1'b0;
            band_start <= BAND_RESET;
            band_code <= BAND_RESET;
            search_lo <= LOW_N10;
            search_hi <= HIGH_N10;
            mon_lo <= LOW_N10;
            mon_hi <= HIGH_N10;
            restart <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (we)
                case (addr)
                    CTRL: begin
                        auto_recal <= wdata[2];
                        manual_band <= wdata[3];
                        if (wdata[1] != nsel) begin
                            nsel <= wdata[1];
                            search_lo <= wdata[1] ? LOW_N10 : LOW_N8;
                            search_hi <= wdata[1] ? HIGH_N10 : HIGH_N8;
                            mon_lo <= wdata[1] ? LOW_N10 : LOW_N8;
                            mon_hi <= wdata[1] ? HIGH_N10 : HIGH_N8;
                        end
                        if (wdata[0] || wdata[1] != nsel || wdata[3] != manual_band)
                            restart <= 1'b1;
                    end
                    BAND: begin
                        band_start <= wdata[5:0];
                        if (manual_band)
                            restart <= 1'b1;
                    end
                    SEARCH_LO: begin
                        search_lo <= wdata[WIDTH-1:0];
                        restart <= 1'b1;
                    end
                    SEARCH_HI: begin
                        search_hi <= wdata[WIDTH-1:0];
                        restart <= 1'b1;
                    end
                    MON_LO: begin
                        mon_lo <= wdata[WIDTH-1:0];
                        restart <= 1'b1;
                    end
                    MON_HI: begin
                        mon_hi <= wdata[WIDTH-1:0];
                        restart <= 1'b1;
                    end
                    default: ;
                endcase

            // a restart from the port searches from the written code, other restarts from the current one
            if (restart)
                band_code <= band_start;
            else if (band_update)
                band_code <= band_next;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                CTRL: rdata <= {12'd0, manual_band, auto_recal, nsel, 1'b0};
                BAND: rdata <= {10'd0, band_code};
                SEARCH_LO: rdata <= 16'(search_lo);
                SEARCH_HI: rdata <= 16'(search_hi);
                MON_LO: rdata <= 16'(mon_lo);
                MON_HI: rdata <= 16'(mon_hi);
                STATUS: rdata <= {9'd0, ref_lost, alarm, fail, locked, state};
                COUNT: rdata <= 16'(count);
            endcase

endmodule
