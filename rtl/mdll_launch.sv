module mdll_launch (
  input  logic clk,
  input  logic rst_n,
  input  logic line_next,
  input  logic pfd_next,
  input  logic clr_next,
  output logic en_line,
  output logic en_pfd,
  output logic pfd_clr
);

  // The reference gates see the reference itself, so their enables must only
  // move while it is low. An enable raised in the high phase passes a runt edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_line <= 1'b0;
      en_pfd  <= 1'b0;
      pfd_clr <= 1'b1;
    end else begin
      en_line <= line_next;
      en_pfd  <= pfd_next;
      pfd_clr <= clr_next;
    end
  end

endmodule
