`timescale 1ps/1fs

module logic_tb;

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] SEARCH  = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] LOCKED  = 3'd3;
  localparam logic [2:0] STANDBY = 3'd4;
  localparam logic [2:0] FAIL    = 3'd5;

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] BAND    = 3'd1;
  localparam logic [2:0] WAKE    = 3'd2;
  localparam logic [2:0] LOCK    = 3'd3;
  localparam logic [2:0] LOSS    = 3'd4;
  localparam logic [2:0] STATUS  = 3'd5;
  localparam logic [2:0] READING = 3'd6;
  localparam logic [2:0] RESULT  = 3'd7;

  localparam int ACQUIRE_LIMIT = 200;
  localparam int SEARCH_LIMIT  = 1500;
  // wake count, one reading at vhi and the acquire settle, which leaves 24 cycles of the relock
  // time of 50 for settling
  localparam int WAKE_PUMP_LIMIT = 26;

  logic        ref_pin;
  logic        rst_n;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  real         delay_scale;

  logic        clk;
  logic        sign, win;
  logic [4:0]  band;
  logic        en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en, lock;
  real         vctl, phase_error_ps;
  int unsigned compare_count, model_failures;

  string       case_name;
  real         period_ps;
  real         duty;
  int          max_cycles;
  int          checks;
  int          failures;
  bit          released;

  mdll_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .sign      (sign),
    .win       (win),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .en_line   (en_line),
    .en_pfd    (en_pfd),
    .pfd_clr   (pfd_clr),
    .pump_en   (pump_en),
    .pre_lo    (pre_lo),
    .pre_mid   (pre_mid),
    .pre_hi    (pre_hi),
    .bias_en   (bias_en),
    .lock      (lock)
  );

  mdll_model model (
    .\ref               (ref_pin),
    .en_line            (en_line),
    .en_pfd             (en_pfd),
    .clr                (pfd_clr),
    .pump_en            (pump_en),
    .pre_lo             (pre_lo),
    .pre_mid            (pre_mid),
    .pre_hi             (pre_hi),
    .bias_en            (bias_en),
    .band               (band),
    .delay_scale        (delay_scale),
    .ref_clk            (clk),
    .sign               (sign),
    .win                (win),
    .vctl               (vctl),
    .phase_error_ps     (phase_error_ps),
    .compare_count      (compare_count),
    .assertion_failures (model_failures)
  );

  // the model's own lock and standby assertions on the controller pins
  int unsigned pin_failures;

  mdll_checks pin_checks (
    .clk            (clk),
    .rst_n          (rst_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .en_line        (en_line),
    .en_pfd         (en_pfd),
    .pump_en        (pump_en),
    .bias_en        (bias_en),
    .lock           (lock),
    .phase_error_ps (phase_error_ps),
    .compare_count  (compare_count),
    .window_ps      (model.retime_window_ps),
    .failures       (pin_failures)
  );

  // checks

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok)
      failures++;
    $display("check %s %s %s", case_name, ok ? "pass" : "FAIL", what);
  endtask

  // reference

  initial begin
    ref_pin = 1'b0;
    if (!$value$plusargs("period_ps=%f", period_ps))
      period_ps = 2000.0;
    if (!$value$plusargs("duty=%f", duty))
      duty = 0.4;
    #(period_ps / 2.0);
    forever begin
      ref_pin = 1'b1;
      #(duty * period_ps);
      ref_pin = 1'b0;
      #((1.0 - duty) * period_ps);
    end
  end

  // pin monitors

  int launch_changes, launch_high;
  int preset_many, preset_with_pump, unknown_pins, bias_wrong;
  int bias_cycles, wake_short, wake_checked;
  int acquire_run, acquire_max, acquire_entries;
  logic [2:0] state_seen;
  int cycle_count;

  initial begin
    launch_changes   = 0;
    launch_high      = 0;
    preset_many      = 0;
    preset_with_pump = 0;
    unknown_pins     = 0;
    bias_wrong       = 0;
    bias_cycles      = 0;
    wake_short       = 0;
    wake_checked     = 0;
    acquire_run      = 0;
    acquire_max      = 0;
    acquire_entries  = 0;
    state_seen       = RESET;
    cycle_count      = 0;
  end

  always @(dut.state) begin
    if (released)
      $display("note %s state %0d at cycle %0d", case_name, dut.state, cycle_count);
  end

  // the reference gates must only see their enables move in the low phase
  always @(en_line or en_pfd) begin
    if (released) begin
      launch_changes++;
      if (clk !== 1'b0) begin
        launch_high++;
        $display("note %s enable moved with clk high at %.1f ps", case_name, $realtime);
      end
    end
  end

  // vctl is released when the pump connects, because no preset is ever high with the pump on
  always @(posedge en_line or posedge pump_en) begin
    if (released) begin
      wake_checked++;
      if (bias_cycles < int'(dut.wake_count)) begin
        wake_short++;
        $display("note %s line opened or pump connected %0d cycles after bias_en", case_name, bias_cycles);
      end
    end
  end

  always @(posedge clk) begin
    cycle_count++;
    if (bias_en !== 1'b1)
      bias_cycles = 0;
    else
      bias_cycles++;

    if (dut.state == ACQUIRE) begin
      if (acquire_run == 0)
        acquire_entries++;
      acquire_run++;
      if (acquire_run > acquire_max)
        acquire_max = acquire_run;
      assert (acquire_run <= ACQUIRE_LIMIT)
        else $display("note %s acquire outlasts %0d cycles", case_name, ACQUIRE_LIMIT);
    end else begin
      acquire_run = 0;
    end
  end

  always @(negedge clk) begin
    if (released) begin
      if (int'(pre_lo) + int'(pre_mid) + int'(pre_hi) > 1)
        preset_many++;
      if (pump_en && (pre_lo || pre_mid || pre_hi))
        preset_with_pump++;
      if ($isunknown({band, en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en, lock, reg_rdata}))
        unknown_pins++;

      // bias_en follows the state one clock later
      if (bias_en !== !(state_seen == RESET || state_seen == STANDBY)) begin
        bias_wrong++;
        $display("note %s bias_en %b in state %0d at %.1f ps", case_name, bias_en, state_seen, $realtime);
      end

      state_seen = dut.state;
    end
  end

  // every one-shot reading against the sign of the model's first comparison

  int  readings, readings_wrong, readings_pending;
  bit  reading_armed, reading_seen, reading_truth;
  real reading_error_ps;

  initial begin
    readings           = 0;
    readings_wrong     = 0;
    readings_pending   = 0;
    reading_armed      = 1'b0;
    reading_seen       = 1'b0;
    reading_truth      = 1'b0;
  end

  always @(negedge clk) begin
    if (dut.search.reading.line_open && !reading_armed) begin
      reading_armed = 1'b1;
      reading_seen  = 1'b0;
    end
    if (dut.search.reading.done) begin
      readings++;
      // a line edge still on its way this long after the replica edge is late
      if (!reading_seen) begin
        reading_truth    = 1'b1;
        reading_error_ps = 0.0;
        readings_pending++;
      end
      if (dut.search.reading.late !== reading_truth) begin
        readings_wrong++;
        $display("note %s code %0d read %s with %.1f ps%s", case_name, dut.search.code,
                 dut.search.reading.late ? "late" : "early", reading_error_ps,
                 reading_seen ? "" : " and the line edge still on its way");
      end
      reading_armed = 1'b0;
    end
  end

  always @(compare_count) begin
    if (reading_armed && !reading_seen) begin
      reading_seen     = 1'b1;
      reading_truth    = (phase_error_ps > 0.0);
      reading_error_ps = phase_error_ps;
    end
  end

  // last comparison outside 5 ps with the pump on
  int settle_from, settled_at;

  initial begin
    settle_from = 1 << 30;
    settled_at  = 0;
  end

  always @(compare_count) begin
    if (cycle_count >= settle_from && pump_en && (phase_error_ps > 5.0 || phase_error_ps < -5.0))
      settled_at = cycle_count + 1;
  end

  // model truth

  // settled line delay at a control voltage, through the model's own bias and line equations
  function automatic real line_ps(input int code, input real volts);
    return model.line_delay_ps(code, model.target_ua(volts)) * delay_scale;
  endfunction

  function automatic bit holds(input int code);
    return line_ps(code, model.vhi) < period_ps && line_ps(code, model.vlo) > period_ps;
  endfunction

  function automatic int true_low();
    for (int code = 0; code < 32; code++)
      if (line_ps(code, model.vlo) > period_ps)
        return code;
    return 32;
  endfunction

  // the slowest band that holds T with 2% to spare at vhi, so that a reading made while the
  // bias still follows a preset step reads it as the settled line would
  function automatic int slow_band();
    for (int code = 31; code >= 0; code--)
      if (holds(code) && line_ps(code, model.vhi) < 0.98 * period_ps)
        return code;
    return -1;
  endfunction

  function automatic int true_high();
    for (int code = 31; code >= 0; code--)
      if (line_ps(code, model.vhi) < period_ps)
        return code;
    return -1;
  endfunction

  function automatic bit ordered();
    for (int code = 1; code < 32; code++)
      if (line_ps(code, model.vlo) < line_ps(code - 1, model.vlo) ||
          line_ps(code, model.vhi) < line_ps(code - 1, model.vhi))
        return 1'b0;
    return 1'b1;
  endfunction

  // bus and waits

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic write_reg(input logic [2:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] address, output logic [15:0] data);
    @(negedge clk);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit, output int waited);
    waited = 0;
    while (dut.state != state && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #1;
    if (dut.state != state)
      waited = -1;
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (lock !== 1'b1 && waited < limit) begin
      @(posedge clk);
      waited++;
    end
    #1;
    if (lock !== 1'b1)
      waited = -1;
  endtask

  task automatic wait_readings(input int count, input int limit);
    int start;
    int waited;
    start  = readings;
    waited = 0;
    while (readings < start + count && waited < limit) begin
      @(posedge clk);
      waited++;
    end
  endtask

  task automatic status(output logic [2:0] state, output bit locked, output bit lost, output bit done,
                        output bit failed);
    logic [15:0] data;
    read_reg(STATUS, data);
    locked = data[0];
    lost   = data[1];
    done   = data[2];
    failed = data[3];
    state  = data[6:4];
  endtask

  task automatic control(input bit enable, input bit standby, input bit auto_relock, input bit override,
                         input logic [1:0] preset);
    write_reg(CONTROL, {10'd0, preset, override, auto_relock, standby, enable});
  endtask

  // pieces shared by the cases

  logic [15:0] control_word;

  task automatic set_control(input int bit_index, input bit value);
    control_word[bit_index] = value;
    write_reg(CONTROL, control_word);
  endtask

  // search to lock, with every figure the search leaves in the registers
  task automatic search_to_lock(input string label, output int found_band);
    logic [15:0] data;
    logic [2:0] state;
    bit locked, lost, done, failed;
    int waited, low, high;

    wait_state(ACQUIRE, SEARCH_LIMIT, waited);
    check(waited >= 0, $sformatf("%s search ends in acquire (%0d cycles)", label, waited));
    status(state, locked, lost, done, failed);
    check(done && !failed, $sformatf("%s search_done set, search_fail clear", label));

    read_reg(RESULT, data);
    low  = int'(data[4:0]);
    high = int'(data[12:8]);
    read_reg(BAND, data);
    found_band = int'(data[12:8]);
    // with a code step the wrong way the bounds may land a code or two off, and only the band must hold
    if (ordered())
      check(low == true_low() && high == true_high(),
            $sformatf("%s c_lo %0d and c_hi %0d as the model gives (%0d, %0d)", label, low, high,
                      true_low(), true_high()));
    else
      $display("note %s c_lo %0d and c_hi %0d, first late code %0d, last early code %0d", case_name, low, high,
               true_low(), true_high());
    check(found_band == (low + high + 1) / 2, $sformatf("%s band %0d is the middle code, rounded up", label,
                                                        found_band));
    check(holds(found_band), $sformatf("%s band %0d holds T: D(vhi) %.1f ps, D(vlo) %.1f ps, T %.1f ps",
                                       label, found_band, line_ps(found_band, model.vhi),
                                       line_ps(found_band, model.vlo), period_ps));

    wait_lock(ACQUIRE_LIMIT, waited);
    check(waited >= 0, $sformatf("%s lock within the acquire bound (%0d cycles)", label, waited));
    status(state, locked, lost, done, failed);
    check(state == LOCKED && locked, $sformatf("%s status reads locked (state %0d, lock %b)", label, state, locked));
    check(phase_error_ps < model.retime_window_ps && phase_error_ps > -model.retime_window_ps,
          $sformatf("%s phase error %.2f ps inside the window at lock", label, phase_error_ps));
  endtask

  task automatic hold_lock(input string label, input int count);
    int dropped;
    dropped = 0;
    repeat (count) begin
      @(posedge clk);
      if (lock !== 1'b1)
        dropped++;
    end
    check(dropped == 0, $sformatf("%s lock held for %0d cycles (%0d without)", label, count, dropped));
  endtask

  task automatic expect_standby(input string label);
    cycles(4);
    #1;
    check(dut.state == STANDBY && !bias_en && !en_line && !en_pfd && !pump_en && pfd_clr && !lock,
          $sformatf("%s standby: state %0d bias_en %b en_line %b en_pfd %b pump_en %b pfd_clr %b", label,
                    dut.state, bias_en, en_line, en_pfd, pump_en, pfd_clr));
  endtask

  // cases

  task automatic case_search();
    int found;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    search_to_lock("search", found);
    hold_lock("search", 100);
  endtask

  task automatic case_probe();
    bit sane;
    sane = 1'b1;
    for (int code = 0; code < 32; code++) begin
      $display("probe code=%0d dlo_ps=%.3f dhi_ps=%.3f", code, line_ps(code, model.vlo), line_ps(code, model.vhi));
      if (!(line_ps(code, model.vlo) > line_ps(code, model.vhi) && line_ps(code, model.vhi) > 0.0))
        sane = 1'b0;
    end
    $display("probe period_ps=%.3f c_lo=%0d c_hi=%0d", period_ps, true_low(), true_high());
    check(sane, "every code is slower at vlo than at vhi");
  endtask

  // the kept band is confirmed on wake, and searched again when the line has drifted
  task automatic drift_wake(input bit edge_band);
    int found, waited, kept_mode, after, readings_before;
    bit kept_holds;
    logic [15:0] data;
    if (edge_band) begin
      // keep a slow band that holds T, so that a slower line moves T out of it
      write_reg(BAND, 16'(slow_band()));
      control_word = 16'h0009;
      write_reg(CONTROL, control_word);
      wait_lock(SEARCH_LIMIT, waited);
      check(waited >= 0, $sformatf("override band %0d locks", slow_band()));
      read_reg(BAND, data);
      found = int'(data[12:8]);
      set_control(3, 1'b0);
    end else begin
      control_word = 16'h0001;
      write_reg(CONTROL, control_word);
      search_to_lock("first", found);
    end
    hold_lock("first", 20);

    set_control(1, 1'b1);
    expect_standby("drift");
    check(band == 5'(found), $sformatf("band %0d kept in standby", band));
    delay_scale = 1.10;
    kept_holds = holds(found);
    $display("note %s band %0d at scale 1.10: D(vhi) %.1f ps, D(vlo) %.1f ps, T %.1f ps", case_name, found,
             line_ps(found, model.vhi), line_ps(found, model.vlo), period_ps);
    if (edge_band)
      check(!kept_holds, "the kept band no longer holds T at scale 1.10");
    cycles(30);

    readings_before = readings;
    set_control(1, 1'b0);
    cycles(2);
    kept_mode = int'(dut.seq.mode);
    check(dut.state == SEARCH && kept_mode == 1 && dut.search.phase == 3'd4,
          $sformatf("wake reads the locked band at vhi (state %0d, mode %0d, phase %0d)", dut.state, kept_mode,
                    dut.search.phase));
    if (kept_holds) begin
      wait_state(ACQUIRE, SEARCH_LIMIT, waited);
      check(waited >= 0 && readings - readings_before == 1, "the kept band still holds T and is confirmed");
      wait_lock(ACQUIRE_LIMIT, waited);
      check(waited >= 0 && band == 5'(found), $sformatf("band %0d locks again", found));
    end else begin
      waited = 0;
      while (dut.seq.mode == 2'd1 && waited < 200) begin
        @(posedge clk);
        waited++;
      end
      #1;
      check(dut.state == SEARCH && dut.seq.mode == 2'd0,
            $sformatf("failed confirmation starts a full search (state %0d, mode %0d)", dut.state, dut.seq.mode));
      search_to_lock("drifted", after);
      check(after != found, $sformatf("a new band %0d replaces band %0d", after, found));
    end
  endtask

  // a band locked at standby is read at vhi alone on the wake, and the pump starts within the bound
  task automatic case_standby_locked();
    int found, waited, start, relock, readings_before, pump_at;
    logic [15:0] data;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    search_to_lock("first", found);
    hold_lock("first", 20);

    set_control(1, 1'b1);
    expect_standby("locked");
    cycles(30);
    readings_before = readings;
    set_control(1, 1'b0);
    start = cycle_count;
    settle_from = cycle_count;
    pump_at = -1;
    fork
      begin
        wait (pump_en === 1'b1);
        pump_at = cycle_count - start;
      end
    join_none
    wait_lock(SEARCH_LIMIT, waited);
    relock = cycle_count - start;
    cycles(40);
    $display("note %s phase error inside 5 ps from %0d cycles after the wake write", case_name,
             settled_at - start);
    check(pump_at >= int'(dut.wake_count) && pump_at <= WAKE_PUMP_LIMIT,
          $sformatf("pump connects %0d cycles after the wake write (%0d to %0d)", pump_at, dut.wake_count,
                    WAKE_PUMP_LIMIT));
    check(readings - readings_before == 1 && readings_wrong == 0,
          $sformatf("one reading confirms the locked band on the wake (%0d)", readings - readings_before));
    check(waited >= 0, $sformatf("relock after confirming the kept band, %0d cycles", relock));
    $display("note %s relock %0d cycles from the wake write", case_name, relock);
    read_reg(BAND, data);
    check(int'(data[12:8]) == found, $sformatf("band %0d kept through standby", found));
    hold_lock("relocked", 50);
  endtask

  task automatic case_standby_search();
    int found, waited, paused_at;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_readings(3, SEARCH_LIMIT);
    paused_at = readings;
    check(dut.state == SEARCH && paused_at >= 3, $sformatf("search under way after %0d readings", paused_at));
    set_control(1, 1'b1);
    expect_standby("search");
    cycles(40);
    check(dut.state == STANDBY && readings == paused_at, "no reading while in standby");

    set_control(1, 1'b0);
    cycles(3);
    #1;
    check(dut.search.phase == 3'd1 && dut.search.bit_index == 3'd4 && dut.search.code == 5'd15,
          $sformatf("search starts again at code 15 (phase %0d, code %0d)", dut.search.phase, dut.search.code));
    search_to_lock("woken", found);
    check(readings - paused_at >= 12, $sformatf("a whole search after the wake (%0d readings)", readings - paused_at));
  endtask

  task automatic case_standby_acquire();
    int found, waited, readings_before;
    logic [15:0] data;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_state(ACQUIRE, SEARCH_LIMIT, waited);
    check(waited >= 0, "search ends in acquire");
    read_reg(BAND, data);
    found = int'(data[12:8]);
    cycles(12);
    check(dut.state == ACQUIRE && pump_en && !lock, "acquire under way with the pump on");
    set_control(1, 1'b1);
    expect_standby("acquire");
    cycles(40);
    readings_before = readings;
    set_control(1, 1'b0);
    wait_state(ACQUIRE, SEARCH_LIMIT, waited);
    check(waited >= 0 && readings - readings_before == 2,
          $sformatf("wake confirms the kept band with two readings (%0d)", readings - readings_before));
    read_reg(BAND, data);
    check(int'(data[12:8]) == found, $sformatf("band %0d kept", found));
    wait_lock(ACQUIRE_LIMIT, waited);
    check(waited >= 0, "lock after the wake");
  endtask

  // lock on the slowest band that holds T, then let the search keep it as if it had found it
  task automatic lock_slowest(input bit auto_relock, output int found);
    int waited;
    found = slow_band();
    write_reg(BAND, 16'(found));
    control_word = {12'd0, 1'b1, auto_relock, 2'b01};
    write_reg(CONTROL, control_word);
    wait_lock(SEARCH_LIMIT, waited);
    check(waited >= 0 && band == 5'(found), $sformatf("band %0d locks", found));
    set_control(3, 1'b0);
    hold_lock("first", 20);
  endtask

  // slow the line until the band can't reach T even with vctl at the supply, while a faster band still can
  task automatic drift_past(input int found);
    bit other;
    delay_scale = 1.05 * period_ps / line_ps(found, model.vdd) * delay_scale;
    other = 1'b0;
    for (int code = 0; code < 32; code++)
      if (holds(code))
        other = 1'b1;
    $display("note %s delay scale %.3f", case_name, delay_scale);
    check(other && !holds(found), "after the drift another band holds T and the kept one can't");
  endtask

  // a drift past the band: lock falls, the loss is flagged, and auto relock searches again
  task automatic case_loss_relock();
    int found, after, waited;
    logic [2:0] state;
    bit locked, lost, done, failed;
    lock_slowest(1'b1, found);
    status(state, locked, lost, done, failed);
    check(!lost, "no loss flagged in lock");

    drift_past(found);
    wait_state(SEARCH, 400, waited);
    check(waited >= 0, $sformatf("loss of lock starts a search (%0d cycles)", waited));
    status(state, locked, lost, done, failed);
    check(lost && !locked, "loss of lock flagged, lock low");
    search_to_lock("relocked", after);
    check(after != found, $sformatf("new band %0d after the drift (was %0d)", after, found));
    status(state, locked, lost, done, failed);
    check(lost, "loss flag stays set after relock");
    write_reg(STATUS, 16'h0000);
    status(state, locked, lost, done, failed);
    check(lost, "writing 0 leaves the loss flag");
    write_reg(STATUS, 16'h0002);
    status(state, locked, lost, done, failed);
    check(!lost && locked, "writing 1 clears the loss flag");
  endtask

  task automatic case_loss_hold();
    int found, waited, searched;
    logic [2:0] state;
    bit locked, lost, done, failed;
    lock_slowest(1'b0, found);

    drift_past(found);
    waited = 0;
    while (lock === 1'b1 && waited < 400) begin
      @(posedge clk);
      waited++;
    end
    check(lock === 1'b0, $sformatf("lock falls after the drift (%0d cycles)", waited));
    searched = 0;
    repeat (300) begin
      @(posedge clk);
      if (dut.state != LOCKED)
        searched++;
    end
    status(state, locked, lost, done, failed);
    check(lost && !locked && state == LOCKED && searched == 0,
          $sformatf("without auto relock the loop tracks on (state %0d, loss %b)", state, lost));

    delay_scale = 1.0;
    wait_lock(400, waited);
    check(waited >= 0, "lock returns when the line does");
    status(state, locked, lost, done, failed);
    check(lost, "loss flag still set");
  endtask

  // a band whose range holds 2T reads late at vhi, so it never reaches acquire
  task automatic case_override_2t();
    int code, best, waited, good, entries;
    real ratio, best_ratio;
    logic [2:0] state;
    bit locked, lost, done, failed;

    // of the bands that can settle at 2T, the one nearest it at vmid
    best = -1;
    best_ratio = 1.0e9;
    for (code = 0; code < 32; code++) begin
      if (line_ps(code, model.vhi) > 2.0 * period_ps || line_ps(code, model.vlo) < 2.0 * period_ps)
        continue;
      ratio = line_ps(code, model.vmid) / (2.0 * period_ps);
      if ((ratio > 1.0 ? ratio : 1.0 / ratio) < best_ratio) begin
        best_ratio = ratio > 1.0 ? ratio : 1.0 / ratio;
        best = code;
      end
    end
    check(best >= 0, "a band holds 2T between vhi and vlo");
    if (best < 0)
      best = 31;
    $display("note %s band %0d: D(vhi) %.1f, D(vmid) %.1f, D(vlo) %.1f ps against 2T %.1f ps", case_name,
             best, line_ps(best, model.vhi), line_ps(best, model.vmid), line_ps(best, model.vlo),
             2.0 * period_ps);

    write_reg(BAND, 16'(best));
    control_word = 16'h0009;
    write_reg(CONTROL, control_word);
    wait_state(FAIL, SEARCH_LIMIT, waited);
    check(waited >= 0, $sformatf("override ends in fail (%0d cycles)", waited));
    status(state, locked, lost, done, failed);
    check(failed && !done && !locked, "search_fail set for the override");
    check(acquire_entries == 0, "the override never reached acquire");
    cycles(20);
    check(dut.state == FAIL && pre_mid && !pump_en && bias_en && !en_line && !lock,
          "fail holds vmid with the pump off and the bias on");

    // standby is taken from fail, and the wake returns to it
    set_control(1, 1'b1);
    expect_standby("fail");
    cycles(10);
    set_control(1, 1'b0);
    cycles(3);
    status(state, locked, lost, done, failed);
    check(state == FAIL && failed && bias_en, "the wake from standby returns to fail");

    // a band write leaves fail
    good = (true_low() + true_high()) / 2;
    write_reg(BAND, 16'(good));
    cycles(2);
    check(dut.state == SEARCH, "a band write leaves fail");
    wait_lock(SEARCH_LIMIT, waited);
    check(waited >= 0 && band == 5'(good), $sformatf("the written band %0d locks", good));

    // a band that can't be confirmed again, then an enable toggle
    write_reg(BAND, 16'(best));
    cycles(2);
    check(dut.state == LOCKED, "a band write in lock waits for the next confirmation");
    set_control(0, 1'b0);
    cycles(3);
    check(dut.state == RESET && !bias_en, "a cleared enable resets");
    set_control(0, 1'b1);
    wait_state(FAIL, SEARCH_LIMIT, waited);
    check(waited >= 0, "re-enabled with the 2T band fails again");
    set_control(0, 1'b0);
    set_control(3, 1'b0);
    set_control(0, 1'b1);
    entries = acquire_entries;
    wait_lock(SEARCH_LIMIT, waited);
    check(waited >= 0 && acquire_entries == entries + 1, "enable toggled without override searches and locks");
  endtask

  // no band holds T: fail within a bounded number of cycles
  task automatic case_impossible(input bit slow);
    int waited;
    logic [2:0] state;
    bit locked, lost, done, failed;
    delay_scale = slow ? 1.2 * period_ps / line_ps(0, model.vhi) : 0.8 * period_ps / line_ps(31, model.vlo);
    $display("note %s delay scale %.3f", case_name, delay_scale);
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_state(FAIL, SEARCH_LIMIT, waited);
    check(waited >= 0, $sformatf("no band holds T: fail after %0d cycles", waited));
    status(state, locked, lost, done, failed);
    check(failed && !done && !locked && state == FAIL, "search_fail set, search_done clear");
    check(acquire_entries == 0 && readings <= 12, $sformatf("no acquire, %0d readings", readings));
    cycles(100);
    check(dut.state == FAIL, "fail is held");
  endtask

  task automatic case_gap();
    int waited;
    logic [15:0] data;
    logic [2:0] state;
    bit locked, lost, done, failed;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_state(FAIL, SEARCH_LIMIT, waited);
    check(waited >= 0, $sformatf("T in a gap between bands: fail after %0d cycles", waited));
    read_reg(RESULT, data);
    check(data[4:0] > data[12:8], $sformatf("c_lo %0d above c_hi %0d", data[4:0], data[12:8]));
    status(state, locked, lost, done, failed);
    check(failed && !done && readings == 10, $sformatf("search_fail set after %0d readings", readings));
  endtask

  task automatic case_nonmonotonic();
    int found;
    check(!ordered(), "the parameters carry a code step the wrong way");
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    search_to_lock("swapped", found);
    hold_lock("swapped", 50);
  endtask

  // acquire is bounded, retried by a new search, and ends in fail
  task automatic case_acquire_timeout();
    int waited, good;
    logic [2:0] state;
    bit locked, lost, done, failed;
    write_reg(LOCK, 16'd255);
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_state(FAIL, 6 * SEARCH_LIMIT, waited);
    check(waited >= 0, $sformatf("a loop that never locks ends in fail (%0d cycles)", waited));
    check(acquire_entries == 3, $sformatf("three acquire attempts (%0d)", acquire_entries));
    check(acquire_max == ACQUIRE_LIMIT, $sformatf("each attempt lasts the bound (%0d)", acquire_max));
    status(state, locked, lost, done, failed);
    check(failed && !locked, "search_fail set");

    // an override is not retried
    good = (true_low() + true_high()) / 2;
    set_control(0, 1'b0);
    write_reg(BAND, 16'(good));
    control_word = 16'h0009;
    write_reg(CONTROL, control_word);
    wait_state(FAIL, 2 * SEARCH_LIMIT, waited);
    check(waited >= 0 && acquire_entries == 4, "an override that doesn't lock fails after one attempt");
  endtask

  // acquire presets and the pairing order
  task automatic case_acquire_preset(input logic [1:0] preset);
    int waited, found;
    bit preset_right, paired;
    control_word = {10'd0, preset, 4'b0001};
    write_reg(CONTROL, control_word);
    wait_state(ACQUIRE, SEARCH_LIMIT, waited);
    cycles(2);
    #1;
    preset_right = (preset == 2'd1) ? (pre_lo && !pre_mid && !pre_hi)
                 : (preset == 2'd2) ? (pre_hi && !pre_mid && !pre_lo)
                 : (pre_mid && !pre_lo && !pre_hi);
    check(preset_right && !pump_en && pfd_clr && !en_line,
          $sformatf("acquire presets vctl (%b%b%b) with the pump off", pre_lo, pre_mid, pre_hi));

    // en_line first, then en_pfd a cycle later with the preset gone
    waited = 0;
    while (!en_line && waited < 50) begin
      @(negedge clk);
      #1;
      waited++;
    end
    #1;
    paired = en_line && !en_pfd && !pfd_clr;
    @(negedge clk);
    #1;
    paired = paired && en_pfd && pump_en && !pre_lo && !pre_mid && !pre_hi;
    check(paired, "en_line opens, then en_pfd a cycle later with the preset released");
    wait_lock(ACQUIRE_LIMIT, waited);
    check(waited >= 0, $sformatf("lock from preset %0d", preset));
  endtask

  // reset values, fields and read-only parts
  task automatic case_registers();
    logic [15:0] data;
    logic [15:0] expect_reset [8];
    int waited;
    expect_reset = '{16'h0000, 16'h1010, 16'h000c, 16'h0010, 16'h0004, 16'h0000, 16'h00a6, 16'h0000};
    for (int address = 0; address < 8; address++) begin
      read_reg(3'(address), data);
      check(data == expect_reset[address], $sformatf("register %0d resets to 0x%04h (0x%04h)", address,
                                                   expect_reset[address], data));
    end

    write_reg(CONTROL, 16'hfffe);
    read_reg(CONTROL, data);
    check(data == 16'h003e, $sformatf("control takes bits 5:0 (0x%04h)", data));
    write_reg(CONTROL, 16'h0000);
    write_reg(BAND, 16'hffff);
    read_reg(BAND, data);
    check(data[4:0] == 5'h1f && data[15:13] == 3'd0 && data[7:5] == 3'd0,
          $sformatf("band override field takes 5 bits (0x%04h)", data));
    check(data[12:8] == 5'h1f, "current band follows the override in reset");
    for (int address = 2; address < 5; address++) begin
      write_reg(3'(address), 16'ha55a);
      read_reg(3'(address), data);
      check(data == 16'h005a, $sformatf("register %0d takes 8 bits (0x%04h)", address, data));
    end
    write_reg(READING, 16'hffff);
    read_reg(READING, data);
    check(data == 16'h00ff, $sformatf("reading register takes 8 bits (0x%04h)", data));
    write_reg(STATUS, 16'hffff);
    write_reg(RESULT, 16'hffff);
    read_reg(STATUS, data);
    check(data == 16'h0000, $sformatf("status ignores writes in reset (0x%04h)", data));
    read_reg(RESULT, data);
    check(data == 16'h0000, "search result is read only");

    // defaults back, then enabled
    write_reg(WAKE, 16'd20);
    write_reg(LOCK, 16'd16);
    write_reg(LOSS, 16'd4);
    write_reg(READING, 16'h00a6);
    write_reg(BAND, 16'd16);
    write_reg(CONTROL, 16'h0001);
    cycles(2);
    read_reg(STATUS, data);
    check(data[6:4] == SEARCH, $sformatf("status reads search once enabled (%0d)", data[6:4]));
    wait_state(LOCKED, 2 * SEARCH_LIMIT, waited);
    read_reg(STATUS, data);
    check(waited >= 0 && data[6:4] == LOCKED && data[0], "status reads locked");
    check(wake_checked > 0 && wake_short == 0, "a wake count of 20 is kept");
  endtask

  // a cleared enable is taken from search, acquire and lock
  task automatic case_enable();
    int waited, found;
    control_word = 16'h0001;
    write_reg(CONTROL, control_word);
    wait_readings(2, SEARCH_LIMIT);
    set_control(0, 1'b0);
    cycles(3);
    #1;
    check(dut.state == RESET && !bias_en && !en_line && !pump_en && pfd_clr, "enable cleared in search resets");
    set_control(0, 1'b1);
    wait_state(ACQUIRE, SEARCH_LIMIT, waited);
    cycles(5);
    set_control(0, 1'b0);
    cycles(3);
    #1;
    check(dut.state == RESET && !bias_en && !pump_en, "enable cleared in acquire resets");
    set_control(0, 1'b1);
    search_to_lock("again", found);
    set_control(0, 1'b0);
    cycles(3);
    #1;
    check(dut.state == RESET && !lock && !en_line && !en_pfd, "enable cleared in lock resets");
  endtask

  // common checks at the end of every case

  task automatic final_checks();
    check(launch_high == 0, $sformatf("en_line and en_pfd move only while clk is low (%0d moves)", launch_changes));
    check(preset_many == 0, "at most one preset high");
    check(preset_with_pump == 0, "no preset while the pump is on");
    check(bias_wrong == 0, "bias_en low only in reset and standby");
    check(wake_short == 0, $sformatf("wake count kept before %0d line openings and pump connections", wake_checked));
    check(acquire_max <= ACQUIRE_LIMIT, $sformatf("acquire lasted at most %0d cycles (%0d)", ACQUIRE_LIMIT, acquire_max));
    check(readings_wrong == 0, $sformatf("%0d sign readings agree with the model (%0d with the line edge still on its way)",
                                         readings, readings_pending));
    check(unknown_pins == 0, "no unknown output after reset");
    check(model_failures == 0, $sformatf("model assertions (%0d)", model_failures));
    check(pin_failures == 0, $sformatf("lock and standby assertions of mdll_checks (%0d)", pin_failures));
  endtask

  // watchdog

  initial begin
    if (!$value$plusargs("max_cycles=%d", max_cycles))
      max_cycles = 20000;
    wait (cycle_count >= max_cycles);
    check(1'b0, $sformatf("case ends within %0d cycles", max_cycles));
    $display("result case=%s checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  end

  initial begin
    checks      = 0;
    failures    = 0;
    released    = 1'b0;
    rst_n       = 1'b0;
    reg_we      = 1'b0;
    reg_addr    = 3'd0;
    reg_wdata   = 16'd0;
    delay_scale = 1.0;
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_tb: no +case=NAME");

    cycles(4);
    rst_n = 1'b1;
    cycles(3);
    released = 1'b1;

    case (case_name)
      "probe":            case_probe();
      "search":           case_search();
      "drift_wake":       drift_wake(1'b0);
      "drift_edge":       drift_wake(1'b1);
      "standby_locked":   case_standby_locked();
      "standby_search":   case_standby_search();
      "standby_acquire":  case_standby_acquire();
      "loss_relock":      case_loss_relock();
      "loss_hold":        case_loss_hold();
      "override_2t":      case_override_2t();
      "too_fast":         case_impossible(1'b0);
      "too_slow":         case_impossible(1'b1);
      "gap":              case_gap();
      "nonmonotonic":     case_nonmonotonic();
      "acquire_timeout":  case_acquire_timeout();
      "preset_vlo":       case_acquire_preset(2'd1);
      "preset_vhi":       case_acquire_preset(2'd2);
      "registers":        case_registers();
      "enable":           case_enable();
      default:            $fatal(1, "logic_tb: unknown case %s", case_name);
    endcase

    if (case_name != "probe")
      final_checks();
    $display("result case=%s checks=%0d failures=%0d", case_name, checks, failures);
    $finish;
  end

endmodule
