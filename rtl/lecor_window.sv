module lecor_window #(
    parameter int T_WIN  = 128,
    parameter int T_WIN5 = 256,
    parameter int T_ANS  = 8,
    parameter int T_CLR  = 4,
    parameter int W      = 11
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         long_win,
    input  logic         abort,
    input  logic         ack,
    input  logic [W-1:0] held,
    input  logic         void_in,
    input  logic         wide_in,
    output logic         win,
    output logic         cnt_clr,
    output logic         ready,
    output logic         done,
    output logic [W-1:0] count,
    output logic         dead,
    output logic         void_win,
    output logic         wide_win
);
    localparam logic [1:0] P_IDLE = 2'd0, P_RUN = 2'd1, P_WAIT = 2'd2, P_CLR = 2'd3;
    localparam int TW = $clog2(T_WIN5 + 1);

    logic [1:0]    ph;
    logic [TW-1:0] t;
    logic [TW-1:0] t_end;
    logic          seen, got, aborted, lng;
    logic [W-1:0]  cnt_q;

    assign t_end    = lng ? TW'(T_WIN5 - 1) : TW'(T_WIN - 1);
    // last answer back
    assign ready    = (ph == P_IDLE) && !ack;
    // after the flag's crossing latency
    assign done     = (ph == P_WAIT) && (t == TW'(T_ANS)) && !aborted;
    // cleared at each start, so it reads 0 until an answer
    assign count    = cnt_q;
    assign dead     = !got;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ph       <= P_IDLE;
            t        <= '0;
            win      <= 1'b0;
            cnt_clr  <= 1'b0;
            seen     <= 1'b0;
            got      <= 1'b0;
            aborted  <= 1'b0;
            lng      <= 1'b0;
            cnt_q    <= '0;
            void_win <= 1'b0;
            wide_win <= 1'b0;
        end else begin
            // flags and answer of the running window
            if (ph == P_RUN || ph == P_WAIT) begin
                seen     <= seen | ack;
                void_win <= void_win | void_in;
                wide_win <= wide_win | wide_in;
                if (abort)
                    aborted <= 1'b1;
            end
            case (ph)
                P_IDLE:
                    if (start && ready) begin
                        ph       <= P_RUN;
                        t        <= '0;
                        win      <= 1'b1;
                        seen     <= 1'b0;
                        got      <= 1'b0;
                        aborted  <= 1'b0;
                        lng      <= long_win;
                        cnt_q    <= '0;
                        void_win <= void_in;
                        wide_win <= wide_in;
                    end
                P_RUN: begin
                    t        <= t + 1'b1;
                    if (abort || t == t_end) begin
                        ph  <= P_WAIT;
                        t   <= '0;
                        win <= 1'b0;
                    end
                end
                P_WAIT: begin
                    t        <= t + 1'b1;
                    // ack fell, the held count stable
                    if (seen && !ack && !got) begin
                        got   <= 1'b1;
                        cnt_q <= held;
                    end
                    if (t == TW'(T_ANS)) begin
                        t <= '0;
                        if (got) begin
                            ph <= P_IDLE;
                        end else begin
                            ph      <= P_CLR;
                            cnt_clr <= 1'b1;
                        end
                    end
                end
                default: begin
                    // no answer, counter side reset
                    t <= t + 1'b1;
                    if (t == TW'(T_CLR - 1))
                        cnt_clr <= 1'b0;
                    if (t == TW'(T_CLR + 1))
                        ph <= P_IDLE;
                end
            endcase
        end
endmodule
