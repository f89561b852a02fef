`timescale 1ps / 1fs
`ifndef LECOR_CORNER
`define LECOR_CORNER "tt"
`endif
module view_tb;
    logic       ref_clk = 1'b0, rst_n = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0, reg_re = 1'b0;
    wire  [7:0] reg_rdata, ph;
    wire        lock, cal_fail, order_fail, lor;

    lecor_view #(.CORNER(`LECOR_CORNER)) dut (.*);

    localparam real T0 = 2000.0;
    real t_ref = 10000.0;
    real lock_us = 60.0;
    real hold_us = 0.3;
    int  gap = 100;
    int  fd;
    string log_name;

    // reference edges on a grid from T0, none in a gap
    bit   stopped = 1'b0;
    int   k = 0;
    event mid;
    always begin
        #(T0 + k * t_ref - $realtime);
        if (!stopped) ref_clk = 1'b1;
        #(t_ref / 2.0);
        ref_clk = 1'b0;
        k++;
        -> mid;
    end

    task automatic note(input string name, input longint value);
        $fdisplay(fd, "%.3f %s %0d", $realtime, name, value);
    endtask

    always @(ph) note("ph", ph);
    always @(lock) note("lock", lock);
    always @(lor) note("lor", lor);
    always @(cal_fail) note("cal_fail", cal_fail);
    always @(order_fail) note("order_fail", order_fail);
    always @(dut.u_ctrl.state) note("state", dut.u_ctrl.state);
    always @(dut.bias_en) note("bias_en", dut.bias_en);
    always @(dut.tail_en) note("tail_en", dut.tail_en);
    always @(dut.cpl_strong) note("cpl_strong", dut.cpl_strong);
    always @(dut.cp_en) note("cp_en", dut.cp_en);
    always @(dut.out_en) note("out_en", dut.out_en);
    always @(dut.band) note("band", dut.band);

    task automatic read(input logic [3:0] addr);
        @(negedge ref_clk);
        reg_addr = addr;
        reg_re = 1'b1;
        @(negedge ref_clk);
        reg_re = 1'b0;
        $fdisplay(fd, "%.3f reg %0d %0d", $realtime, addr, reg_rdata);
    endtask

    task automatic until_lock(input real us);
        real t_end;
        t_end = $realtime + us * 1e6;
        while (lock !== 1'b1 && $realtime < t_end)
            #(t_ref);
        if (lock !== 1'b1) begin
            $fdisplay(fd, "%.3f timeout lock", $realtime);
            $fclose(fd);
            $finish;
        end
    endtask

    initial begin
        if (!$value$plusargs("log=%s", log_name))
            log_name = "view.log";
        void'($value$plusargs("ref_ps=%f", t_ref));
        void'($value$plusargs("lock_us=%f", lock_us));
        void'($value$plusargs("gap=%d", gap));
        fd = $fopen(log_name, "w");
        if (fd == 0)
            $fatal(1, "view_tb: can't write %s", log_name);
        $fdisplay(fd, "corner %s", `LECOR_CORNER);
        $fdisplay(fd, "ref_ps %.6f", t_ref);
        #(T0 + 4.5 * t_ref);
        rst_n = 1'b1;
        note("rst_n", 1);

        // cold start, then the phases locked
        until_lock(lock_us);
        read(4'h3);
        read(4'h4);
        #(hold_us * 1e6);

        // the reference lost for gap cycles, then back on its grid
        if (gap > 0) begin
            @(mid);
            stopped = 1'b1;
            $fdisplay(fd, "%.3f ref_stop %0d", T0 + k * t_ref, k);
            $fdisplay(fd, "%.3f f_osc %.1f", $realtime, dut.f_osc);
            repeat (gap) @(mid);
            $fdisplay(fd, "%.3f f_osc %.1f", $realtime, dut.f_osc);
            stopped = 1'b0;
            $fdisplay(fd, "%.3f ref_return %0d", T0 + k * t_ref, k);
            #(t_ref);
            until_lock(lock_us);
            read(4'h3);
            read(4'h4);
            #(hold_us * 1e6);
        end
        $fdisplay(fd, "%.3f end 0", $realtime);
        $fclose(fd);
        $finish;
    end
endmodule
