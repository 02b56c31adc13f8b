module mdll_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sign,
  input  logic        win,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic        en_line,
  output logic        en_pfd,
  output logic        pfd_clr,
  output logic        pump_en,
  output logic        pre_lo,
  output logic        pre_mid,
  output logic        pre_hi,
  output logic        bias_en,
  output logic        lock
);

  logic       reset_n;
  logic       sign_sync;
  logic       win_sync;

  logic       enable;
  logic       standby;
  logic       auto_relock;
  logic       override;
  logic [1:0] acquire_preset;
  logic [4:0] override_band;
  logic       band_written;
  logic [7:0] wake_count;
  logic [7:0] lock_count;
  logic [7:0] loss_count;
  logic [3:0] settle_count;
  logic [3:0] sign_wait;

  logic       search_clear;
  logic       search_start;
  logic       confirm_start;
  logic       confirm_high;
  logic [4:0] confirm_code;
  logic       search_done;
  logic       search_found;
  logic [4:0] search_code;
  logic [4:0] low_code;
  logic [4:0] high_code;
  logic       search_pre_lo;
  logic       search_pre_hi;
  logic       search_line;
  logic       search_pfd;
  logic       search_clr;

  logic       awake;
  logic       track;
  logic       locked;
  logic       lost;
  logic [2:0] state;
  logic       done_flag;
  logic       fail_flag;
  logic       loss_event;
  logic       line_next;
  logic       pfd_next;
  logic       clr_next;

  // asserted at once, released on a clock edge
  mdll_sync reset_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  // sign and win move at detector events, not at clock edges
  mdll_sync sign_sync_flops (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (sign),
    .q     (sign_sync)
  );

  mdll_sync win_sync_flops (
    .clk   (clk),
    .rst_n (reset_n),
    .d     (win),
    .q     (win_sync)
  );

  mdll_regs regs (
    .clk            (clk),
    .rst_n          (reset_n),
    .we             (reg_we),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .rdata          (reg_rdata),
    .enable         (enable),
    .standby        (standby),
    .auto_relock    (auto_relock),
    .override       (override),
    .acquire_preset (acquire_preset),
    .override_band  (override_band),
    .band_written   (band_written),
    .wake_count     (wake_count),
    .lock_count     (lock_count),
    .loss_count     (loss_count),
    .settle_count   (settle_count),
    .sign_wait      (sign_wait),
    .lock           (lock),
    .lost           (loss_event),
    .search_done    (done_flag),
    .search_fail    (fail_flag),
    .state          (state),
    .band           (band),
    .low_code       (low_code),
    .high_code      (high_code)
  );

  mdll_search search (
    .clk           (clk),
    .rst_n         (reset_n),
    .clear         (search_clear),
    .start_search  (search_start),
    .start_confirm (confirm_start),
    .confirm_high  (confirm_high),
    .confirm_code  (confirm_code),
    .awake         (awake),
    .settle_count  (settle_count),
    .sign_wait     (sign_wait),
    .sign          (sign_sync),
    .done          (search_done),
    .found         (search_found),
    .code          (search_code),
    .low_code      (low_code),
    .high_code     (high_code),
    .pre_lo        (search_pre_lo),
    .pre_hi        (search_pre_hi),
    .line_open     (search_line),
    .pfd_open      (search_pfd),
    .clr           (search_clr)
  );

  mdll_lockdet lockdet (
    .clk        (clk),
    .rst_n      (reset_n),
    .run        (track),
    .win        (win_sync),
    .lock_count (lock_count),
    .loss_count (loss_count),
    .locked     (locked),
    .lost       (lost)
  );

  mdll_seq seq (
    .clk            (clk),
    .rst_n          (reset_n),
    .enable         (enable),
    .standby        (standby),
    .auto_relock    (auto_relock),
    .override       (override),
    .acquire_preset (acquire_preset),
    .override_band  (override_band),
    .band_written   (band_written),
    .wake_count     (wake_count),
    .settle_count   (settle_count),
    .search_clear   (search_clear),
    .search_start   (search_start),
    .confirm_start  (confirm_start),
    .confirm_high   (confirm_high),
    .confirm_code   (confirm_code),
    .search_done    (search_done),
    .search_found   (search_found),
    .search_code    (search_code),
    .search_pre_lo  (search_pre_lo),
    .search_pre_hi  (search_pre_hi),
    .search_line    (search_line),
    .search_pfd     (search_pfd),
    .search_clr     (search_clr),
    .awake          (awake),
    .track          (track),
    .locked         (locked),
    .lost           (lost),
    .state          (state),
    .done_flag      (done_flag),
    .fail_flag      (fail_flag),
    .loss_event     (loss_event),
    .line_next      (line_next),
    .pfd_next       (pfd_next),
    .clr_next       (clr_next),
    .band           (band),
    .pump_en        (pump_en),
    .pre_lo         (pre_lo),
    .pre_mid        (pre_mid),
    .pre_hi         (pre_hi),
    .bias_en        (bias_en),
    .lock           (lock)
  );

  mdll_launch launch (
    .clk       (clk),
    .rst_n     (reset_n),
    .line_next (line_next),
    .pfd_next  (pfd_next),
    .clr_next  (clr_next),
    .en_line   (en_line),
    .en_pfd    (en_pfd),
    .pfd_clr   (pfd_clr)
  );

endmodule
