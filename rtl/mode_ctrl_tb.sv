`timescale 1ns / 1ps

module mode_ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam real HIGH = 47.5;
  localparam real FIRST_RISE = 20.0;
  localparam real GAP = 2.0;
  localparam real SHORT_GAP = 1.0;
  // a change of D or a release of rst_n this close to an edge may or may not be taken
  localparam real WINDOW = 0.5;
  localparam real SETTLE = 2.0;
  localparam int CHANGES = 600;
  localparam int HISTORY = 4096;

  logic clk = 1'b0;
  logic clk2 = 1'b0;
  logic rst_n;
  logic mode;
  wire wide3;
  wire wide2;

  mode_ctrl dut (.clk, .clk2, .rst_n, .mode, .wide3, .wide2);

  integer seed = 20261225;
  int failures = 0;
  int checks = 0;
  int either = 0;
  bit checking = 1'b0;

  // input history
  real mode_at[HISTORY];
  bit mode_level[HISTORY];
  int mode_count = 0;
  real reset_at[HISTORY];
  bit reset_level[HISTORY];
  int reset_count = 0;

  // reference model; the first stage is kept as the set of values it may hold (bit 0: 0, bit 1: 1)
  logic [1:0] model_meta = 2'b01;
  logic model_wide3 = 1'b0;
  logic model_wide2 = 1'b0;

  real last_rise = -1.0;
  real last_rise2 = -1.0;
  real last_reset = -1.0;

  // p1 and p2 without overlap; the gap is taken once a period, so a change of it keeps the period
  real gap = GAP;
  real period_gap;
  initial begin
    #(FIRST_RISE);
    forever begin
      period_gap = gap;
      clk = 1'b1;
      #(HIGH);
      clk = 1'b0;
      #(period_gap);
      clk2 = 1'b1;
      #(PERIOD - HIGH - 2.0 * period_gap);
      clk2 = 1'b0;
      #(period_gap);
    end
  end

  function automatic logic [1:0] level_mask(input logic level);
    return level ? 2'b10 : 2'b01;
  endfunction

  // values a signal takes in [t0, t1]: its level at t0 and every change up to t1
  function automatic logic [1:0] seen(input bit of_reset, input real t0, input real t1);
    logic [1:0] mask = 2'b00;
    logic level = 1'b0;
    int count = of_reset ? reset_count : mode_count;
    for (int i = 0; i < count; i++) begin
      real at = of_reset ? reset_at[i] : mode_at[i];
      bit value = of_reset ? reset_level[i] : mode_level[i];
      if (at <= t0)
        level = value;
      else if (at <= t1)
        mask = mask | level_mask(value);
    end
    return mask | level_mask(level);
  endfunction

  function automatic logic level_at(input bit of_reset, input real t);
    logic level = 1'b0;
    int count = of_reset ? reset_count : mode_count;
    for (int i = 0; i < count; i++) begin
      real at = of_reset ? reset_at[i] : mode_at[i];
      if (at <= t)
        level = of_reset ? reset_level[i] : mode_level[i];
    end
    return level;
  endfunction

  // what a flop with asynchronous clear may hold after an edge at t, seen at t + SETTLE
  function automatic logic [1:0] capture(input real t, input logic [1:0] d);
    if (level_at(1'b1, t + WINDOW) == 1'b0 || seen(1'b1, t + WINDOW, t + SETTLE) != 2'b10)
      return 2'b01;
    if (seen(1'b1, t - WINDOW, t + WINDOW) != 2'b10)
      return d | 2'b01;
    return d;
  endfunction

  function automatic bit allowed(input logic value, input logic [1:0] mask);
    return (value === 1'b0 && mask[0]) || (value === 1'b1 && mask[1]);
  endfunction

  task automatic check(input string name, input logic value, input logic [1:0] mask);
    checks++;
    if (mask == 2'b11)
      either++;
    if (!allowed(value, mask)) begin
      failures++;
      $display("%0t ns: %s is %b, the model allows %b", $realtime, name, value, mask);
    end
  endtask

  // rising edge of clk: both synchroniser stages move, wide2 holds
  real rise_time;
  logic [1:0] rise_meta;
  logic [1:0] rise_wide3;
  always @(posedge clk) begin
    rise_time = $realtime;
    #(SETTLE);
    if (checking) begin
      rise_wide3 = capture(rise_time, model_meta);
      rise_meta = capture(rise_time, seen(1'b0, rise_time - WINDOW, rise_time + WINDOW));
      check("wide3", wide3, rise_wide3);
      model_wide3 = allowed(wide3, rise_wide3) ? wide3 : !rise_wide3[0];
      model_meta = rise_meta;
      if (level_at(1'b1, $realtime) == 1'b0)
        model_wide2 = 1'b0;
      check("wide2", wide2, level_mask(model_wide2));
    end
  end

  // rising edge of clk2: wide2 takes wide3, wide3 holds
  real rise2_time;
  logic [1:0] rise2_wide2;
  always @(posedge clk2) begin
    rise2_time = $realtime;
    #(SETTLE);
    if (checking) begin
      rise2_wide2 = capture(rise2_time, level_mask(model_wide3));
      check("wide2", wide2, rise2_wide2);
      model_wide2 = allowed(wide2, rise2_wide2) ? wide2 : !rise2_wide2[0];
      if (level_at(1'b1, $realtime) == 1'b0) begin
        model_wide3 = 1'b0;
        model_meta = 2'b01;
      end
      check("wide3", wide3, level_mask(model_wide3));
    end
  end

  // reset assertion clears every flop at once
  always @(negedge rst_n) begin
    checking = 1'b1;
    model_meta = 2'b01;
    model_wide3 = 1'b0;
    model_wide2 = 1'b0;
    #0.01;
    check("wide3", wide3, 2'b01);
    check("wide2", wide2, 2'b01);
  end

  // edges at which each output may change
  always @(posedge clk) last_rise = $realtime;
  always @(posedge clk2) last_rise2 = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(wide3)
    if (checking && $realtime != last_rise && $realtime != last_reset) begin
      failures++;
      $display("%0t ns: wide3 changed away from a rising edge of clk", $realtime);
    end

  always @(wide2)
    if (checking && $realtime != last_rise2 && $realtime != last_reset) begin
      failures++;
      $display("%0t ns: wide2 changed away from a rising edge of clk2", $realtime);
    end

  // stimulus
  task automatic drive_mode(input logic level);
    if (mode_count == HISTORY)
      $fatal(1, "mode history is full");
    mode = level;
    mode_at[mode_count] = $realtime;
    mode_level[mode_count] = level;
    mode_count++;
  endtask

  task automatic drive_reset(input logic level);
    if (reset_count == HISTORY)
      $fatal(1, "reset history is full");
    rst_n = level;
    reset_at[reset_count] = $realtime;
    reset_level[reset_count] = level;
    reset_count++;
  endtask

  function automatic real next_rise(input real t);
    return FIRST_RISE + $ceil((t - FIRST_RISE) / PERIOD) * PERIOD;
  endfunction

  function automatic real next_rise2(input real t);
    return next_rise(t - HIGH - gap) + HIGH + gap;
  endfunction

  task automatic wait_until(input real t);
    if (t > $realtime)
      #(t - $realtime);
  endtask

  task automatic wait_periods(input real periods);
    #(periods * PERIOD);
  endtask

  task automatic run_cases();
    // a plain change each way
    #13.7;
    drive_mode(1'b1);
    wait_periods(5.0);
    drive_mode(1'b0);
    wait_periods(5.0);

    // reset while the change is inside the synchroniser, released with mode still high
    drive_mode(1'b1);
    wait_periods(1.3);
    drive_reset(1'b0);
    wait_periods(2.7);
    drive_reset(1'b1);
    wait_periods(5.0);

    // reset between the two outputs' changes, released right at a rising edge of clk
    drive_mode(1'b0);
    wait_until(next_rise($realtime) + PERIOD + 10.0);
    drive_reset(1'b0);
    wait_until(next_rise($realtime) + PERIOD);
    drive_reset(1'b1);
    wait_periods(5.0);

    // reset asserted right at the rising edge of clk2 that would pass the change to wide2
    drive_mode(1'b1);
    wait_until(next_rise($realtime) + PERIOD + 10.0);
    wait_until(next_rise2($realtime));
    drive_reset(1'b0);
    wait_periods(2.0);
    wait_until(next_rise2($realtime));
    drive_reset(1'b1);
    wait_periods(5.0);
    drive_mode(1'b0);
    wait_periods(5.0);

    // pulses shorter than the synchroniser: across a rising edge, between two, and on one
    wait_until(next_rise($realtime) - 15.0);
    drive_mode(1'b1);
    #30.0;
    drive_mode(1'b0);
    wait_periods(4.0);
    wait_until(next_rise($realtime) + 10.0);
    drive_mode(1'b1);
    #60.0;
    drive_mode(1'b0);
    wait_periods(4.0);
    wait_until(next_rise($realtime));
    drive_mode(1'b1);
    #30.0;
    drive_mode(1'b0);
    wait_periods(4.0);

    // random changes, some within the window of an edge and a few with a reset
    for (int i = 0; i < CHANGES; i++) begin
      if (i % 10 == 9)
        wait_until(next_rise($realtime + 1.0) + 0.25 * $dist_uniform(seed, -3, 3));
      else
        #($dist_uniform(seed, 1000, 800000) / 1000.0);
      if (i % 50 == 49) begin
        drive_reset(1'b0);
        #($dist_uniform(seed, 1000, 300000) / 1000.0);
        drive_reset(1'b1);
      end else begin
        drive_mode(!mode);
      end
    end
    wait_periods(5.0);
  endtask

  initial begin
    drive_mode(1'b0);
    drive_reset(1'b1);
    #10.0;
    drive_reset(1'b0);
    #227.3;
    drive_reset(1'b1);
    wait_periods(3.0);

    run_cases();

    // the same cases again at the shortest gap
    gap = SHORT_GAP;
    wait_periods(2.0);
    run_cases();

    $display("checks = %0d", checks);
    $display("checks_allowing_either = %0d", either);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
