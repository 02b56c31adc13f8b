module mdll_reading (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start,
  input  logic       at_high,
  input  logic       short_wait,
  input  logic       awake,
  input  logic [3:0] settle_count,
  input  logic [3:0] sign_wait,
  input  logic       sign,
  output logic       done,
  output logic       late,
  output logic       pre_lo,
  output logic       pre_hi,
  output logic       line_open,
  output logic       pfd_open,
  output logic       clr
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] LINE   = 3'd2;
  localparam logic [2:0] PFD    = 3'd3;
  localparam logic [2:0] WAIT   = 3'd4;

  // counted from the line opening: the replica edge passes on the second clock,
  // and the synchroniser adds two more
  localparam logic [3:0] FIRST_LOOK = 4'd5;

  logic [2:0] phase;
  logic [3:0] count;
  logic       high;
  logic       quick;
  logic       active;
  logic       held;
  logic [3:0] settle_min;
  logic [3:0] wait_min;
  logic       finish;

  // the line needs three closed cycles to empty
  assign settle_min = (settle_count < 4'd3) ? 4'd3 : settle_count;
  assign wait_min   = (sign_wait < FIRST_LOOK) ? FIRST_LOOK : sign_wait;

  assign pre_lo    = active && !high;
  assign pre_hi    = active && high;
  assign line_open = (phase == LINE);
  assign pfd_open  = (phase == PFD);
  assign clr       = (phase == IDLE) || (phase == SETTLE);

  // An early reading is decided at the replica edge, while a late one may wait for
  // a line edge several periods later. A late value or a changed value at the
  // first look is therefore final, and only an unchanged early value waits for
  // the full sign wait. A short reading takes every value at the first look.
  assign finish = (phase == WAIT) && ((count == FIRST_LOOK && (quick || sign || sign != held)) || count == wait_min);
  assign done   = finish;
  assign late   = sign;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= IDLE;
      count  <= 4'd0;
      high   <= 1'b0;
      quick  <= 1'b0;
      active <= 1'b0;
      held   <= 1'b0;
    end else begin
      if (clear) begin
        phase  <= IDLE;
        count  <= 4'd0;
        active <= 1'b0;
      end else begin
        case (phase)
          IDLE: begin
            if (start) begin
              phase  <= SETTLE;
              count  <= 4'd1;
              high   <= at_high;
              quick  <= short_wait;
              active <= 1'b1;
            end
          end

          SETTLE: begin
            if (count >= settle_min && awake) begin
              phase  <= LINE;
              held  <= sign;
            end else if (count != 4'hf) begin
              count <= count + 4'd1;
            end
          end

          LINE: phase <= PFD;

          PFD: begin
            phase <= WAIT;
            count <= 4'd3;
          end

          WAIT: begin
            if (finish)
              phase <= IDLE;
            count <= count + 4'd1;
          end

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
