module mdll_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       start_search,
  input  logic       start_confirm,
  input  logic       confirm_high,
  input  logic [4:0] confirm_code,
  input  logic       awake,
  input  logic [3:0] settle_count,
  input  logic [3:0] sign_wait,
  input  logic       sign,
  output logic       done,
  output logic       found,
  output logic [4:0] code,
  output logic [4:0] low_code,
  output logic [4:0] high_code,
  output logic       pre_lo,
  output logic       pre_hi,
  output logic       line_open,
  output logic       pfd_open,
  output logic       clr
);

  localparam logic [2:0] IDLE      = 3'd0;
  localparam logic [2:0] FIND_LOW  = 3'd1;
  localparam logic [2:0] FIND_HIGH = 3'd2;
  localparam logic [2:0] CHECK_LO  = 3'd3;
  localparam logic [2:0] CHECK_HI  = 3'd4;

  logic [2:0] phase;
  logic [2:0] bit_index;
  logic       pending;
  logic [4:0] step;
  logic [4:0] test_code;
  logic [4:0] high_next;
  logic [4:0] middle;
  logic       read_start;
  logic       read_high;
  logic       single;
  logic       read_done;
  logic       read_late;
  logic       finishing;

  assign step = 5'd1 << bit_index;

  // c_lo: lowest code late at vlo, c_hi: highest code early at vhi
  always_comb begin
    case (phase)
      FIND_LOW:  test_code = low_code + step - 5'd1;
      FIND_HIGH: test_code = high_code + step;
      default:   test_code = code;
    endcase
  end

  assign high_next = read_late ? high_code : high_code + step;
  // rounded up: the delay falls about as 1/vctl, so vmid lies above the middle of a band's
  // log-delay range, and the code that locks nearest vmid is at or above the middle code
  assign middle    = 5'(({1'b0, low_code} + {1'b0, high_next} + 6'd1) >> 1);
  assign finishing = pending && read_done;

  // the outcome is given on the edge of the last reading
  always_comb begin
    done  = 1'b0;
    found = 1'b0;
    if (finishing) begin
      case (phase)
        FIND_HIGH: done = (bit_index == 3'd0) && (low_code > high_next);
        CHECK_LO:  done = !read_late;
        CHECK_HI: begin
          done  = 1'b1;
          found = !read_late;
        end
        default:   done = 1'b0;
      endcase
    end
  end

  assign read_high  = (phase == FIND_HIGH) || (phase == CHECK_HI);
  assign read_start = (phase != IDLE) && !pending && !clear && !start_search && !start_confirm;

  mdll_reading reading (
    .clk          (clk),
    .rst_n        (rst_n),
    .clear        (clear),
    .start        (read_start),
    .at_high      (read_high),
    .short_wait   (single),
    .awake        (awake),
    .settle_count (settle_count),
    .sign_wait    (sign_wait),
    .sign         (sign),
    .done         (read_done),
    .late         (read_late),
    .pre_lo       (pre_lo),
    .pre_hi       (pre_hi),
    .line_open    (line_open),
    .pfd_open     (pfd_open),
    .clr          (clr)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      bit_index <= 3'd4;
      pending   <= 1'b0;
      single    <= 1'b0;
      code      <= 5'd0;
      low_code  <= 5'd0;
      high_code <= 5'd0;
    end else begin
      if (clear) begin
        phase   <= IDLE;
        pending <= 1'b0;
      end else if (start_search) begin
        phase     <= FIND_LOW;
        bit_index <= 3'd4;
        pending   <= 1'b0;
        single    <= 1'b0;
        low_code  <= 5'd0;
        high_code <= 5'd0;
      end else if (start_confirm) begin
        phase   <= confirm_high ? CHECK_HI : CHECK_LO;
        pending <= 1'b0;
        single  <= confirm_high;
        code    <= confirm_code;
      end else if (read_start) begin
        pending <= 1'b1;
        code    <= test_code;
      end else if (finishing) begin
        pending <= 1'b0;
        case (phase)
          FIND_LOW: begin
            if (!read_late)
              low_code <= low_code + step;
            if (bit_index == 3'd0) begin
              phase     <= FIND_HIGH;
              bit_index <= 3'd4;
            end else begin
              bit_index <= bit_index - 3'd1;
            end
          end

          FIND_HIGH: begin
            high_code <= high_next;
            if (bit_index != 3'd0) begin
              bit_index <= bit_index - 3'd1;
            end else if (low_code > high_next) begin
              phase <= IDLE;
            end else begin
              phase <= CHECK_LO;
              code  <= middle;
            end
          end

          CHECK_LO: phase <= read_late ? CHECK_HI : IDLE;

          CHECK_HI: phase <= IDLE;

          default: phase <= IDLE;
        endcase
      end
    end
  end

endmodule
