module mdll_lockdet (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       win,
  input  logic [7:0] lock_count,
  input  logic [7:0] loss_count,
  output logic       locked,
  output logic       lost
);

  logic [7:0] streak;
  logic [7:0] target;

  // a count of zero behaves as one
  always_comb begin
    target = locked ? loss_count : lock_count;
    if (target == 8'd0)
      target = 8'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      lost   <= 1'b0;
      streak <= 8'd0;
    end else begin
      lost <= 1'b0;
      if (!run) begin
        locked <= 1'b0;
        streak <= 8'd0;
      end else if (win == locked) begin
        streak <= 8'd0;
      end else if (streak + 8'd1 >= target) begin
        locked <= !locked;
        lost   <= locked;
        streak <= 8'd0;
      end else begin
        streak <= streak + 8'd1;
      end
    end
  end

endmodule
