`timescale 1ps/1fs

// The pin ref is a keyword of SystemVerilog, so it is an escaped identifier
// here and is connected as .\ref (pin).
module mdll_model (
  input  logic       \ref ,
  input  logic       en_line,
  input  logic       en_pfd,
  input  logic       clr,
  input  logic       pump_en,
  input  logic       pre_lo,
  input  logic       pre_mid,
  input  logic       pre_hi,
  input  logic       bias_en,
  input  logic [4:0] band,
  input  real        delay_scale,
  output logic       ref_clk,
  output logic       sign,
  output logic       win,
  output real        vctl,
  output real        phase_error_ps,
  output int unsigned compare_count,
  output int unsigned assertion_failures
);

  localparam int BANDS = 32;
  localparam int PUMP_POINTS = 5;
  localparam int LINE_STAGES = 9;
  localparam int BUFFER_STAGES = 2;
  // the pump ratio falls with the band: bands 0-3, 4-11 and 12-31 (spice/cp.sp)
  localparam int GROUPS = 3;
  localparam int GROUP1_BAND = 4;
  localparam int GROUP2_BAND = 12;

  // parameters, units: V, fF, uA, ps
  real vdd, vlo, vmid, vhi;
  real cs_ff, cs_slow_ff, c_loop_ff;
  real i_norm_ua, line_x_min, line_x_max;
  real line_c0 [BANDS];
  real line_c1 [BANDS];
  real line_c2 [BANDS];
  real bias_replica_ratio, bias_replica_tau_ps, bias_trim_gain, bias_trim_delay_ps, bias_trim_tau_ps;
  real bias_out_tau_ps;
  real bias_wake_ps;
  real pump_vctl [PUMP_POINTS];
  real pump_up [GROUPS][PUMP_POINTS];
  real pump_dn [GROUPS][PUMP_POINTS];
  real pfd_reset_ps, retime_window_ps, gate_ps, tap_ps;

  // state
  real t_last;
  real v_state;
  real replica_ua, trim_set_ua, trim_ua, ramp_charge, stage_ua;
  real t_wake;
  logic bias_on;
  real t_ref_prev, period_ps;
  logic up, dn, resetting;
  logic pump_q, preset_q;
  real preset_level;
  real t_up, t_dn;
  int trace_fd;
  int bias_fd;
  int line_fd;
  real bias_sample_ps;
  real t_pump_rise;
  bit settled_start;
  // a run that starts settled settles at its first preset with the bias on, and the bias
  // follows every later preset as it follows the pump
  bit preset_seen;

  // parameter file

  real table_values [string];

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n" ||
                             text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n" ||
                             text[last] == "\r"))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_name(string text);
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++)
      if (!(is_digit(text[i]) || (text[i] >= "a" && text[i] <= "z") || text[i] == "_")) return 0;
    return 1;
  endfunction

  task automatic read_table(string path);
    int fd;
    int number = 0;
    int equals;
    string line, text, name, value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "mdll_model: cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      number++;
      text = trim(line);
      if (text.len() == 0 || text[0] == "#") continue;
      equals = -1;
      for (int i = 0; i < text.len(); i++)
        if (text[i] == "=" && equals < 0) equals = i;
      if (equals <= 0 || equals == text.len() - 1)
        $fatal(1, "mdll_model: %s:%0d: not a name = value line", path, number);
      name = trim(text.substr(0, equals - 1));
      value = trim(text.substr(equals + 1, text.len() - 1));
      if (!is_name(name) || !is_number(value))
        $fatal(1, "mdll_model: %s:%0d: garbled line '%s'", path, number, text);
      if (table_values.exists(name))
        $fatal(1, "mdll_model: %s:%0d: %s given twice", path, number, name);
      table_values[name] = value.atoreal();
    end
    $fclose(fd);
  endtask

  function automatic real get(string name);
    if (!table_values.exists(name)) $fatal(1, "mdll_model: parameter %s is missing", name);
    return table_values[name];
  endfunction

  task automatic load_parameters();
    string path, trace;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "mdll_model: no +model_params=FILE");
    read_table(path);
    vdd = get("vdd");
    vlo = get("vlo");
    vmid = get("vmid");
    vhi = get("vhi");
    cs_ff = get("cs_ff");
    cs_slow_ff = get("cs_slow_ff");
    c_loop_ff = get("c_loop_ff");
    i_norm_ua = get("i_norm_ua");
    line_x_min = get("line_x_min");
    line_x_max = get("line_x_max");
    for (int b = 0; b < BANDS; b++) begin
      line_c0[b] = get($sformatf("line_%02d_c0", b));
      line_c1[b] = get($sformatf("line_%02d_c1", b));
      line_c2[b] = get($sformatf("line_%02d_c2", b));
    end
    bias_replica_ratio = get("bias_replica_ratio");
    bias_replica_tau_ps = get("bias_replica_tau_ps");
    bias_trim_gain = get("bias_trim_gain");
    bias_trim_delay_ps = get("bias_trim_delay_ps");
    bias_trim_tau_ps = get("bias_trim_tau_ps");
    bias_out_tau_ps = get("bias_out_tau_ps");
    bias_wake_ps = get("bias_wake_ps");
    for (int k = 0; k < PUMP_POINTS; k++) begin
      pump_vctl[k] = get($sformatf("pump_vctl_%0d", k));
      for (int g = 0; g < GROUPS; g++) begin
        pump_up[g][k] = get($sformatf("pump%0d_up_%0d", g, k));
        pump_dn[g][k] = get($sformatf("pump%0d_dn_%0d", g, k));
      end
    end
    pfd_reset_ps = get("pfd_reset_ps");
    retime_window_ps = get("retime_window_ps");
    gate_ps = get("gate_ps");
    tap_ps = get("tap_ps");
    if (c_loop_ff <= 0 || cs_ff <= 0 || cs_slow_ff <= 0 || i_norm_ua <= 0 || bias_replica_ratio < 0 ||
        bias_replica_tau_ps <= 0 || bias_trim_gain < 0 || bias_trim_delay_ps < 0 || bias_trim_tau_ps <= 0 ||
        bias_out_tau_ps < 0 ||
        bias_wake_ps <= 0 || line_x_max <= line_x_min)
      $fatal(1, "mdll_model: a parameter is out of its range");
    for (int k = 1; k < PUMP_POINTS; k++)
      if (pump_vctl[k] <= pump_vctl[k - 1]) $fatal(1, "mdll_model: pump_vctl not rising");
    // +model_bias_settled starts the bias awake at its settled point, as a lock run does
    settled_start = $test$plusargs("model_bias_settled");
    trace_fd = 0;
    if ($value$plusargs("model_trace=%s", trace)) begin
      trace_fd = $fopen(trace, "w");
      if (trace_fd == 0) $fatal(1, "mdll_model: cannot write %s", trace);
      $fdisplay(trace_fd, "time_ps phase_error_ps vctl_v band pump");
    end
    line_fd = 0;
    if ($value$plusargs("model_line_trace=%s", trace)) begin
      line_fd = $fopen(trace, "w");
      if (line_fd == 0) $fatal(1, "mdll_model: cannot write %s", trace);
      $fdisplay(line_fd, "p0_ps p9_ps");
    end
    bias_fd = 0;
    if ($value$plusargs("model_bias_trace=%s", trace)) begin
      bias_fd = $fopen(trace, "w");
      if (bias_fd == 0) $fatal(1, "mdll_model: cannot write %s", trace);
      $fdisplay(bias_fd, "time_ps starve_ua vctl_v event");
      bias_sample_ps = 20.0;
      void'($value$plusargs("model_bias_sample_ps=%f", bias_sample_ps));
    end
  endtask

  // block equations

  function automatic real clamp(real x, real low, real high);
    return (x < low) ? low : (x > high) ? high : x;
  endfunction

  function automatic int band_group();
    if (int'(band) >= GROUP2_BAND) return 2;
    if (int'(band) >= GROUP1_BAND) return 1;
    return 0;
  endfunction

  // pump current over starve current of the band's group, piecewise linear in vctl, held at
  // the ends
  function automatic real pump_ratio(real v, bit up_side);
    real lo, hi, share;
    int k, g;
    g = band_group();
    if (v <= pump_vctl[0]) return up_side ? pump_up[g][0] : pump_dn[g][0];
    if (v >= pump_vctl[PUMP_POINTS - 1])
      return up_side ? pump_up[g][PUMP_POINTS - 1] : pump_dn[g][PUMP_POINTS - 1];
    k = 0;
    while (k < PUMP_POINTS - 2 && v > pump_vctl[k + 1]) k++;
    share = (v - pump_vctl[k]) / (pump_vctl[k + 1] - pump_vctl[k]);
    lo = up_side ? pump_up[g][k] : pump_dn[g][k];
    hi = up_side ? pump_up[g][k + 1] : pump_dn[g][k + 1];
    return lo + share * (hi - lo);
  endfunction

  // line delay of nine stages against starve current,
  // ln D = c0 + c1 x + c2 x^2 with x = ln(I/i_norm), straight outside the fitted range
  function automatic real line_delay_ps(int b, real i_ua);
    real x, edge_x, logd;
    x = $ln(i_ua / i_norm_ua);
    edge_x = clamp(x, line_x_min, line_x_max);
    logd = line_c0[b] + line_c1[b] * edge_x + line_c2[b] * edge_x * edge_x
         + (line_c1[b] + 2.0 * line_c2[b] * edge_x) * (x - edge_x);
    return $exp(logd);
  endfunction

  // at equal C_s f vctl the line is slower with a 500 MHz than with a 300 MHz bias clock, so
  // the effective C_s is fitted at both and taken on a straight line in the period
  function automatic real cs_at(real period);
    return cs_ff + (cs_slow_ff - cs_ff) * (period - 2000.0) / (1.0e6 / 300.0 - 2000.0);
  endfunction

  function automatic real target_ua(real v);
    return (period_ps > 0) ? cs_at(period_ps) * v / period_ps * 1.0e3 : 0.0;
  endfunction

  // vctl across the replica resistor, bias_replica_ratio times C_s f_ref vctl at 500 MHz
  function automatic real replica_target_ua(real v);
    return bias_replica_ratio * cs_ff * v / 2000.0 * 1.0e3;
  endfunction

  function automatic real envelope_at(real t);
    return !bias_on ? 0.0 : settled_start ? 1.0 : 1.0 - $exp(-(t - t_wake) / (bias_wake_ps / $ln(50.0)));
  endfunction

  // I_s on the trim's own diode, which the ramp device and the pump copy see
  function automatic real starve_ua(real t);
    return envelope_at(t) * clamp(replica_ua + trim_ua, 0.0, 1.0e9);
  endfunction

  // the stage gates, behind the output copy's pole
  function automatic real stage_starve_ua(real t);
    return envelope_at(t) * clamp(stage_ua, 0.0, 1.0e9);
  endfunction

  function automatic real pole(real y, real u, real rate, real tau, real dt);
    return u + rate * dt - rate * tau + (y - u + rate * tau) * $exp(-dt / tau);
  endfunction

  function automatic real pole_integral(real y, real u, real rate, real tau, real dt);
    return u * dt + rate * dt * dt / 2.0 - rate * tau * dt + (y - u + rate * tau) * tau * (1.0 - $exp(-dt / tau));
  endfunction

  // replica at its level and the trim holding the rest of the target
  function automatic void settle_bias();
    replica_ua = replica_target_ua(v_state);
    trim_set_ua = target_ua(v_state) - replica_ua;
    trim_ua = trim_set_ua;
    stage_ua = replica_ua + trim_ua;
  endfunction

  // charge taken from the loop capacitor by a bench, in fC
  function automatic void draw_charge(real charge_fc);
    advance($realtime);
    v_state = clamp(v_state - charge_fc / c_loop_ff, 0.0, vdd);
    vctl = v_state;
  endfunction

  // brings vctl and the bias poles from t_last to t under the pin state held since t_last
  function automatic void advance(real t);
    real dt, rate, i_net, i_s, u, v_end, copy_in;
    if (t <= t_last) return;
    dt = t - t_last;
    rate = 0.0;
    if (preset_q) begin
      v_state = preset_level;
    end else if (pump_q && (up || dn)) begin
      i_s = starve_ua(t_last);
      i_net = (up ? pump_ratio(v_state, 1) * i_s : 0.0) - (dn ? pump_ratio(v_state, 0) * i_s : 0.0);
      rate = i_net / c_loop_ff * 1.0e-3;
    end
    v_end = clamp(v_state + rate * dt, 0.0, vdd);
    if (dt > 0) rate = (v_end - v_state) / dt;
    u = replica_target_ua(v_state);
    copy_in = replica_ua + trim_ua;
    ramp_charge += pole_integral(replica_ua, u, replica_target_ua(rate), bias_replica_tau_ps, dt)
                 + pole_integral(trim_ua, trim_set_ua, 0.0, bias_trim_tau_ps, dt);
    replica_ua = pole(replica_ua, u, replica_target_ua(rate), bias_replica_tau_ps, dt);
    trim_ua = pole(trim_ua, trim_set_ua, 0.0, bias_trim_tau_ps, dt);
    // the copy's input taken straight over the step, which the stage mid points keep short
    if (bias_out_tau_ps > 0)
      stage_ua = pole(stage_ua, copy_in, (replica_ua + trim_ua - copy_in) / dt, bias_out_tau_ps, dt);
    else
      stage_ua = replica_ua + trim_ua;
    v_state = v_end;
    t_last = t;
    vctl = v_state;
  endfunction

  function automatic real stage_ps(real t);
    real i_s;
    advance(t);
    i_s = stage_starve_ua(t);
    // a stage with almost no starve current holds its edge; the edge is dropped
    if (i_s < 1.0e-3 * i_norm_ua) return -1.0;
    return line_delay_ps(int'(band), i_s) / LINE_STAGES * delay_scale;
  endfunction

  // detector and retime

  task automatic retime_after_first(logic up_first);
    fork
      begin
        #(retime_window_ps);
        win = up && dn;
        sign = up_first;
      end
    join_none
  endtask

  task automatic reset_after();
    fork
      begin
        #(pfd_reset_ps);
        advance($realtime);
        up = 0;
        dn = 0;
        resetting = 0;
      end
    join_none
  endtask

  task automatic detector_edge(bit from_ref);
    real now;
    logic first;
    if (clr || resetting) return;
    now = $realtime;
    advance(now);
    first = !up && !dn;
    if (from_ref && !up) begin
      up = 1;
      t_up = now;
    end else if (!from_ref && !dn) begin
      dn = 1;
      t_dn = now;
    end else begin
      return;
    end
    if (first) retime_after_first(up);
    if (up && dn) begin
      resetting = 1;
      phase_error_ps = t_dn - t_up;
      compare_count++;
      if (trace_fd != 0)
        $fdisplay(trace_fd, "%.3f %.4f %.6f %0d %0d", now, phase_error_ps, v_state, band, pump_q);
      reset_after();
    end
  endtask

  // sampled trim

  // the ramp of the period just ended against the target; the integrator takes a charge, so
  // the step per period grows with the period
  function automatic real trim_step_ua();
    return bias_trim_gain * period_ps / 2000.0 * (target_ua(v_state) - ramp_charge / period_ps);
  endfunction

  task automatic trim_after(real step_ua);
    fork
      begin
        #(bias_trim_delay_ps);
        advance($realtime);
        trim_set_ua += step_ua;
      end
    join_none
  endtask

  // edge paths

  task automatic launch(bit line_path);
    fork
      begin
        real d, mid, t_p0;
        bit alive = 1;
        int stages = line_path ? BUFFER_STAGES + LINE_STAGES : BUFFER_STAGES;
        #(gate_ps);
        // each stage delay is taken at the middle of its transition, so a change of the
        // starve current during the transition reaches the stage as it does on silicon
        for (int s = 0; s < stages && alive; s++) begin
          if (s == BUFFER_STAGES) t_p0 = $realtime;
          d = stage_ps($realtime);
          if (d < 0) alive = 0;
          else begin
            #(d / 2.0);
            mid = stage_ps($realtime);
            if (mid < 0) alive = 0;
            else if (mid > d / 2.0) #(mid - d / 2.0);
          end
        end
        if (alive && line_path && line_fd != 0) $fdisplay(line_fd, "%.4f %.4f", t_p0, $realtime);
        if (alive) begin
          #(tap_ps);
          detector_edge(!line_path);
        end
      end
    join_none
  endtask

  assign ref_clk = \ref ;

  initial begin
    load_parameters();
    t_last = 0.0;
    v_state = 0.0;
    vctl = 0.0;
    replica_ua = 0.0;
    trim_set_ua = 0.0;
    trim_ua = 0.0;
    stage_ua = 0.0;
    ramp_charge = 0.0;
    bias_on = 0;
    t_wake = 0.0;
    t_ref_prev = -1.0;
    period_ps = 0.0;
    up = 0;
    dn = 0;
    resetting = 0;
    pump_q = 0;
    preset_q = 0;
    preset_level = 0.0;
    sign = 0;
    win = 0;
    phase_error_ps = 0.0;
    compare_count = 0;
    assertion_failures = 0;
    t_pump_rise = 0.0;
    preset_seen = 0;
  end

  // reference period, measured edge to edge
  always @(posedge \ref ) begin
    advance($realtime);
    if (t_ref_prev >= 0) begin
      // the target is known from the second edge on, so a bias woken before it starts there
      if (period_ps == 0.0 && (settled_start || bias_on)) begin
        period_ps = $realtime - t_ref_prev;
        settle_bias();
      end else begin
        period_ps = $realtime - t_ref_prev;
        if (bias_on && t_wake <= t_ref_prev) trim_after(trim_step_ua());
      end
    end
    ramp_charge = 0.0;
    bias_line(1);
    t_ref_prev = $realtime;
  end

  always @(posedge (\ref & en_line)) launch(1);
  always @(posedge (\ref & en_pfd)) launch(0);

  // bias enable and wake
  always @(bias_en) begin
    advance($realtime);
    bias_on = (bias_en === 1'b1);
    // the wake is the envelope alone, so the bias starts settled at the present vctl
    if (bias_on) begin
      t_wake = $realtime;
      settle_bias();
    end
  end

  // presets pull vctl to the ladder taps, which are dead while the bias is off
  always @(pre_lo or pre_mid or pre_hi or bias_en) begin
    advance($realtime);
    preset_q = pre_lo || pre_mid || pre_hi;
    preset_level = !bias_en ? 0.0 : pre_lo ? vlo : pre_hi ? vhi : vmid;
    if (preset_q) begin
      v_state = preset_level;
      vctl = v_state;
      if (settled_start && !preset_seen || bias_on && $realtime == t_wake) settle_bias();
      if (bias_en === 1'b1) preset_seen = 1;
      bias_line(2);
    end
  end

  always @(pump_en) begin
    advance($realtime);
    pump_q = (pump_en === 1'b1);
    if (pump_q) begin
      t_pump_rise = $realtime;
    end
  end

  always @(posedge clr) begin
    advance($realtime);
    up = 0;
    dn = 0;
    resetting = 0;
  end

  // band checks

  always @(band) begin
    real t_change;
    t_change = $realtime;
    #1;
    assert (!$isunknown(band)) else begin
      assertion_failures++;
      $display("mdll_model: %t band is unknown", $realtime);
    end
    assert (!(pump_en === 1'b1 && t_pump_rise < t_change)) else begin
      assertion_failures++;
      $display("mdll_model: %t band changed to %0d while the pump was enabled", $realtime, band);
    end
  end

  // event 0 is a sample, 1 a reference edge and 2 a preset
  function automatic void bias_line(int event_kind);
    if (bias_fd != 0) $fdisplay(bias_fd, "%.3f %.9f %.6f %0d", $realtime, stage_starve_ua($realtime), v_state, event_kind);
  endfunction

  // starve current at a fixed step, for the unit tests of the bias. The samples split the
  // pump's intervals, so a loop run with this trace differs slightly from one without
  initial begin
    #0;
    if (bias_fd != 0)
      forever begin
        advance($realtime);
        bias_line(0);
        #(bias_sample_ps);
      end
  end

  final begin
    if (trace_fd != 0) $fclose(trace_fd);
    if (bias_fd != 0) $fclose(bias_fd);
    if (line_fd != 0) $fclose(line_fd);
  end

endmodule
