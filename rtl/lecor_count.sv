module lecor_count #(
    parameter int W = 11
) (
    input  logic         cnt_clk,
    input  logic         rst_n,
    input  logic         win,
    output logic         ack,
    output logic [W-1:0] held
);
    logic         w2, w3, armed;
    logic [W-1:0] cnt;

    // reset high: a window seen in part is not counted
    lecor_sync #(.W(1), .INIT(1'b1)) u_win (.clk(cnt_clk), .rst_n, .d(win), .q(w2));

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) begin
            w3    <= 1'b1;
            armed <= 1'b0;
            cnt   <= '0;
            held  <= '0;
            ack   <= 1'b0;
        end else begin
            w3 <= w2;
            if (!w2 && !w3)
                armed <= 1'b1;
            if (armed && w2 && !w3) begin
                cnt <= W'(1);
                ack <= 1'b1;
            end else if (ack && w2 && cnt != '1) begin
                cnt <= cnt + 1'b1;
            end
            // held until the next window ends
            if (ack && !w2 && w3) begin
                held <= cnt;
                ack  <= 1'b0;
            end
        end
endmodule
