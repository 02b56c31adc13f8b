`timescale 1ps/1fs

// model bench and loop scenarios: controller and model driven through the registers
module mdll_tb;
  logic ref_pin = 0;
  logic rst_n = 0;
  logic reg_we = 0;
  logic [2:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  real delay_scale = 1.0;
  logic ref_clk, lock;
  logic [4:0] band;
  real vctl, phase_error_ps;
  int unsigned compare_count, assertion_failures;

  real period_ps = 2000.0;
  real step_period_ps = 0.0;
  string scenario = "relock";
  int code = -1;
  int preset = 0;
  int wake = -1;
  int lock_count = -1;
  int loss_count = -1;
  int lock_limit = 1500;
  int hold_cycles = 40;
  int standby_cycles = 30;
  int run_cycles = 150;
  real kick_fc = 0.0;
  bit locked;

  mdll_top u_top (
    .\ref (ref_pin), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata), .delay_scale(delay_scale), .ref_clk(ref_clk), .band(band), .lock(lock),
    .vctl(vctl), .phase_error_ps(phase_error_ps), .compare_count(compare_count),
    .assertion_failures(assertion_failures)
  );

  // reference at 40% duty, period read every cycle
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
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write(logic [2:0] addr, logic [15:0] data);
    @(negedge ref_clk);
    reg_we = 1;
    reg_addr = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    $display("write %0d = 0x%04h at %.3f ps", addr, data, $realtime);
    #1;
    reg_we = 0;
  endtask

  task automatic wait_lock();
    int count = 0;
    while (!lock && count < lock_limit) begin
      cycles(1);
      count++;
    end
    locked = lock;
    if (!locked) $display("lock_timeout = %0d", count);
    else $display("lock_ps = %.3f", $realtime);
  endtask

  logic [15:0] control;

  initial begin
    void'($value$plusargs("scenario=%s", scenario));
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("step_period_ps=%f", step_period_ps));
    void'($value$plusargs("band=%d", code));
    void'($value$plusargs("preset=%d", preset));
    void'($value$plusargs("wake=%d", wake));
    void'($value$plusargs("lock_count=%d", lock_count));
    void'($value$plusargs("loss_count=%d", loss_count));
    void'($value$plusargs("lock_limit=%d", lock_limit));
    void'($value$plusargs("hold=%d", hold_cycles));
    void'($value$plusargs("standby=%d", standby_cycles));
    void'($value$plusargs("run=%d", run_cycles));
    void'($value$plusargs("delay_scale=%f", delay_scale));
    void'($value$plusargs("kick_fc=%f", kick_fc));

    cycles(4);
    rst_n = 1;
    cycles(2);
    if (wake >= 0) write(3'd2, 16'(wake));
    if (lock_count >= 0) write(3'd3, 16'(lock_count));
    if (loss_count >= 0) write(3'd4, 16'(loss_count));
    control = 16'h0001;
    if (code >= 0) begin
      write(3'd1, 16'(code));
      control[3] = 1;
    end
    control[5:4] = 2'(preset);
    write(3'd0, control);
    $display("start_ps = %.3f", $realtime);

    if (scenario == "relock") begin
      wait_lock();
      if (locked) begin
        cycles(hold_cycles);
        control[1] = 1;
        write(3'd0, control);
        cycles(standby_cycles);
        control[1] = 0;
        write(3'd0, control);
        $display("wake_ps = %.3f", $realtime);
        cycles(run_cycles);
      end
    end else if (scenario == "settle") begin
      cycles(run_cycles);
    end else if (scenario == "step") begin
      wait_lock();
      if (locked) begin
        cycles(hold_cycles);
        @(negedge ref_pin);
        period_ps = step_period_ps;
        $display("step_ps = %.3f", $realtime);
        cycles(run_cycles);
      end
    end else if (scenario == "kick") begin
      // charge drawn from vctl in mid-cycle after the hold; a run with kick_fc = 0 is its twin
      wait_lock();
      if (locked) begin
        cycles(hold_cycles);
        @(posedge ref_pin);
        #(period_ps / 2);
        u_top.u_model.draw_charge(kick_fc);
        $display("kick_ps = %.3f", $realtime);
        cycles(run_cycles);
      end
    end else begin
      $fatal(1, "mdll_tb: unknown scenario %s", scenario);
    end

    $display("band_code = %0d", band);
    $display("lock = %0d", lock);
    $display("compares = %0d", compare_count);
    $display("assertion_failures = %0d", assertion_failures);
    $finish;
  end
endmodule
