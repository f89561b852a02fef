`timescale 1ns / 1ps
module reset_tb;
    logic       clk_ref = 1'b0, rst_n = 1'b1, div_clk = 1'b0, cnt_clk = 1'b0;
    logic       div_run = 1'b0, cnt_run = 1'b0;
    logic [2:0] ord = 3'b111;
    logic       wide = 1'b0;
    logic [3:0] reg_addr = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we = 1'b0, reg_re = 1'b0;
    wire  [7:0] reg_rdata;
    wire        bias_en, tail_en, cpl_strong, cp_en, pre, arm, out_en, lock, cal_fail, order_fail, lor;
    wire  [3:0] band;
    wire  [1:0] cp_code;

    lecor_ctrl dut (.*);

    // every output bit, and its value in RESET
    localparam int NB = 25;
    wire  [NB-1:0] outs = {reg_rdata, bias_en, tail_en, cpl_strong, band, cp_en, pre, cp_code, arm, out_en, lock,
                           cal_fail, order_fail, lor};
    localparam logic [NB-1:0] RESET_ROW = {8'h00, 1'b0, 1'b0, 1'b1, 4'h8, 1'b0, 1'b1, 2'b01, 1'b0, 1'b0, 1'b0,
                                           1'b0, 1'b0, 1'b0};

    int unknown = 0;
    int samples = 0;
    int wrong = 0;

    always #5 clk_ref = ~clk_ref;
    always #5 div_clk = div_run ? ~div_clk : 1'b0;
    always #1.25 cnt_clk = cnt_run ? ~cnt_clk : 1'b0;

    task automatic sample(input bit in_reset);
        for (int i = 0; i < NB; i++)
            if ($isunknown(outs[i]))
                unknown++;
        if (in_reset && !$isunknown(outs) && outs !== RESET_ROW)
            wrong++;
        samples++;
    endtask

    // reset, then release with register reads
    task automatic phase(input int reset_ns, input int after_ns);
        rst_n = 1'b0;
        repeat (reset_ns) begin
            #1;
            sample(1'b1);
        end
        rst_n = 1'b1;
        for (int t = 0; t < after_ns; t++) begin
            #1;
            sample(1'b0);
            if (t % 10 == 3) begin
                reg_re   = (t / 10) % 2 == 0;
                reg_addr = 4'((t / 20) % 16);
            end
        end
        reg_re = 1'b0;
        if (bias_en !== 1'b1)
            $fatal(1, "reset test: the sequencer did not leave RESET after release");
    endtask

    initial begin
        #1;
        // divider clocks stopped
        phase(100, 400);
        // divider clocks running
        div_run = 1'b1;
        cnt_run = 1'b1;
        phase(100, 400);
        if (samples != 1000)
            $fatal(1, "reset test: %0d samples, 1000 expected", samples);
        if (wrong != 0)
            $fatal(1, "reset test: %0d samples in reset off the RESET row", wrong);
        $display("reset_x = %0d", unknown);
        $finish(0);
    end

    initial begin
        #100000;
        $fatal(1, "reset test: time-out");
    end
endmodule
