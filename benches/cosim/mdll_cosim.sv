// Bench-only top for the lock run: mdll_ctrl under d_cosim with one input and one output vector,
// because vlnggen reorders the ports of the top module.
module mdll_cosim #(
    parameter int BAND = 0,
    parameter int OVERRIDE = 1,
    parameter int PRESET = 1,
    parameter int WAKE = 2,
    parameter int LOCK_COUNT = 8,
    parameter int SETTLE = 3,
    parameter int SIGN_WAIT = 6
) (
    input  logic [3:0]  in_bits,
    output logic [16:0] out_bits
);
    logic setup_clk, ref_clk, sign, win;
    assign {setup_clk, ref_clk, sign, win} = in_bits;

    // registers are written on a burst of setup clocks at time zero, so the logic leaves reset
    // about 100 ps into the run rather than several reference cycles later. the burst covers
    // the reset synchroniser, five writes and the two cycles from enable to bias_en.
    localparam logic [3:0] LAST = 4'd11;
    logic [3:0] setup_count, setup_step;
    logic       rst_n, use_ref, clk;

    initial begin
        setup_count = '0;
        setup_step = '0;
    end

    always_ff @(posedge setup_clk)
        if (setup_count != LAST)
            setup_count <= setup_count + 4'd1;

    always_ff @(negedge setup_clk)
        setup_step <= setup_count;

    assign rst_n = setup_count != 4'd0;
    assign use_ref = setup_step == LAST;
    assign clk = use_ref ? ref_clk : setup_clk;

    // register writes
    logic        reg_we;
    logic [2:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;

    always_comb begin
        reg_we = 1'b1;
        reg_addr = 3'd5;
        reg_wdata = '0;
        case (setup_step)
            4'd3: begin reg_addr = 3'd1; reg_wdata = 16'(BAND); end
            4'd4: begin reg_addr = 3'd2; reg_wdata = 16'(WAKE); end
            4'd5: begin reg_addr = 3'd3; reg_wdata = 16'(LOCK_COUNT); end
            4'd6: begin reg_addr = 3'd6; reg_wdata = 16'(SETTLE | (SIGN_WAIT << 4)); end
            4'd7: begin reg_addr = 3'd0; reg_wdata = 16'(1 | (OVERRIDE << 3) | (PRESET << 4)); end
            default: reg_we = 1'b0;
        endcase
    end

    logic [4:0] band;
    logic en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en, lock;

    mdll_ctrl ctrl (
        .clk, .rst_n, .sign, .win, .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .band, .en_line, .en_pfd, .pfd_clr, .pump_en, .pre_lo, .pre_mid, .pre_hi, .bias_en, .lock
    );

    // status is read back continuously once the writes are done, for the state column of the log
    assign out_bits = {band, en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en, lock,
                       reg_rdata[6:4]};
endmodule
