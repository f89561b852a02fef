`timescale 1ps / 1fs
module lecor_view #(
    parameter string CORNER = "tt"
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    output logic [7:0] ph,
    output logic       lock,
    output logic       cal_fail,
    output logic       order_fail,
    output logic       lor
);
    // The analog part works in SI units and converts its delays to the timescale's picoseconds.
    localparam int  N_GRID    = 91;
    localparam real PUMP_STEP = 0.2e-9;
    localparam real WIDE_DELAY = 0.1e-9;
    localparam real R_PRE_SHARE = 6.0 / 14.0;
    localparam logic [2:0] ORD_FORWARD = 3'b000, ORD_WRONG = 3'b010, ORD_STOPPED = 3'b111;

    // the corner's figures, from the timing file
    real vdd, v_pre, r, c1, c2, t_reset, t_cut, t_div, t_bias, t_ring, t_ord_stop;
    int  forward;
    real f_pre [0:15];
    real tune [0:N_GRID-1];
    real i_up [0:N_GRID-1];
    real i_dn [0:N_GRID-1];
    real i_leak [0:N_GRID-1];
    real c_up [0:N_GRID-1];
    real c_dn [0:N_GRID-1];
    real cp_scale [0:3];
    real f_shift [0:15];

    `include "lecor_view_timing.svh"

    // the logic
    logic       div_clk, cnt_clk, wide;
    logic [2:0] ord;
    logic       bias_en, tail_en, cpl_strong, cp_en, pre, arm, out_en;
    logic [3:0] band;
    logic [1:0] cp_code;

    lecor_ctrl u_ctrl (
        .clk_ref(ref_clk), .rst_n, .div_clk, .cnt_clk, .ord, .wide, .reg_addr, .reg_wdata, .reg_we, .reg_re,
        .reg_rdata, .bias_en, .tail_en, .cpl_strong, .band, .cp_en, .pre, .cp_code, .arm, .out_en, .lock,
        .cal_fail, .order_fail, .lor);

    function automatic real now();
        return $realtime * 1e-12;
    endfunction

    function automatic real ps(input real t);
        return t * 1e12;
    endfunction

    // bin and weight of v in the tables, N_GRID points from 0 to vdd
    int  grid_k;
    real grid_w;
    function automatic void grid(input real v);
        real x;
        x = v / vdd * (N_GRID - 1);
        if (x <= 0.0) x = 0.0;
        if (x >= N_GRID - 1) x = N_GRID - 1;
        grid_k = $rtoi(x);
        if (grid_k > N_GRID - 2) grid_k = N_GRID - 2;
        grid_w = x - grid_k;
    endfunction

    function automatic real lerp(input real a, input real b);
        return a + grid_w * (b - a);
    endfunction

    // the lock band's curve moved to band b's frequency at the preset
    function automatic real lock_curve(input real v);
        grid(v);
        return lerp(tune[grid_k], tune[grid_k + 1]);
    endfunction

    function automatic real freq(input real v, input logic [3:0] b);
        return lock_curve(v) + f_shift[b];
    endfunction

    // vctrl on C2 and the steered pump nodes, R and C1 to ground, the preset arms to v_pre
    real t_f, v_f, vc1_f, i_f, c2_f;
    logic pre_f;
    real g, g_pre, a11, a12, a21, a22, lam1, lam2;
    bit  ready = 1'b0;

    initial begin
        timing(CORNER);
        cp_scale = '{240.0 / 300.0, 1.0, 375.0 / 300.0, 465.0 / 300.0};
        for (int b = 0; b < 16; b++)
            f_shift[b] = f_pre[b] - lock_curve(v_pre);
        g     = 1.0 / r;
        g_pre = 1.0 / (R_PRE_SHARE * r);
        a11   = -(g_pre + g) / c2;
        a12   = g / c2;
        a21   = g / c1;
        a22   = -g / c1;
        lam1  = (a11 + a22) / 2.0 + $sqrt((a11 - a22) * (a11 - a22) / 4.0 + a12 * a21);
        lam2  = (a11 + a22) / 2.0 - $sqrt((a11 - a22) * (a11 - a22) / 4.0 + a12 * a21);
        t_f   = 0.0;
        v_f   = v_pre;
        vc1_f = v_pre;
        i_f   = 0.0;
        c2_f  = c2;
        pre_f = 1'b1;
        ready = 1'b1;
    end

    // vctrl and C1's voltage at t from the state at t_f under a constant current (exact)
    real at_v, at_vc1;
    function automatic void filter_at(input real t);
        real h, ct, tau, u_inf, q, u, v_eq, x0, x1, k1, k2, e1, e2;
        h = t - t_f;
        if (pre_f) begin
            // two real modes, eigenvectors (a12, lam - a11)
            v_eq = v_pre + i_f * R_PRE_SHARE * r;
            x0 = v_f - v_eq;
            x1 = vc1_f - v_eq;
            k1 = (x0 * (lam2 - a11) - a12 * x1) / (a12 * (lam2 - lam1));
            k2 = (a12 * x1 - x0 * (lam1 - a11)) / (a12 * (lam2 - lam1));
            e1 = k1 * $exp(lam1 * h);
            e2 = k2 * $exp(lam2 * h);
            at_v   = v_eq + a12 * (e1 + e2);
            at_vc1 = v_eq + (lam1 - a11) * e1 + (lam2 - a11) * e2;
        end else begin
            // charge rises as i h, the difference across R relaxes
            ct    = c1 + c2_f;
            tau   = r * c1 * c2_f / ct;
            u_inf = i_f * r * c1 / ct;
            q     = c1 * vc1_f + c2_f * v_f + i_f * h;
            u     = u_inf + (v_f - vc1_f - u_inf) * $exp(-h / tau);
            at_v   = (q + c1 * u) / ct;
            at_vc1 = (q - c2_f * u) / ct;
        end
        if (at_v < 0.0) at_v = 0.0;
        if (at_v > vdd) at_v = vdd;
    endfunction

    function automatic real vctrl();
        filter_at(now());
        return at_v;
    endfunction

    // detector state
    logic up = 1'b0, dn = 1'b0, cut = 1'b0, long_seen = 1'b0, wide_now = 1'b0, clearing = 1'b0;
    real  t_open;

    // pump current and steered node capacitance from now on
    task automatic filter_set();
        logic up_on, dn_on;
        if (!ready)
            return;
        filter_at(now());
        t_f   = now();
        v_f   = at_v;
        vc1_f = at_vc1;
        up_on = cp_en === 1'b1 && up && !cut;
        dn_on = cp_en === 1'b1 && dn && !cut;
        grid(v_f);
        i_f  = lerp(i_leak[grid_k], i_leak[grid_k + 1]);
        c2_f = c2;
        if (up_on) begin
            i_f  += cp_scale[cp_code] * lerp(i_up[grid_k], i_up[grid_k + 1]);
            c2_f += lerp(c_up[grid_k], c_up[grid_k + 1]);
        end
        if (dn_on) begin
            i_f  -= cp_scale[cp_code] * lerp(i_dn[grid_k], i_dn[grid_k + 1]);
            c2_f += lerp(c_dn[grid_k], c_dn[grid_k + 1]);
        end
        pre_f = pre !== 1'b0;
    endtask

    always @(cp_en or pre or cp_code)
        filter_set();

    // the pump's current follows vctrl while it drives
    always begin
        wait (cp_en === 1'b1 && (up || dn) && !cut);
        #(ps(PUMP_STEP));
        filter_set();
    end

    // a timed event fires only when no later request replaced it
    int clear_gen = 0, clear_fire = 0, cut_gen = 0, cut_fire = 0;

    task automatic pulse_open();
        t_open = now();
        cut_gen++;
        cut_fire <= #(ps(t_cut)) cut_gen;
    endtask

    task automatic pulse_close_after_reset();
        if (up && dn && !clearing) begin
            clearing = 1'b1;
            clear_gen++;
            clear_fire <= #(ps(t_reset)) clear_gen;
        end
    endtask

    initial wide = 1'b0;

    always @(posedge ref_clk) begin
        wide <= #(ps(WIDE_DELAY)) wide_now;
        // a pulse still open and already over t_cut makes the new cycle wide too
        wide_now = (up || dn) && !clearing && now() >= t_open + t_cut;
        if (!up && !clearing) begin
            if (!dn) pulse_open();
            up = 1'b1;
            pulse_close_after_reset();
            filter_set();
        end
    end

    always @(posedge div_clk)
        if (!dn && !clearing) begin
            if (!up) pulse_open();
            dn = 1'b1;
            pulse_close_after_reset();
            filter_set();
        end

    always @(clear_fire)
        if (clear_fire == clear_gen && clearing) begin
            up = 1'b0;
            dn = 1'b0;
            cut = 1'b0;
            long_seen = 1'b0;
            clearing = 1'b0;
            cut_gen++;
            filter_set();
        end

    always @(cut_fire)
        if (cut_fire == cut_gen && (up || dn) && !clearing && !long_seen) begin
            long_seen = 1'b1;
            wide_now = 1'b1;
            if (arm === 1'b1) begin
                cut = 1'b1;
                filter_set();
            end
        end

    // the ring starts t_ring after tail_en with the bias up and stops at once
    real  bias_at = -1.0;
    logic bias_q = 1'b0, ring_on = 1'b0, ring_due = 1'b0;
    int   ring_gen = 0, ring_fire = 0, ord_gen = 0;
    logic [2:0] mode_ord;
    logic [34:0] ord_fire = '0;

    initial ord = ORD_STOPPED;

    always @(bias_en or tail_en) begin
        if (bias_en === 1'b1 && !bias_q)
            bias_at = now() + t_bias;
        if (bias_en !== 1'b1)
            bias_at = -1.0;
        bias_q = bias_en === 1'b1;
        if (!(bias_en === 1'b1 && tail_en === 1'b1)) begin
            if (ring_on) begin
                ord_gen++;
                ord_fire <= #(ps(t_ord_stop)) {ord_gen, ORD_STOPPED};
            end else if (ring_due) begin
                ord_gen++;
            end
            ring_on  = 1'b0;
            ring_due = 1'b0;
            ring_gen++;
        end else if (!ring_on && !ring_due) begin
            ring_due = 1'b1;
            mode_ord = forward ? ORD_FORWARD : ORD_WRONG;
            ring_gen++;
            ord_gen++;
            ring_fire <= #(ps((bias_at > now() ? bias_at : now()) + t_ring - now())) ring_gen;
        end
    end

    always @(ring_fire)
        if (ring_fire == ring_gen && ring_due) begin
            ring_due = 1'b0;
            ring_on  = 1'b1;
            ord = mode_ord;
        end

    always @(ord_fire)
        if (ord_fire[34:3] == ord_gen)
            ord = ord_fire[2:0];

    // tanks, an edge every eighth of a cycle, and a stopped ring still ends its high halves
    logic [7:0] tank = '0;
    int      eighth = 0;
    longint  cycles = 0;
    real     t_osc, f_osc = 0.0;

    initial begin
        div_clk = 1'b0;
        cnt_clk = 1'b0;
    end

    always begin
        wait (ring_on);
        t_osc  = now();
        eighth = 0;
        while (ring_on || tank != 8'h00) begin
            // the frequency at the start of each cycle holds for the cycle
            if (eighth == 0)
                f_osc = freq(vctrl(), band);
            t_osc += 0.125 / f_osc;
            #(ps(t_osc - now()));
            if (ring_on)
                tank[eighth] = 1'b1;
            tank[(eighth + 4) % 8] = 1'b0;
            if (eighth == 0 && ring_on) begin
                // cnt rises every 8 cycles and div every 32 after its delay
                cycles++;
                if (cycles % 4 == 0)
                    cnt_clk = (cycles / 4) % 2 == 0;
                if (cycles % 16 == 0)
                    div_clk <= #(ps(t_div)) (cycles / 16) % 2 == 0;
            end
            eighth = (eighth + 1) % 8;
        end
    end

    // each buffer takes the enable only while its phase is low
    logic [7:0] en;
    for (genvar k = 0; k < 8; k++) begin : buffer
        always @(tank[k] or out_en)
            if (!tank[k])
                en[k] = out_en === 1'b1;
        assign ph[k] = tank[k] && en[k];
    end
endmodule
