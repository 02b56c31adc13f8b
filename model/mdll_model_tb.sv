`timescale 1ps/1fs

// drives the macro pins of mdll_model directly, in the order the sequencer uses
module mdll_model_tb;
  logic ref_pin = 0;
  logic en_line = 0, en_pfd = 0, clr = 1, pump_en = 0;
  logic pre_lo = 0, pre_mid = 0, pre_hi = 0, bias_en = 0;
  logic [4:0] band = 0;
  real delay_scale = 1.0;
  logic ref_clk, sign, win;
  real vctl, phase_error_ps;
  int unsigned compare_count, assertion_failures;

  real period_ps = 2000.0;
  real step_period_ps = 0.0;
  int wake_cycles = 12;
  int settle_cycles = 60;
  int step_cycles = 0;
  int code = 6;
  int retune = -1;
  int bias_steps = 0;
  string preset = "mid";

  mdll_model u_model (
    .\ref (ref_pin), .en_line(en_line), .en_pfd(en_pfd), .clr(clr), .pump_en(pump_en),
    .pre_lo(pre_lo), .pre_mid(pre_mid), .pre_hi(pre_hi), .bias_en(bias_en), .band(band),
    .delay_scale(delay_scale), .ref_clk(ref_clk), .sign(sign), .win(win), .vctl(vctl),
    .phase_error_ps(phase_error_ps), .compare_count(compare_count),
    .assertion_failures(assertion_failures)
  );

  // reference at 40% duty
  initial begin
    #(period_ps / 2);
    forever begin
      ref_pin = 1;
      #(0.4 * period_ps);
      ref_pin = 0;
      #(0.6 * period_ps);
    end
  end

  task automatic cycles(int count);
    repeat (count) @(negedge ref_clk);
  endtask

  initial begin
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("step_period_ps=%f", step_period_ps));
    void'($value$plusargs("band=%d", code));
    void'($value$plusargs("preset=%s", preset));
    void'($value$plusargs("wake=%d", wake_cycles));
    void'($value$plusargs("settle=%d", settle_cycles));
    void'($value$plusargs("step_cycles=%d", step_cycles));
    void'($value$plusargs("delay_scale=%f", delay_scale));
    void'($value$plusargs("retune=%d", retune));
    void'($value$plusargs("bias_steps=%d", bias_steps));
    band = code[4:0];

    cycles(2);
    bias_en = 1;
    pre_lo = (preset == "lo");
    pre_hi = (preset == "hi");
    pre_mid = (preset == "mid");
    cycles(wake_cycles);

    // the bias alone: the preset steps vctl from vmid to vhi, then the period steps, each
    // followed by bias_steps cycles
    if (bias_steps > 0) begin
      pre_mid = 0;
      pre_hi = 1;
      cycles(bias_steps);
      period_ps = step_period_ps;
      cycles(bias_steps);
      $finish;
    end

    // pairing: line first, detector one cycle later
    en_line = 1;
    cycles(1);
    en_pfd = 1;
    clr = 0;
    pre_lo = 0;
    pre_mid = 0;
    pre_hi = 0;
    pump_en = 1;
    cycles(settle_cycles);
    // a band change with the pump on, which the model must flag
    if (retune >= 0) begin
      band = retune[4:0];
      cycles(2);
    end
    if (step_cycles > 0) begin
      period_ps = step_period_ps;
      cycles(step_cycles);
    end
    $display("final vctl = %.6f", vctl);
    $display("assertion_failures = %0d", assertion_failures);
    $finish;
  end
endmodule
