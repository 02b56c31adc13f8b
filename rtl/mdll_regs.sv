module mdll_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [2:0]  addr,
  // no field sits above bit 7
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] rdata,
  output logic        enable,
  output logic        standby,
  output logic        auto_relock,
  output logic        override,
  output logic [1:0]  acquire_preset,
  output logic [4:0]  override_band,
  output logic        band_written,
  output logic [7:0]  wake_count,
  output logic [7:0]  lock_count,
  output logic [7:0]  loss_count,
  output logic [3:0]  settle_count,
  output logic [3:0]  sign_wait,
  input  logic        lock,
  input  logic        lost,
  input  logic        search_done,
  input  logic        search_fail,
  input  logic [2:0]  state,
  input  logic [4:0]  band,
  input  logic [4:0]  low_code,
  input  logic [4:0]  high_code
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] WAKE    = 3'd2;
  localparam logic [2:0] LOCK    = 3'd3;
  localparam logic [2:0] LOSS    = 3'd4;
  localparam logic [2:0] STATUS  = 3'd5;
  localparam logic [2:0] READING = 3'd6;
  localparam logic [2:0] RESULT  = 3'd7;

  logic loss_flag;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      standby        <= 1'b0;
      auto_relock    <= 1'b0;
      override       <= 1'b0;
      acquire_preset <= 2'd0;
      override_band  <= 5'd16;
      wake_count     <= 8'd12;
      lock_count     <= 8'd16;
      loss_count     <= 8'd4;
      settle_count   <= 4'd6;
      sign_wait      <= 4'd10;
      loss_flag      <= 1'b0;
      band_written   <= 1'b0;
    end else begin
      // the sequencer sees the write once the new band is in place
      band_written <= we && (addr == BAND);

      if (we) begin
        case (addr)
          CONTROL: begin
            enable         <= wdata[0];
            standby        <= wdata[1];
            auto_relock    <= wdata[2];
            override       <= wdata[3];
            acquire_preset <= wdata[5:4];
          end
          BAND:    override_band <= wdata[4:0];
          WAKE:    wake_count    <= wdata[7:0];
          LOCK:    lock_count    <= wdata[7:0];
          LOSS:    loss_count    <= wdata[7:0];
          READING: begin
            settle_count <= wdata[3:0];
            sign_wait    <= wdata[7:4];
          end
          default: ;
        endcase
      end

      // a new loss wins over a clear in the same cycle
      if (lost)
        loss_flag <= 1'b1;
      else if (we && addr == STATUS && wdata[1])
        loss_flag <= 1'b0;
    end
  end

  always_comb begin
    rdata = 16'd0;
    case (addr)
      CONTROL: rdata = {10'd0, acquire_preset, override, auto_relock, standby, enable};
      BAND:    rdata = {3'd0, band, 3'd0, override_band};
      WAKE:    rdata = {8'd0, wake_count};
      LOCK:    rdata = {8'd0, lock_count};
      LOSS:    rdata = {8'd0, loss_count};
      STATUS:  rdata = {9'd0, state, search_fail, search_done, loss_flag, lock};
      READING: rdata = {8'd0, sign_wait, settle_count};
      RESULT:  rdata = {3'd0, high_code, 3'd0, low_code};
      default: rdata = 16'd0;
    endcase
  end

endmodule
