module lecor_ctrl #(
    parameter int T_BIAS     = 32,
    parameter int T_WIN      = 128,
    parameter int T_WIN5     = 256,
    parameter int T_ANS      = 8,
    parameter int T_ORD_WAIT = 16,
    parameter int T_ORD_WIN  = 64,
    parameter int N_ORD_OK   = 8,
    parameter int T_RESTART  = 50,
    parameter int T_NORMAL   = 32,
    parameter int T_STEP     = 8,
    parameter int T_LOCKWAIT = 1000,
    parameter int N_RESTARTS = 3,
    parameter int CNT_TARGET = 512,
    parameter int CNT_LIVE   = 256,
    parameter int LOCK_TOL   = 1,
    parameter int LOSS_TOL   = 4,
    parameter int CAL_TOL    = 24,
    parameter int N_WIDE     = 4,
    parameter int N_ORD_BAD  = 8,
    parameter int N_LOST     = 8,
    parameter int N_GOOD     = 64,
    parameter int N_MISS     = 8
) (
    input  logic       clk_ref, rst_n, div_clk, cnt_clk,
    input  logic [2:0] ord,
    input  logic       wide,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we, reg_re,
    output logic [7:0] reg_rdata,
    output logic       bias_en, tail_en, cpl_strong,
    output logic [3:0] band,
    output logic       cp_en, pre,
    output logic [1:0] cp_code,
    output logic       arm, out_en, lock, cal_fail, order_fail, lor
);
    localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_LIVE = 4'd2, S_ORDER = 4'd3, S_RESTART = 4'd4,
                           S_NORMAL = 4'd5, S_SEARCH = 4'd6, S_CLOSE = 4'd7, S_LOCKWAIT = 4'd8,
                           S_LOCKED = 4'd9, S_LOR = 4'd10, S_FAIL = 4'd11;
    localparam int CW  = 11;
    localparam int TMW = $clog2(T_LOCKWAIT + 1) > 8 ? $clog2(T_LOCKWAIT + 1) : 8;
    localparam int OKW = $clog2(N_ORD_OK + 1);
    localparam int OBW = $clog2(N_ORD_BAD + 1);
    localparam int WRW = $clog2(N_WIDE + 1);
    localparam logic [CW:0] TGT2 = (CW + 1)'(2 * CNT_TARGET);

    // row bits bias_en, tail_en, cpl_strong, pre, cp_en, arm, out_en, lock
    function automatic logic [7:0] row(input logic [3:0] s);
        case (s)
            S_RESET:                  row = 8'b0011_0000;
            S_BIAS, S_LIVE, S_ORDER:  row = 8'b1111_0000;
            S_RESTART, S_FAIL:        row = 8'b1011_0000;
            S_NORMAL, S_SEARCH:       row = 8'b1101_0000;
            S_CLOSE, S_LOCKWAIT:      row = 8'b1100_1000;
            S_LOCKED:                 row = 8'b1100_1111;
            S_LOR:                    row = 8'b1100_0000;
            default:                  row = 8'b0011_0000;
        endcase
    endfunction

    logic rst_ref_n, rst_cnt_n;
    logic [2:0] ord_s;
    logic wide_s, ack, ack_s, lor_div, miss_div, lor_s, miss_s;

    // register block
    logic       en, restart_p, manual, hold, out_off, cpl_ovr, cpl_val;
    logic [3:0] band_reg;
    logic [1:0] cp_reg;

    // count window
    logic          win, cnt_clr, w_ready, w_done, w_dead, w_void, w_wide;
    logic          w_start, w_long, w_abort, w_want;
    logic [CW-1:0] w_count, held;

    // sequencer
    logic [3:0]     state, state_n;
    logic [TMW-1:0] tmr;
    logic           tmr_clr;
    logic           w_iss, w_iss_n;
    logic [1:0]     restarts, restarts_n;
    logic           tmo, tmo_n, good1, good1_n;
    logic [2:0]     s_step, s_step_n;
    logic [3:0]     s_code, s_code_n, s_b4, s_b4_n, s_b5, s_b5_n;
    logic [CW-1:0]  s_c4, s_c4_n;
    logic           s_rst, s_rst_n;
    logic [3:0]     band_q, band_auto_n, band_n, found_q;
    logic [1:0]     cp_q;
    logic           freeze;
    logic           cal_q, ord_q, cal_set, ord_set, flags_clr;
    logic [OKW-1:0] ord_ok;
    logic [OBW-1:0] ord_bad;
    logic [WRW-1:0] wide_run;
    logic [CW-1:0]  count_last;
    logic [7:0]     row_q, row_n;

    // window results
    logic          c_fast, c_lock, c_loss, c_live, loss, ring_fail;
    logic [CW:0]   two_c4, c5;
    logic [CW+1:0] sum45;
    logic          up4, up5, near4, near5, cal_low, cal_high;
    logic [3:0]    pick, code_new;

    // divider domains reset from the reference's
    lecor_rstsync u_rst_ref (.clk(clk_ref), .arst_n(rst_n), .rst_n(rst_ref_n));
    lecor_rstsync u_rst_cnt (.clk(cnt_clk), .arst_n(rst_ref_n && !cnt_clr), .rst_n(rst_cnt_n));

    // synchronisers into clk_ref, ord resetting to not forward
    lecor_sync #(.W(3), .INIT(3'b111)) u_ord  (.clk(clk_ref), .rst_n(rst_ref_n), .d(ord), .q(ord_s));
    lecor_sync #(.W(1))                u_wide (.clk(clk_ref), .rst_n(rst_ref_n), .d(wide), .q(wide_s));
    lecor_sync #(.W(1))                u_ack  (.clk(clk_ref), .rst_n(rst_ref_n), .d(ack), .q(ack_s));
    lecor_sync #(.W(2))                u_lor  (.clk(clk_ref), .rst_n(rst_ref_n), .d({lor_div, miss_div}),
                                               .q({lor_s, miss_s}));

    lecor_lor #(.N_LOST(N_LOST), .N_GOOD(N_GOOD), .N_MISS(N_MISS)) u_lor_det (
        .clk_ref, .rst_ref_n, .div_clk, .rst_n(rst_ref_n), .lor(lor_div), .miss(miss_div));

    lecor_count #(.W(CW)) u_count (.cnt_clk, .rst_n(rst_cnt_n), .win, .ack, .held);

    lecor_window #(.T_WIN(T_WIN), .T_WIN5(T_WIN5), .T_ANS(T_ANS), .W(CW)) u_window (
        .clk(clk_ref), .rst_n(rst_ref_n), .start(w_start), .long_win(w_long), .abort(w_abort), .ack(ack_s),
        .held, .void_in(lor_s || miss_s), .wide_in(wide_s), .win, .cnt_clr, .ready(w_ready), .done(w_done),
        .count(w_count), .dead(w_dead), .void_win(w_void), .wide_win(w_wide));

    lecor_regs u_regs (
        .clk(clk_ref), .rst_n(rst_ref_n), .reg_addr, .reg_wdata, .reg_we, .reg_re, .reg_rdata,
        .status({state, lor_s, ord_q, cal_q, row_q[0] && !lor_s}), .found(found_q), .count(count_last),
        .restarts, .en, .restart(restart_p), .manual, .hold, .out_off, .cpl_ovr, .cpl_val, .band_reg, .cp_reg);

    // counts against the targets, each a comparison with a constant
    assign c_fast = w_count > CW'(CNT_TARGET);
    assign c_lock = w_count >= CW'(CNT_TARGET - LOCK_TOL) && w_count <= CW'(CNT_TARGET + LOCK_TOL);
    assign c_loss = w_count <= CW'(CNT_TARGET - LOSS_TOL) || w_count >= CW'(CNT_TARGET + LOSS_TOL);
    assign c_live = w_count >= CW'(CNT_LIVE);

    // the nearer of the fourth and fifth counts, a tie to the lower code
    assign two_c4 = {s_c4, 1'b0};
    assign c5     = {1'b0, w_count};
    assign up4    = two_c4 >= TGT2;
    assign up5    = c5 >= TGT2;
    assign sum45  = two_c4 + c5;

    // distances compared without forming them, by the counts on one side of the target and by their sum across it
    always_comb
        case ({up4, up5})
            2'b11: begin
                near4 = two_c4 < c5;
                near5 = c5 < two_c4;
            end
            2'b00: begin
                near4 = c5 < two_c4;
                near5 = two_c4 < c5;
            end
            2'b10: begin
                near4 = sum45 < {TGT2, 1'b0};
                near5 = sum45 > {TGT2, 1'b0};
            end
            default: begin
                near4 = sum45 > {TGT2, 1'b0};
                near5 = sum45 < {TGT2, 1'b0};
            end
        endcase

    assign pick     = near4 ? s_b4 : near5 ? s_b5 : (s_b4 < s_b5) ? s_b4 : s_b5;
    assign cal_low  = (pick == s_b5) ? c5 < TGT2 - (CW + 1)'(CAL_TOL) : two_c4 < TGT2 - (CW + 1)'(CAL_TOL);
    assign cal_high = (pick == s_b5) ? c5 > TGT2 + (CW + 1)'(CAL_TOL) : two_c4 > TGT2 + (CW + 1)'(CAL_TOL);

    assign code_new = c_fast ? band_q : s_code;

    assign freeze = lor_s || state == S_LOR || (hold && (state == S_LOCKWAIT || state == S_LOCKED));

    always_comb begin
        state_n     = state;
        tmr_clr     = 1'b0;
        w_want      = 1'b0;
        w_long      = 1'b0;
        w_iss_n     = w_iss;
        restarts_n  = restarts;
        tmo_n       = tmo;
        good1_n     = good1;
        s_step_n    = s_step;
        s_code_n    = s_code;
        s_b4_n      = s_b4;
        s_b5_n      = s_b5;
        s_c4_n      = s_c4;
        s_rst_n     = s_rst;
        band_auto_n = band_q;
        cal_set     = 1'b0;
        ord_set     = 1'b0;
        flags_clr   = 1'b0;
        loss        = 1'b0;
        ring_fail   = 1'b0;

        case (state)
            S_RESET:
                if (en) begin
                    state_n   = S_BIAS;
                    flags_clr = 1'b1;
                end
            S_BIAS:
                if (tmr == TMW'(T_BIAS - 1))
                    state_n = S_LIVE;
            S_LIVE: begin
                w_want = 1'b1;
                if (w_done) begin
                    if (!w_dead && c_live)
                        state_n = S_ORDER;
                    else
                        ring_fail = 1'b1;
                end
            end
            S_ORDER:
                if (ord_ok == OKW'(N_ORD_OK))
                    state_n = S_NORMAL;
                else if (tmr == TMW'(T_ORD_WAIT + T_ORD_WIN - 1))
                    ring_fail = 1'b1;
            S_RESTART:
                if (tmr == TMW'(T_RESTART - 1))
                    state_n = S_BIAS;
            S_NORMAL:
                if (tmr == TMW'(T_NORMAL - 1))
                    state_n = manual ? S_CLOSE : S_SEARCH;
            S_SEARCH:
                if (manual) begin
                    state_n = S_CLOSE;
                end else if (lor_s) begin
                    // trial held, then a fresh search
                    s_rst_n = 1'b1;
                    tmr_clr = 1'b1;
                    w_iss_n = 1'b0;
                end else if (s_rst) begin
                    s_rst_n     = 1'b0;
                    s_step_n    = 3'd0;
                    s_code_n    = 4'd0;
                    band_auto_n = 4'b1000;
                    tmr_clr     = 1'b1;
                    w_iss_n     = 1'b0;
                end else begin
                    w_want = tmr >= TMW'(T_STEP - 1);
                    w_long = s_step == 3'd4;
                    if (w_done) begin
                        tmr_clr = 1'b1;
                        if (s_step != 3'd4) begin
                            s_code_n = code_new;
                            s_step_n = s_step + 1'b1;
                            if (s_step == 3'd3) begin
                                s_c4_n      = w_count;
                                s_b4_n      = band_q;
                                s_b5_n      = !c_fast ? s_code : (band_q == 4'd15) ? band_q : band_q + 1'b1;
                                band_auto_n = s_b5_n;
                            end else begin
                                band_auto_n = code_new | (4'b0100 >> s_step);
                            end
                        end else if ((pick == 4'd0 && cal_low) || (pick == 4'd15 && cal_high)) begin
                            state_n = S_FAIL;
                            cal_set = 1'b1;
                        end else begin
                            state_n     = S_CLOSE;
                            band_auto_n = pick;
                        end
                    end
                end
            S_CLOSE:
                state_n = lor_s ? S_LOR : S_LOCKWAIT;
            S_LOCKWAIT:
                if (lor_s) begin
                    state_n = S_LOR;
                end else begin
                    w_want = 1'b1;
                    // a missing count counts even when void
                    if (w_done && (w_dead || !w_void)) begin
                        if (w_dead) begin
                            good1_n = 1'b0;
                            if (!hold)
                                state_n = S_ORDER;
                        end else if (c_lock && !w_wide) begin
                            if (good1)
                                state_n = S_LOCKED;
                            else
                                good1_n = 1'b1;
                        end else begin
                            good1_n = 1'b0;
                        end
                    end
                    if (state_n == S_LOCKWAIT && !hold && tmr == TMW'(T_LOCKWAIT - 1)) begin
                        if (tmo) begin
                            state_n = S_FAIL;
                            cal_set = 1'b1;
                        end else begin
                            tmo_n   = 1'b1;
                            state_n = manual ? S_CLOSE : S_SEARCH;
                        end
                    end
                end
            S_LOCKED:
                if (lor_s) begin
                    state_n = S_LOR;
                end else begin
                    w_want = 1'b1;
                    loss   = ord_bad == OBW'(N_ORD_BAD) || wide_run == WRW'(N_WIDE) ||
                             (w_done && (w_dead || (!w_void && c_loss)));
                    if (loss)
                        state_n = hold ? S_LOCKWAIT : S_ORDER;
                end
            S_LOR:
                if (!lor_s)
                    state_n = S_LOCKWAIT;
            S_FAIL: ;
            default:
                state_n = S_RESET;
        endcase

        // a dead ring or a wrong mode restarts the tails, N_RESTARTS times at most
        if (ring_fail) begin
            if (restarts == 2'(N_RESTARTS)) begin
                state_n = S_FAIL;
                ord_set = 1'b1;
            end else begin
                state_n    = S_RESTART;
                restarts_n = restarts + 1'b1;
            end
        end

        if (restart_p || !en)
            state_n = S_RESET;

        if (w_done)
            w_iss_n = 1'b0;

        if (state_n != state) begin
            tmr_clr = 1'b1;
            w_iss_n = 1'b0;
            good1_n = 1'b0;
            if (state_n == S_SEARCH) begin
                s_rst_n     = 1'b0;
                s_step_n    = 3'd0;
                s_code_n    = 4'd0;
                band_auto_n = 4'b1000;
            end
            if (state_n == S_LOCKED || state_n == S_RESET)
                tmo_n = 1'b0;
        end
        if (flags_clr)
            restarts_n = 2'd0;

        // a window's own result never aborts it, as it has ended then
        w_abort = (state_n != state && !w_done) || (state == S_SEARCH && lor_s);
        w_start = w_want && !w_iss && w_ready && !w_abort;
        if (w_start)
            w_iss_n = 1'b1;

        band_n = freeze ? band_q : manual ? band_reg : band_auto_n;

        row_n = row(state_n);
        if (out_off)
            row_n[1] = 1'b0;
        if (cpl_ovr)
            row_n[5] = cpl_val;
    end

    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state      <= S_RESET;
            tmr        <= '0;
            w_iss      <= 1'b0;
            restarts   <= 2'd0;
            tmo        <= 1'b0;
            good1      <= 1'b0;
            s_step     <= 3'd0;
            s_code     <= 4'd0;
            s_b4       <= 4'd0;
            s_b5       <= 4'd0;
            s_c4       <= '0;
            s_rst      <= 1'b0;
            band_q     <= 4'b1000;
            cp_q       <= 2'b01;
            found_q    <= 4'd0;
            cal_q      <= 1'b0;
            ord_q      <= 1'b0;
            ord_ok     <= '0;
            ord_bad    <= '0;
            wide_run   <= '0;
            count_last <= '0;
            row_q      <= row(S_RESET);
        end else begin
            state    <= state_n;
            tmr      <= tmr_clr ? '0 : (tmr == '1) ? tmr : tmr + 1'b1;
            w_iss    <= w_iss_n;
            restarts <= restarts_n;
            tmo      <= tmo_n;
            good1    <= good1_n;
            s_step   <= s_step_n;
            s_code   <= s_code_n;
            s_b4     <= s_b4_n;
            s_b5     <= s_b5_n;
            s_c4     <= s_c4_n;
            s_rst    <= s_rst_n;
            band_q   <= band_n;
            cp_q     <= freeze ? cp_q : cp_reg;
            if (state_n == S_CLOSE && state != S_CLOSE)
                found_q <= band_n;
            cal_q    <= !flags_clr && (cal_q || cal_set);
            ord_q    <= !flags_clr && (ord_q || ord_set);
            // ord read after ORDER's wait
            if (ord_s == 3'b000 && state == S_ORDER && tmr >= TMW'(T_ORD_WAIT))
                ord_ok <= (ord_ok == OKW'(N_ORD_OK)) ? ord_ok : ord_ok + 1'b1;
            else
                ord_ok <= '0;
            if (ord_s != 3'b000)
                ord_bad <= (ord_bad == OBW'(N_ORD_BAD)) ? ord_bad : ord_bad + 1'b1;
            else
                ord_bad <= '0;
            if (wide_s)
                wide_run <= (wide_run == WRW'(N_WIDE)) ? wide_run : wide_run + 1'b1;
            else
                wide_run <= '0;
            if (w_done)
                count_last <= w_count;
            row_q <= row_n;
        end

    assign bias_en    = row_q[7];
    assign tail_en    = row_q[6];
    assign cpl_strong = row_q[5];
    assign pre        = row_q[4];
    // lor acts with clk_ref stopped
    assign cp_en      = row_q[3] && !lor_div;
    assign arm        = row_q[2];
    assign out_en     = row_q[1] && !lor_div;
    assign lock       = row_q[0] && !lor_div;
    assign band       = band_q;
    assign cp_code    = cp_q;
    assign cal_fail   = cal_q;
    assign order_fail = ord_q;
    assign lor        = lor_div;
endmodule
