`timescale 1ps/1fs

// lock and standby checks on the controller pins, closed around mdll_model
module mdll_checks #(
  parameter int LOSS_COUNT_RESET = 4,
  parameter int LATENCY = 4
) (
  input logic        clk,
  input logic        rst_n,
  input logic        reg_we,
  input logic [2:0]  reg_addr,
  input logic [15:0] reg_wdata,
  input logic        en_line,
  input logic        en_pfd,
  input logic        pump_en,
  input logic        bias_en,
  input logic        lock,
  input real         phase_error_ps,
  input int unsigned compare_count,
  input real         window_ps,
  output int unsigned failures
);

  logic enable_q, standby_q;
  int loss_limit;
  int unsigned since_change;
  int unsigned outside;
  int unsigned seen;
  logic lock_q;

  initial begin
    failures = 0;
    enable_q = 0;
    standby_q = 0;
    loss_limit = LOSS_COUNT_RESET;
    since_change = 0;
    outside = 0;
    seen = 0;
    lock_q = 0;
  end

  // control register as written
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_q <= 0;
      standby_q <= 0;
      loss_limit <= LOSS_COUNT_RESET;
      since_change <= 0;
    end else if (reg_we && reg_addr == 3'd0 &&
                 (reg_wdata[0] != enable_q || reg_wdata[1] != standby_q)) begin
      enable_q <= reg_wdata[0];
      standby_q <= reg_wdata[1];
      since_change <= 0;
    end else begin
      if (reg_we && reg_addr == 3'd4) loss_limit <= int'(reg_wdata[7:0]);
      if (since_change < LATENCY) since_change <= since_change + 1;
    end
  end

  // standby and reset
  always @(posedge clk) begin
    if (since_change >= LATENCY) begin
      if (!rst_n || !enable_q || standby_q) begin
        assert (!en_line && !en_pfd && !pump_en && !bias_en) else begin
          failures++;
          $display("mdll_checks: %t line, detector, pump or bias enabled in reset or standby", $realtime);
        end
      end else begin
        assert (bias_en) else begin
          failures++;
          $display("mdll_checks: %t bias off outside reset and standby", $realtime);
        end
      end
    end
  end

  // lock only inside the window
  always @(compare_count) begin
    if (compare_count != seen) begin
      seen = compare_count;
      if (phase_error_ps > window_ps || phase_error_ps < -window_ps) outside++;
      else outside = 0;
    end
  end

  always @(posedge clk) begin
    if (lock && !lock_q) begin
      assert (seen > 0 && outside == 0) else begin
        failures++;
        $display("mdll_checks: %t lock asserted with %.1f ps phase error", $realtime, phase_error_ps);
      end
    end
    if (lock) begin
      assert (outside <= loss_limit + LATENCY) else begin
        failures++;
        $display("mdll_checks: %t lock held over %0d comparisons outside the window", $realtime, outside);
      end
    end
    lock_q <= lock;
  end

endmodule
