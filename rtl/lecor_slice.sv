(* keep_hierarchy *)
module lecor_slice #(
    parameter int W = 3
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         step_d,
    input  logic         keep_d,
    input  logic [W-1:0] next,
    output logic [W-1:0] q
);
    logic step, keep;

    // loads 0 when neither flag is set
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step <= 1'b0;
            keep <= 1'b0;
            q    <= '0;
        end else begin
            step <= step_d;
            keep <= keep_d;
            q    <= (q & {W{keep}}) | (next & {W{step}});
        end
endmodule
