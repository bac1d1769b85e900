module ring_counter #(
    parameter int WIDTH = 10,
    parameter int SEARCH_LIMIT = 768
) (
    input  logic             pre_clk,
    input  logic             rst_n,
    input  logic             window_toggle,
    input  logic             tracking,
    output logic [WIDTH-1:0] held_count,
    output logic             count_toggle,
    output logic             ref_lost
);

    logic             window_sync;
    logic             window_seen;
    logic             tracking_sync;
    logic [WIDTH-1:0] running;
    logic [WIDTH-1:0] closing;
    logic [WIDTH-1:0] last_window;
    logic [WIDTH+1:0] limit;
    logic             boundary;

    sync_bit window_sync_bit (
        .clk  (pre_clk),
        .rst_n(rst_n),
        .in   (window_toggle),
        .out  (window_sync)
    );

    sync_bit tracking_sync_bit (
        .clk  (pre_clk),
        .rst_n(rst_n),
        .in   (tracking),
        .out  (tracking_sync)
    );

    assign boundary = window_sync != window_seen;
    assign closing = &running ? running : running + 1'b1;

    // With the band fixed the limit is 1.5 windows of ring time, within two windows even with a ring 25 % slow.
    // A band step can raise the count by more than half, so until the loop closes it is 1.5 windows at 100 MHz.
    assign limit = tracking_sync ? {2'b00, last_window} + {3'b000, last_window[WIDTH-1:1]}
                                 : (WIDTH + 2)'(SEARCH_LIMIT);

    always_ff @(posedge pre_clk or negedge rst_n)
        if (!rst_n) begin
            window_seen <= 1'b0;
            running <= '0;
            held_count <= '0;
            count_toggle <= 1'b0;
            last_window <= '0;
            ref_lost <= 1'b0;
        end else begin
            window_seen <= window_sync;
            if (boundary) begin
                held_count <= closing;
                count_toggle <= ~count_toggle;
                running <= '0;
                ref_lost <= 1'b0;
                last_window <= closing;
            end else begin
                running <= closing;
                if ({2'b00, running} >= limit || &running)
                    ref_lost <= 1'b1;
            end
        end

endmodule
