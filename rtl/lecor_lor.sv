module lecor_lor #(
    parameter int N_LOST = 8,
    parameter int N_GOOD = 64,
    parameter int N_MISS = 8
) (
    input  logic clk_ref,
    input  logic rst_ref_n,
    input  logic div_clk,
    input  logic rst_n,
    output logic lor,
    output logic miss
);
    localparam int LW = $clog2(N_LOST);
    localparam int GW = $clog2(N_GOOD);
    localparam int MW = $clog2(N_MISS);

    logic          ref_t;
    logic          div_n, rst_div_n;
    logic          s2, s3;
    logic [1:0]    prime;
    logic          same;
    logic [LW-1:0] run;
    logic [GW-1:0] good;
    logic [MW-1:0] hold;

    // reference /2 toggle
    always_ff @(posedge clk_ref or negedge rst_ref_n)
        if (!rst_ref_n) ref_t <= 1'b0;
        else            ref_t <= ~ref_t;

    // falling edge, mid reference cycle at lock
    assign div_n = ~div_clk;

    lecor_rstsync u_rst (.clk(div_n), .arst_n(rst_n), .rst_n(rst_div_n));
    lecor_sync #(.W(1)) u_ref (.clk(div_n), .rst_n(rst_div_n), .d(ref_t), .q(s2));

    // no reference edge between two samples
    assign same = (s2 == s3) && prime == 2'd3;

    always_ff @(posedge div_n or negedge rst_div_n)
        if (!rst_div_n) begin
            s3    <= 1'b0;
            prime <= 2'd0;
            run   <= '0;
            good  <= '0;
            hold  <= '0;
            lor   <= 1'b0;
            miss  <= 1'b0;
        end else begin
            s3 <= s2;
            if (prime != 2'd3)
                prime <= prime + 1'b1;
            if (same) begin
                if (run != LW'(N_LOST - 1)) begin
                    run <= run + 1'b1;
                end else begin
                    lor  <= 1'b1;
                    good <= '0;
                end
            end else begin
                run <= '0;
                if (lor) begin
                    if (good == GW'(N_GOOD - 1)) begin
                        lor  <= 1'b0;
                        good <= '0;
                    end else begin
                        good <= good + 1'b1;
                    end
                end
            end
            // flag held N_MISS samples to cross
            if (same) begin
                hold <= MW'(N_MISS - 1);
                miss <= 1'b1;
            end else if (hold != '0) begin
                hold <= hold - 1'b1;
            end else begin
                miss <= 1'b0;
            end
        end
endmodule
