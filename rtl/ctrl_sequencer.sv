module ctrl_sequencer #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic             nsel,
    input  logic             auto_recal,
    input  logic             manual_band,
    input  logic [WIDTH-1:0] search_lo,
    input  logic [WIDTH-1:0] search_hi,
    input  logic [WIDTH-1:0] mon_lo,
    input  logic [WIDTH-1:0] mon_hi,
    input  logic             window_event,
    input  logic             window_missing,
    input  logic [WIDTH-1:0] window_count,
    input  logic [5:0]       band_code,
    output logic             band_update,
    output logic [5:0]       band_next,
    output logic [2:0]       state,
    output logic             preset,
    output logic             ftl_en,
    output logic             div_rst,
    output logic             inject,
    output logic             locked,
    output logic             fail,
    output logic             alarm
);

    // the filter reaches 0.1 % of vpreset from 0 V in 94 us at ss and 120 us with ss devices cold
    localparam int PRESET_CYCLES = 12000;

    // the tracking loop acquires with injection off (bandwidth 0.3 to 0.8 MHz)
    localparam int ACQUIRE_CYCLES = 2000;

    localparam int LOCK_TIMEOUT_WINDOWS = 8;
    localparam int COARSE_STEP = 4;
    localparam int COARSE_DISTANCE = 8;
    localparam int LONG_WINDOWS = 4;

    localparam logic [2:0] PRESET = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] INJECT = 3'd3;
    localparam logic [2:0] LOCKED = 3'd4;
    localparam logic [2:0] ALARM = 3'd5;
    localparam logic [2:0] FAIL = 3'd6;

    localparam logic [2:0] COARSE = 3'd0;
    localparam logic [2:0] FINE = 3'd1;
    localparam logic [2:0] UNDO = 3'd2;
    localparam logic [2:0] HOLD = 3'd3;
    localparam logic [2:0] NEIGHBOUR = 3'd4;

    localparam int TIMER_WIDTH = $clog2(PRESET_CYCLES);

    logic [TIMER_WIDTH-1:0] timer;
    logic [3:0]             windows;
    logic                   in_row;
    logic [2:0]             mode;
    logic                   settling;
    logic [WIDTH+1:0]       sum;
    logic [WIDTH+1:0]       kept_distance;
    logic [5:0]             kept_code;
    logic                   have_previous;
    logic                   previous_above;
    logic                   previous_coarse;
    logic [WIDTH-1:0]       previous_count;
    logic [5:0]             previous_code;

    // window decisions
    logic [WIDTH-1:0] target;
    logic             bracketed;
    logic             exact;
    logic             above;
    logic [WIDTH-1:0] distance;
    logic [WIDTH-1:0] previous_distance;
    logic             in_search;
    logic             in_monitor;
    logic             reversal;
    logic             at_end;
    logic             coarse;
    logic [6:0]       step;
    logic [6:0]       raised;
    logic [6:0]       lowered;
    logic [5:0]       stepped;
    logic [5:0]       single;

    // long counts, four windows summed
    logic [WIDTH+1:0] long_target;
    logic [WIDTH+1:0] long_count;
    logic             long_above;
    logic [WIDTH+1:0] long_distance;
    logic             long_done;
    logic             no_neighbour;

    assign target = nsel ? WIDTH'(160) : WIDTH'(128);
    assign bracketed = search_lo <= target && target <= search_hi && mon_lo <= target && target <= mon_hi;

    assign exact = window_count == target;
    assign above = window_count > target;
    assign distance = above ? window_count - target : target - window_count;
    assign previous_distance = previous_above ? previous_count - target : target - previous_count;
    assign in_search = window_count >= search_lo && window_count <= search_hi;
    assign in_monitor = !window_missing && window_count >= mon_lo && window_count <= mon_hi;
    assign reversal = have_previous && above != previous_above;
    assign at_end = above ? band_code == 6'd63 : band_code == 6'd0;

    // a higher code adds capacitance and slows the ring
    assign coarse = mode == COARSE && distance > WIDTH'(COARSE_DISTANCE);
    assign step = coarse ? 7'(COARSE_STEP) : 7'd1;
    assign raised = {1'b0, band_code} + step;
    assign lowered = {1'b0, band_code} - step;
    assign stepped = above ? (raised > 7'd63 ? 6'd63 : raised[5:0])
                           : (lowered[6] ? 6'd0 : lowered[5:0]);
    assign single = above ? band_code + 6'd1 : band_code - 6'd1;

    assign long_target = {target, 2'b00};
    assign long_count = sum + (WIDTH + 2)'(window_count);
    assign long_above = long_count > long_target;
    assign long_distance = long_above ? long_count - long_target : long_target - long_count;
    assign long_done = windows == 4'(LONG_WINDOWS - 1);
    assign no_neighbour = long_count == long_target || (long_above ? band_code == 6'd63 : band_code == 6'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= PRESET;
            timer <= '0;
            windows <= '0;
            in_row <= 1'b0;
            mode <= COARSE;
            settling <= 1'b0;
            sum <= '0;
            kept_distance <= '0;
            kept_code <= '0;
            have_previous <= 1'b0;
            previous_above <= 1'b0;
            previous_coarse <= 1'b0;
            previous_count <= '0;
            previous_code <= '0;
            band_update <= 1'b0;
            band_next <= '0;
            locked <= 1'b0;
            fail <= 1'b0;
            alarm <= 1'b0;
        end else if (restart) begin
            state <= PRESET;
            timer <= '0;
            band_update <= 1'b0;
            locked <= 1'b0;
            fail <= 1'b0;
            alarm <= 1'b0;
        end else begin
            band_update <= 1'b0;
            case (state)
                PRESET:
                    if (!bracketed) begin
                        state <= FAIL;
                        fail <= 1'b1;
                    end else if (timer == TIMER_WIDTH'(PRESET_CYCLES - 1)) begin
                        timer <= '0;
                        windows <= '0;
                        mode <= COARSE;
                        settling <= 1'b0;
                        sum <= '0;
                        have_previous <= 1'b0;
                        state <= manual_band ? ACQUIRE : SEARCH;
                    end else
                        timer <= timer + 1'b1;

                SEARCH:
                    if (window_event) begin
                        if (window_missing) begin
                            state <= FAIL;
                            fail <= 1'b1;
                        end else if (settling)
                            // the window in which the band changed is not counted
                            settling <= 1'b0;
                        else if (mode == HOLD || mode == NEIGHBOUR) begin
                            sum <= long_count;
                            windows <= windows + 1'b1;
                            if (long_done) begin
                                sum <= '0;
                                windows <= '0;
                                if (mode == NEIGHBOUR) begin
                                    // a tie keeps the band found by the search
                                    if (long_distance >= kept_distance) begin
                                        band_update <= 1'b1;
                                        band_next <= kept_code;
                                    end
                                    state <= ACQUIRE;
                                end else if (no_neighbour)
                                    state <= ACQUIRE;
                                else begin
                                    mode <= NEIGHBOUR;
                                    settling <= 1'b1;
                                    kept_code <= band_code;
                                    kept_distance <= long_distance;
                                    band_update <= 1'b1;
                                    band_next <= long_above ? band_code + 6'd1 : band_code - 6'd1;
                                end
                            end
                        end else if (exact || (mode != UNDO && in_search))
                            mode <= HOLD;
                        else if (reversal && !previous_coarse) begin
                            // adjacent codes on either side of the target: keep the nearer
                            if (previous_distance < distance) begin
                                band_update <= 1'b1;
                                band_next <= previous_code;
                                settling <= 1'b1;
                            end
                            mode <= HOLD;
                        end else if (reversal) begin
                            mode <= UNDO;
                            band_update <= 1'b1;
                            band_next <= single;
                            previous_coarse <= 1'b0;
                            previous_above <= above;
                            previous_count <= window_count;
                            previous_code <= band_code;
                        end else if (at_end) begin
                            if (in_search)
                                mode <= HOLD;
                            else begin
                                state <= FAIL;
                                fail <= 1'b1;
                            end
                        end else begin
                            if (!coarse && mode == COARSE)
                                mode <= FINE;
                            band_update <= 1'b1;
                            band_next <= stepped;
                            have_previous <= 1'b1;
                            previous_coarse <= coarse;
                            previous_above <= above;
                            previous_count <= window_count;
                            previous_code <= band_code;
                        end
                    end

                ACQUIRE:
                    if (timer == TIMER_WIDTH'(ACQUIRE_CYCLES - 1)) begin
                        timer <= '0;
                        windows <= '0;
                        in_row <= 1'b0;
                        state <= INJECT;
                    end else
                        timer <= timer + 1'b1;

                INJECT:
                    if (window_event) begin
                        in_row <= in_monitor;
                        windows <= windows + 1'b1;
                        if (in_monitor && in_row) begin
                            state <= LOCKED;
                            locked <= 1'b1;
                            alarm <= 1'b0;
                            in_row <= 1'b0;
                        end else if (windows == 4'(LOCK_TIMEOUT_WINDOWS - 1)) begin
                            state <= FAIL;
                            fail <= 1'b1;
                        end
                    end

                // frequency monitor: two windows outside in a row
                LOCKED:
                    if (window_event) begin
                        in_row <= !in_monitor;
                        if (!in_monitor && in_row) begin
                            alarm <= 1'b1;
                            locked <= 1'b0;
                            timer <= '0;
                            state <= auto_recal ? PRESET : ALARM;
                        end
                    end

                default: ;
            endcase
        end

    // analog controls, registered from the state
    logic closed;
    logic injecting;

    assign closed = state == ACQUIRE || state == INJECT || state == LOCKED || state == ALARM;
    assign injecting = state == INJECT || state == LOCKED || state == ALARM;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            preset <= 1'b1;
            ftl_en <= 1'b0;
            div_rst <= 1'b1;
            inject <= 1'b0;
        end else begin
            preset <= !closed;
            ftl_en <= closed;
            div_rst <= !closed;
            inject <= injecting;
        end

endmodule
