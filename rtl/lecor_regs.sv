module lecor_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [7:0]  reg_rdata,
    input  logic [7:0]  status,
    input  logic [3:0]  found,
    input  logic [10:0] count,
    input  logic [1:0]  restarts,
    output logic        en,
    output logic        restart,
    output logic        manual,
    output logic        hold,
    output logic        out_off,
    output logic        cpl_ovr,
    output logic        cpl_val,
    output logic [3:0]  band_reg,
    output logic [1:0]  cp_reg
);
    localparam logic [3:0] A_CTRL = 4'h0, A_BAND = 4'h1, A_CP = 4'h2, A_STATUS = 4'h3,
                           A_FOUND = 4'h4, A_COUNT_LO = 4'h5, A_COUNT_HI = 4'h6, A_RESTARTS = 4'h7;

    logic [7:0] rd, count_lo, count_hi;
    logic       unused_wdata7;

    // CTRL[7] reads 0
    assign unused_wdata7 = reg_wdata[7];
    assign count_lo      = count[7:0];
    assign count_hi      = {5'h00, count[10:8]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en       <= 1'b1;
            restart  <= 1'b0;
            manual   <= 1'b0;
            hold     <= 1'b0;
            out_off  <= 1'b0;
            cpl_ovr  <= 1'b0;
            cpl_val  <= 1'b0;
            band_reg <= 4'h8;
            cp_reg   <= 2'h1;
        end else begin
            restart <= reg_we && reg_addr == A_CTRL && reg_wdata[1];
            if (reg_we)
                case (reg_addr)
                    A_CTRL: begin
                        en      <= reg_wdata[0];
                        manual  <= reg_wdata[2];
                        hold    <= reg_wdata[3];
                        out_off <= reg_wdata[4];
                        cpl_ovr <= reg_wdata[5];
                        cpl_val <= reg_wdata[6];
                    end
                    A_BAND:  band_reg <= reg_wdata[3:0];
                    A_CP:    cp_reg   <= reg_wdata[1:0];
                    default: ;
                endcase
        end

    always_comb
        case (reg_addr)
            A_CTRL:     rd = {1'b0, cpl_val, cpl_ovr, out_off, hold, manual, 1'b0, en};
            A_BAND:     rd = {4'h0, band_reg};
            A_CP:       rd = {6'h00, cp_reg};
            A_STATUS:   rd = status;
            A_FOUND:    rd = {4'h0, found};
            A_COUNT_LO: rd = count_lo;
            A_COUNT_HI: rd = count_hi;
            A_RESTARTS: rd = {6'h00, restarts};
            default:    rd = 8'h00;
        endcase

    // valid one cycle after reg_re, held until the next read
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)      reg_rdata <= 8'h00;
        else if (reg_re) reg_rdata <= rd;
endmodule
