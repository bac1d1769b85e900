module reset_sync (
    input  logic clk,
    input  logic clear_n,
    output logic rst_n
);

    logic first;

    // asserted at once, released on the second clock edge
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            first <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            first <= 1'b1;
            rst_n <= first;
        end

endmodule
