module ring_counter #(
    parameter int WIDTH = 10,
    parameter int FIRST_WINDOW = 323
) (
    input  logic             pre_clk,
    input  logic             rst_n,
    input  logic             window_toggle,
    output logic [WIDTH-1:0] held_count,
    output logic             count_toggle,
    output logic             ref_lost
);

    logic             window_sync;
    logic             window_seen;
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

    assign boundary = window_sync != window_seen;
    assign closing = &running ? running : running + 1'b1;

    // two windows of ring time, from the last whole window
    assign limit = {last_window, 1'b0} + 'd4;

    always_ff @(posedge pre_clk or negedge rst_n)
        if (!rst_n) begin
            window_seen <= 1'b0;
            running <= '0;
            held_count <= '0;
            count_toggle <= 1'b0;
            last_window <= WIDTH'(FIRST_WINDOW);
            ref_lost <= 1'b0;
        end else begin
            window_seen <= window_sync;
            if (boundary) begin
                held_count <= closing;
                count_toggle <= ~count_toggle;
                running <= '0;
                ref_lost <= 1'b0;
                // the window that ends a reference loss is no measure of the ring
                if (!ref_lost)
                    last_window <= closing;
            end else begin
                running <= closing;
                if ({2'b00, running} >= limit || &running)
                    ref_lost <= 1'b1;
            end
        end

endmodule
