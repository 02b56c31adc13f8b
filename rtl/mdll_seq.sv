module mdll_seq #(
  parameter int unsigned ACQUIRE_LIMIT = 200,
  parameter int unsigned ACQUIRE_TRIES = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       auto_relock,
  input  logic       override,
  input  logic [1:0] acquire_preset,
  input  logic [4:0] override_band,
  input  logic       band_written,
  input  logic [7:0] wake_count,
  input  logic [3:0] settle_count,
  output logic       search_clear,
  output logic       search_start,
  output logic       confirm_start,
  output logic       confirm_high,
  output logic [4:0] confirm_code,
  input  logic       search_done,
  input  logic       search_found,
  input  logic [4:0] search_code,
  input  logic       search_pre_lo,
  input  logic       search_pre_hi,
  input  logic       search_line,
  input  logic       search_pfd,
  input  logic       search_clr,
  output logic       awake,
  output logic       track,
  input  logic       locked,
  input  logic       lost,
  output logic [2:0] state,
  output logic       done_flag,
  output logic       fail_flag,
  output logic       loss_event,
  output logic       line_next,
  output logic       pfd_next,
  output logic       clr_next,
  output logic [4:0] band,
  output logic       pump_en,
  output logic       pre_lo,
  output logic       pre_mid,
  output logic       pre_hi,
  output logic       bias_en,
  output logic       lock
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] STANDBY = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  // what the current search state is doing
  localparam logic [1:0] FULL   = 2'd0;
  localparam logic [1:0] KEPT   = 2'd1;
  localparam logic [1:0] FORCED = 2'd2;

  localparam logic [1:0] SETTLE = 2'd0;
  localparam logic [1:0] LINE   = 2'd1;
  localparam logic [1:0] PFD    = 2'd2;
  localparam logic [1:0] TRACK  = 2'd3;

  localparam logic [7:0] LAST_CYCLE = 8'(ACQUIRE_LIMIT - 1);
  localparam logic [1:0] LAST_TRY   = 2'(ACQUIRE_TRIES - 1);

  // the lock detector starts once the first decision has passed the synchroniser
  localparam logic [3:0] TRACK_START = 4'd5;

  logic [1:0] mode, mode_next;
  logic [2:0] state_next;
  logic [4:0] band_kept, band_kept_next;
  logic       valid, valid_next;
  logic       fail_kept, fail_kept_next;
  logic       lock_kept, lock_kept_next;
  logic [1:0] phase, phase_next;
  logic [3:0] step, step_next;
  logic [7:0] cycles, cycles_next;
  logic [1:0] tries, tries_next;
  logic       done_next, fail_next;
  logic       restart;
  logic [7:0] awake_count;
  logic [3:0] settle_min;

  logic [4:0] band_d;
  logic       pump_d, pre_lo_d, pre_mid_d, pre_hi_d, bias_d, lock_d;

  assign settle_min = (settle_count < 4'd3) ? 4'd3 : settle_count;

  // the line opens half a cycle after the count is reached
  assign awake      = bias_en && ({1'b0, awake_count} + 9'd1 >= {1'b0, wake_count});
  assign track      = (state == LOCKED) || (state == ACQUIRE && phase == TRACK && step >= TRACK_START);

  // next state
  always_comb begin
    state_next     = state;
    mode_next      = mode;
    band_kept_next = band_kept;
    valid_next     = valid;
    fail_kept_next = fail_kept;
    lock_kept_next = lock_kept;
    phase_next     = phase;
    step_next      = step;
    cycles_next    = cycles;
    tries_next     = tries;
    done_next      = done_flag;
    fail_next      = fail_flag;
    search_start   = 1'b0;
    confirm_start  = 1'b0;
    confirm_high   = 1'b0;
    confirm_code   = band_kept;
    loss_event     = 1'b0;
    restart        = 1'b0;

    if (!enable) begin
      state_next     = RESET;
      valid_next     = 1'b0;
      fail_kept_next = 1'b0;
    end else if (standby && state != STANDBY) begin
      state_next     = STANDBY;
      fail_kept_next = (state == FAIL);
      lock_kept_next = (state == LOCKED) && locked;
    end else begin
      case (state)
        RESET: begin
          restart    = 1'b1;
          tries_next = 2'd0;
        end

        STANDBY: begin
          if (band_written)
            fail_kept_next = 1'b0;
          if (!standby) begin
            if (fail_kept) begin
              state_next = FAIL;
            end else begin
              restart    = 1'b1;
              tries_next = 2'd0;
            end
          end
        end

        SEARCH: begin
          if (search_done) begin
            if (search_found) begin
              state_next     = ACQUIRE;
              band_kept_next = search_code;
              valid_next     = 1'b1;
              done_next      = 1'b1;
              phase_next     = SETTLE;
              step_next      = 4'd1;
              cycles_next    = 8'd0;
            end else if (mode == KEPT) begin
              valid_next   = 1'b0;
              mode_next    = FULL;
              search_start = 1'b1;
            end else begin
              state_next = FAIL;
              fail_next  = 1'b1;
            end
          end
        end

        ACQUIRE: begin
          cycles_next = cycles + 8'd1;
          case (phase)
            SETTLE: begin
              if (step >= settle_min && awake)
                phase_next = LINE;
              else if (step != 4'hf)
                step_next = step + 4'd1;
            end
            LINE: phase_next = PFD;
            PFD: begin
              phase_next = TRACK;
              step_next  = 4'd3;
            end
            default: begin
              if (step != 4'hf)
                step_next = step + 4'd1;
            end
          endcase

          if (locked) begin
            state_next = LOCKED;
            tries_next = 2'd0;
          end else if (cycles == LAST_CYCLE) begin
            if (mode == FORCED || tries == LAST_TRY) begin
              state_next = FAIL;
              fail_next  = 1'b1;
            end else begin
              tries_next = tries + 2'd1;
              valid_next = 1'b0;
              restart    = 1'b1;
            end
          end
        end

        LOCKED: begin
          if (lost) begin
            loss_event = 1'b1;
            if (auto_relock) begin
              valid_next = 1'b0;
              restart    = 1'b1;
            end
          end
        end

        FAIL: begin
          if (band_written) begin
            valid_next = 1'b0;
            tries_next = 2'd0;
            restart    = 1'b1;
          end
        end

        default: state_next = RESET;
      endcase
    end

    // every search and confirmation starts here
    if (restart) begin
      state_next = SEARCH;
      done_next  = 1'b0;
      fail_next  = 1'b0;
      if (override) begin
        mode_next     = FORCED;
        confirm_start = 1'b1;
        confirm_code  = override_band;
      end else if (valid_next) begin
        // A band that held lock when standby was entered is read once, at vhi, and the
        // reading is taken at its first look to keep the wake within the relock time. A
        // line that has slowed past the band reads late there, and one that has become
        // faster than the band is left to the acquire bound.
        mode_next     = KEPT;
        confirm_start = 1'b1;
        confirm_high  = (state == STANDBY) && lock_kept;
        confirm_code  = band_kept;
      end else begin
        mode_next    = FULL;
        search_start = 1'b1;
      end
    end
  end

  assign search_clear = (state_next != SEARCH);

  // pin levels for each state
  always_comb begin
    band_d    = band_kept;
    line_next = 1'b0;
    pfd_next  = 1'b0;
    clr_next  = 1'b1;
    pump_d    = 1'b0;
    pre_lo_d  = 1'b0;
    pre_mid_d = 1'b0;
    pre_hi_d  = 1'b0;
    bias_d    = 1'b1;
    lock_d    = 1'b0;

    case (state)
      RESET: begin
        band_d = override_band;
        bias_d = 1'b0;
      end

      STANDBY: bias_d = 1'b0;

      SEARCH: begin
        band_d    = search_code;
        line_next = search_line;
        pfd_next  = search_pfd;
        clr_next  = search_clr;
        pre_lo_d  = search_pre_lo;
        pre_hi_d  = search_pre_hi;
      end

      ACQUIRE: begin
        if (phase == SETTLE) begin
          pre_lo_d  = (acquire_preset == 2'd1);
          pre_hi_d  = (acquire_preset == 2'd2);
          pre_mid_d = !pre_lo_d && !pre_hi_d;
        end else begin
          line_next = 1'b1;
          pfd_next  = (phase != LINE);
          clr_next  = 1'b0;
          pump_d    = 1'b1;
        end
      end

      LOCKED: begin
        line_next = 1'b1;
        pfd_next  = 1'b1;
        clr_next  = 1'b0;
        pump_d    = 1'b1;
        lock_d    = locked;
      end

      FAIL: pre_mid_d = 1'b1;

      default: bias_d = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= RESET;
      mode        <= FULL;
      band_kept   <= 5'd0;
      valid       <= 1'b0;
      fail_kept   <= 1'b0;
      lock_kept   <= 1'b0;
      phase       <= SETTLE;
      step        <= 4'd0;
      cycles      <= 8'd0;
      tries       <= 2'd0;
      done_flag   <= 1'b0;
      fail_flag   <= 1'b0;
      awake_count <= 8'd0;
      band        <= 5'd0;
      pump_en     <= 1'b0;
      pre_lo      <= 1'b0;
      pre_mid     <= 1'b0;
      pre_hi      <= 1'b0;
      bias_en     <= 1'b0;
      lock        <= 1'b0;
    end else begin
      state     <= state_next;
      mode      <= mode_next;
      band_kept <= band_kept_next;
      valid     <= valid_next;
      fail_kept <= fail_kept_next;
      lock_kept <= lock_kept_next;
      phase     <= phase_next;
      step      <= step_next;
      cycles    <= cycles_next;
      tries     <= tries_next;
      done_flag <= done_next;
      fail_flag <= fail_next;

      if (!bias_en)
        awake_count <= 8'd0;
      else if (awake_count != 8'hff)
        awake_count <= awake_count + 8'd1;

      band    <= band_d;
      pump_en <= pump_d;
      pre_lo  <= pre_lo_d;
      pre_mid <= pre_mid_d;
      pre_hi  <= pre_hi_d;
      bias_en <= bias_d;
      lock    <= lock_d;
    end
  end

endmodule
