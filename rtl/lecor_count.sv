module lecor_count #(
    parameter int W = 11
) (
    input  logic         cnt_clk,
    input  logic         rst_n,
    input  logic         win,
    output logic         ack,
    output logic [W-1:0] held
);
    localparam int HW = W - 2;
    localparam int NG = HW > 4 ? (HW - 1) / 4 : 1;
    localparam int NS = 3;

    logic          win_n, w2, w3_n, start, start_q, armed, primed, run, run_on, toggle, at_one, room, carry_ok;
    logic          top_next, step_d, keep_d;
    logic [1:0]    lo;
    logic [HW-1:0] hi, hi_plus, hi_plus_d;
    logic [NG-1:0] group, group_d;

    // window inverted, its synchroniser resetting low so that a window seen in part is not counted
    lecor_sync #(.W(1)) u_win (.clk(cnt_clk), .rst_n, .d(~win), .q(win_n));
    assign w2    = ~win_n;
    assign start = primed && w2;

    // The count is {hi, lo}, held from the edge ack falls until the edge after the next start. It is 1 one
    // edge after the start and steps on every edge of the window, the edge that ends it included. hi steps
    // once in four counts, so its next value and its flags are prepared a cycle or two ahead from registered
    // group carries, and every flop in this domain has one or two gates before it at 481 MHz.
    for (genvar i = 0; i < HW; i++) begin : g_sum
        localparam logic [HW-1:0] BITS = ((HW'(1) << i) - 1'b1) & ~((HW'(1) << (i / 4 * 4)) - 1'b1);
        localparam logic [NG-1:0] GROUPS = (NG'(1) << (i / 4)) - 1'b1;
        assign hi_plus_d[i] = hi[i] ^ (&(hi | ~BITS) & &(group | ~GROUPS));
    end

    // hi loads 0 on the edge after a start and hi_plus on a carry, each slice from flags of its own
    assign step_d = w2 && run_on && carry_ok;
    assign keep_d = !(w2 && (primed || (run_on && carry_ok)));

    for (genvar s = 0; s < NS; s++) begin : g_slice
        lecor_slice #(.W(HW / NS)) u_slice (.clk(cnt_clk), .rst_n, .step_d, .keep_d,
            .next(hi_plus[s * HW / NS +: HW / NS]), .q(hi[s * HW / NS +: HW / NS]));
    end

    for (genvar g = 0; g < NG; g++) begin : g_group
        assign group_d[g] = &hi[g * 4 +: 4];
    end

    assign held     = {hi, lo};
    assign top_next = &group && &hi[HW-1:NG * 4];

    always_ff @(posedge cnt_clk or negedge rst_n)
        if (!rst_n) begin
            w3_n     <= 1'b0;
            armed    <= 1'b0;
            primed   <= 1'b0;
            start_q  <= 1'b0;
            ack      <= 1'b0;
            run      <= 1'b0;
            run_on   <= 1'b0;
            toggle   <= 1'b0;
            at_one   <= 1'b0;
            room     <= 1'b0;
            carry_ok <= 1'b0;
            lo       <= '0;
            hi_plus  <= HW'(1);
            group    <= '0;
        end else begin
            w3_n    <= win_n;
            start_q <= start;
            // armed once the window was seen low twice, primed while also low on the last edge
            armed   <= armed || (win_n && w3_n);
            primed  <= win_n && (armed || w3_n);
            ack     <= start || (ack && (w2 || w3_n));
            run     <= w2 && (primed || (run && room));
            // run past the edge after a start
            run_on  <= w2 && !primed && run && room;
            // lo[0] toggles as run steps, and to 1 on the edge after a start
            toggle  <= w2 && ((primed && !lo[0]) || (run && room));
            lo[0]   <= lo[0] ^ toggle;
            lo[1]   <= (lo[1] && !start_q) ^ (run_on && lo[0]);

            // for the cycle with lo at 2, no room past 2047 and no carry into hi at the top
            at_one   <= run_on && lo == 2'd0;
            room     <= !(at_one && top_next);
            carry_ok <= lo == 2'd1 && !start_q && !top_next;

            group   <= group_d;
            hi_plus <= hi_plus_d;
        end
endmodule
