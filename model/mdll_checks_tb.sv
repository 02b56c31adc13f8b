`timescale 1ps/1fs

// drives mdll_checks through one legal sequence and one slip of each kind
module mdll_checks_tb;
  logic clk = 0;
  logic rst_n = 0;
  logic reg_we = 0;
  logic [2:0] reg_addr = 0;
  logic [15:0] reg_wdata = 0;
  logic en_line = 0, en_pfd = 0, pump_en = 0, bias_en = 0, lock = 0;
  real phase_error_ps = 0.0;
  int unsigned compare_count = 0;
  int unsigned failures;
  string slip = "none";

  mdll_checks u_checks (
    .clk(clk), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .en_line(en_line), .en_pfd(en_pfd), .pump_en(pump_en), .bias_en(bias_en), .lock(lock),
    .phase_error_ps(phase_error_ps), .compare_count(compare_count), .window_ps(25.0),
    .failures(failures)
  );

  always #1000 clk = !clk;

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic write(logic [2:0] addr, logic [15:0] data);
    @(negedge clk);
    reg_we = 1;
    reg_addr = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 0;
  endtask

  task automatic compare(real error);
    @(negedge clk);
    phase_error_ps = error;
    compare_count++;
  endtask

  initial begin
    void'($value$plusargs("slip=%s", slip));
    cycles(2);
    rst_n = 1;
    write(3'd0, 16'h0001);
    if (slip != "bias_off") bias_en = 1;
    cycles(8);
    en_line = 1;
    en_pfd = 1;
    pump_en = 1;

    // settling, then lock after errors inside the window
    compare(120.0);
    compare(40.0);
    if (slip == "early_lock") lock = 1;
    compare(10.0);
    compare(-3.0);
    lock = 1;
    repeat (3) compare(1.0);
    if (slip == "held_lock") repeat (12) compare(80.0);
    repeat (3) compare(1.0);

    // standby
    write(3'd0, 16'h0003);
    lock = 0;
    cycles(2);
    if (slip != "standby_line") en_line = 0;
    en_pfd = 0;
    pump_en = 0;
    bias_en = 0;
    cycles(10);
    write(3'd0, 16'h0001);
    cycles(1);
    bias_en = 1;
    cycles(10);
    $display("check_failures = %0d", failures);
    $finish;
  end
endmodule
