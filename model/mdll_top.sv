`timescale 1ps/1fs

// controller closed around the real-number model of the macro
module mdll_top (
  input  logic        \ref ,
  input  logic        rst_n,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  input  real         delay_scale,
  output logic        ref_clk,
  output logic [4:0]  band,
  output logic        lock,
  output real         vctl,
  output real         phase_error_ps,
  output int unsigned compare_count,
  output int unsigned assertion_failures
);

  logic sign, win;
  logic en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en;
  int unsigned model_failures, check_failures;

  mdll_ctrl u_ctrl (
    .clk(ref_clk), .rst_n(rst_n), .sign(sign), .win(win),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .band(band), .en_line(en_line), .en_pfd(en_pfd), .pfd_clr(pfd_clr), .pump_en(pump_en),
    .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .bias_en(bias_en), .lock(lock)
  );

  mdll_model u_model (
    .\ref (\ref ), .en_line(en_line), .en_pfd(en_pfd), .clr(pfd_clr), .pump_en(pump_en),
    .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .bias_en(bias_en), .band(band),
    .delay_scale(delay_scale), .ref_clk(ref_clk), .sign(sign), .win(win), .vctl(vctl),
    .phase_error_ps(phase_error_ps), .compare_count(compare_count),
    .assertion_failures(model_failures)
  );

  mdll_checks u_checks (
    .clk(ref_clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .en_line(en_line), .en_pfd(en_pfd), .pump_en(pump_en), .bias_en(bias_en), .lock(lock),
    .phase_error_ps(phase_error_ps), .compare_count(compare_count),
    .window_ps(u_model.retime_window_ps), .failures(check_failures)
  );

  assign assertion_failures = model_failures + check_failures;

endmodule
