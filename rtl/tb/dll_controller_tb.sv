`timescale 1ns/1ps

module dll_controller_tb;

  localparam real HALF_CYCLE = 0.96;
  localparam real SETTLE = 0.2;

  // line model, in ps
  localparam real PERIOD = 960.0;
  localparam real TAP = 60.0;
  localparam real PRESET_DELAY = 700.0;
  localparam real GAIN = 0.1;

  logic clk_ctl = 1'b0;
  logic en;
  logic rst_n;
  logic early, late, harmonic;
  logic preset, arm, lock;

  dll_controller dut (
    .clk_ctl(clk_ctl),
    .en(en),
    .rst_n(rst_n),
    .early(early),
    .late(late),
    .harmonic(harmonic),
    .preset(preset),
    .arm(arm),
    .lock(lock)
  );

  always #(HALF_CYCLE) clk_ctl = ~clk_ctl;

  // behavioural line, moved once a reference cycle
  real delay = PRESET_DELAY;

  // the line moves 0.24 ns after each ck0 edge, so the samplers never change on a
  // clk_ctl edge and the controller sees no race.
  initial begin
    #0.24;
    forever begin
      if (preset !== 1'b0)
        delay = PRESET_DELAY;
      else if (arm === 1'b1)
        delay = delay + GAIN * (PERIOD - delay);
      #(PERIOD / 1000.0);
    end
  end

  // samplers, with overrides
  logic push_early = 1'b0;
  logic pull_harmonic = 1'b0;

  assign early = push_early || (PERIOD - delay > TAP);
  assign late = (delay - PERIOD <= TAP);
  assign harmonic = !pull_harmonic && (delay < 1.5 * PERIOD || delay > 2.5 * PERIOD);

  // runs of sampled cycles while armed
  int window_run = 0;
  int miss_run = 0;

  always @(posedge clk_ctl) begin
    if (arm !== 1'b1) begin
      window_run = 0;
      miss_run = 0;
    end else if (!early && late && harmonic) begin
      window_run++;
      miss_run = 0;
    end else begin
      window_run = 0;
      miss_run++;
    end
  end

  // checks
  int failures = 0;
  int checks = 0;
  int case_failures = 0;
  int case_checks = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s (preset %b arm %b lock %b at %0.3f ns)",
               case_name, what, preset, arm, lock, $realtime);
    end
  endtask

  task automatic expect_outputs(input logic want_preset, want_arm, want_lock, input string what);
    check(preset === want_preset && arm === want_arm && lock === want_lock,
          $sformatf("%s, expected preset %b arm %b lock %b", what, want_preset, want_arm, want_lock));
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
  endtask

  task automatic cycle;
    @(posedge clk_ctl);
    #(SETTLE);
  endtask

  // start-up, from a release or a restart before the next edge
  task automatic expect_start(input string what);
    int edges = 0;
    while (edges < 12) begin
      cycle();
      edges++;
      if (arm === 1'b1)
        break;
      expect_outputs(1'b1, 1'b0, 1'b0, $sformatf("%s, start-up cycle %0d", what, edges));
    end
    check(edges == 4, $sformatf("%s, arm rose after %0d cycles, expected 4", what, edges));
    expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("%s, end of start-up", what));
  endtask

  // lock from an armed, unlocked controller
  task automatic expect_lock(input string what);
    int edges = 0;
    while (edges < 60) begin
      cycle();
      edges++;
      if (lock === 1'b1)
        break;
      expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("%s, acquisition cycle %0d", what, edges));
    end
    check(lock === 1'b1 && window_run == 8,
          $sformatf("%s, lock rose after %0d cycles in the window, expected 8", what, window_run));
    expect_outputs(1'b0, 1'b1, 1'b1, $sformatf("%s, locked", what));
  endtask

  // hold early high until lock falls
  task automatic expect_drop(input string what);
    int misses = 0;
    push_early = 1'b1;
    while (misses < 10) begin
      cycle();
      misses++;
      if (lock !== 1'b1)
        break;
      expect_outputs(1'b0, 1'b1, 1'b1, $sformatf("%s, miss %0d", what, misses));
    end
    push_early = 1'b0;
    check(misses == 2 && miss_run == 2,
          $sformatf("%s, lock fell after %0d misses, expected 2", what, misses));
    expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("%s, after the drop", what));
  endtask

  // pull one control low, asynchronously, and release it later
  task automatic clear_pulse(input bit by_en, input real offset, input real width, input string what);
    string pin;
    pin = by_en ? "en" : "rst_n";
    @(posedge clk_ctl);
    #(offset);
    if (by_en)
      en = 1'b0;
    else
      rst_n = 1'b0;
    #0.001;
    expect_outputs(1'b1, 1'b0, 1'b0, $sformatf("%s, %s low", what, pin));
    #(width - 0.001);
    expect_outputs(1'b1, 1'b0, 1'b0, $sformatf("%s, %s still low", what, pin));
    if (by_en)
      en = 1'b1;
    else
      rst_n = 1'b1;
    #0.001;
    expect_outputs(1'b1, 1'b0, 1'b0, $sformatf("%s, %s released", what, pin));
  endtask

  initial begin
    #20000;
    $display("FAIL watchdog: the testbench did not finish");
    $fatal(1);
  end

  initial begin
    int count;
    int drop_at;

    // en and rst_n start unknown and are pulled low just after time 0, so that the
    // clear sees a falling edge. a level already low at time 0 does not wake the flops
    begin_case("disabled");
    #0.1;
    en = 1'b0;
    rst_n = 1'b0;
    #0.4;
    expect_outputs(1'b1, 1'b0, 1'b0, "en and rst_n low");
    #1.0;
    rst_n = 1'b1;
    repeat (3) begin
      cycle();
      expect_outputs(1'b1, 1'b0, 1'b0, "en low, rst_n high");
    end
    end_case();

    begin_case("start-up from en");
    #0.9;
    en = 1'b1;
    expect_start("start-up");
    expect_lock("first lock");
    end_case();

    begin_case("start-up from rst_n");
    clear_pulse(1'b0, 0.9, 2.4, "locked");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("single misses");
    repeat (3) begin
      push_early = 1'b1;
      cycle();
      push_early = 1'b0;
      expect_outputs(1'b0, 1'b1, 1'b1, "single early miss");
      cycle();
      expect_outputs(1'b0, 1'b1, 1'b1, "back in the window");
    end
    end_case();

    begin_case("drop and re-lock");
    repeat (3) cycle();
    expect_drop("drop");
    expect_lock("re-lock");
    end_case();

    begin_case("isolated harmonic misses");
    repeat (3) begin
      pull_harmonic = 1'b1;
      cycle();
      pull_harmonic = 1'b0;
      expect_outputs(1'b0, 1'b1, 1'b1, "single harmonic miss");
      cycle();
      expect_outputs(1'b0, 1'b1, 1'b1, "one cycle after");
    end
    repeat (6) cycle();
    pull_harmonic = 1'b1;
    cycle();
    pull_harmonic = 1'b0;
    expect_outputs(1'b0, 1'b1, 1'b1, "harmonic miss six cycles later");
    repeat (3) begin
      cycle();
      expect_outputs(1'b0, 1'b1, 1'b1, "no restart");
    end
    end_case();

    begin_case("harmonic miss then early miss");
    pull_harmonic = 1'b1;
    cycle();
    pull_harmonic = 1'b0;
    push_early = 1'b1;
    expect_outputs(1'b0, 1'b1, 1'b1, "harmonic miss");
    cycle();
    push_early = 1'b0;
    expect_outputs(1'b0, 1'b1, 1'b0, "early miss drops lock without a restart");
    expect_lock("re-lock");
    end_case();

    begin_case("restart after 32 misses");
    count = 0;
    drop_at = 0;
    push_early = 1'b1;
    while (count < 40) begin
      cycle();
      count++;
      if (arm !== 1'b1)
        break;
      if (lock !== 1'b1 && drop_at == 0)
        drop_at = count;
      check(preset === 1'b0, $sformatf("miss %0d, preset high before the restart", count));
    end
    push_early = 1'b0;
    check(drop_at == 2, $sformatf("lock fell after %0d misses, expected 2", drop_at));
    check(count == 32, $sformatf("restart after %0d misses, expected 32", count));
    expect_outputs(1'b1, 1'b0, 1'b0, "restart");
    expect_start("after the restart");
    expect_lock("lock after the restart");
    end_case();

    begin_case("restart after 2 harmonic misses");
    repeat (2) cycle();
    count = 0;
    pull_harmonic = 1'b1;
    while (count < 10) begin
      cycle();
      count++;
      if (arm !== 1'b1)
        break;
      expect_outputs(1'b0, 1'b1, 1'b1, $sformatf("harmonic miss %0d", count));
    end
    pull_harmonic = 1'b0;
    check(count == 2, $sformatf("restart after %0d harmonic misses, expected 2", count));
    expect_outputs(1'b1, 1'b0, 1'b0, "restart");
    expect_start("after the restart");
    expect_lock("lock after the restart");
    end_case();

    begin_case("harmonic low before the first lock");
    clear_pulse(1'b0, 0.5, 1.0, "reset");
    pull_harmonic = 1'b1;
    expect_start("start-up with harmonic low");
    repeat (12) begin
      cycle();
      expect_outputs(1'b0, 1'b1, 1'b0, "armed with harmonic low");
    end
    pull_harmonic = 1'b0;
    expect_lock("lock once harmonic returns");
    end_case();

    begin_case("acquisition limit");
    clear_pulse(1'b0, 0.5, 1.0, "reset");
    pull_harmonic = 1'b1;
    expect_start("start-up with harmonic low");
    count = 0;
    while (count < dut.ACQUIRE_LIMIT + 8) begin
      cycle();
      count++;
      if (arm !== 1'b1)
        break;
      expect_outputs(1'b0, 1'b1, 1'b0, $sformatf("acquisition cycle %0d with harmonic low", count));
    end
    pull_harmonic = 1'b0;
    check(count == dut.ACQUIRE_LIMIT,
          $sformatf("restart after %0d armed cycles, expected %0d", count, dut.ACQUIRE_LIMIT));
    expect_outputs(1'b1, 1'b0, 1'b0, "restart");
    expect_start("after the restart");
    expect_lock("lock after the restart");
    end_case();

    begin_case("en low during preset");
    clear_pulse(1'b0, 0.5, 1.0, "reset");
    repeat (2) cycle();
    clear_pulse(1'b1, 0.6, 3.1, "preset");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("rst_n low during acquisition");
    clear_pulse(1'b0, 1.1, 0.4, "reset");
    expect_start("start-up");
    repeat (3) cycle();
    expect_outputs(1'b0, 1'b1, 1'b0, "acquiring");
    clear_pulse(1'b0, 1.3, 2.5, "acquisition");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("en low while locked");
    clear_pulse(1'b1, 0.7, 4.2, "locked");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("rst_n low while locked");
    clear_pulse(1'b0, 0.3, 5.0, "locked");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("rst_n glitch between edges");
    clear_pulse(1'b0, 1.7, 0.15, "locked");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("en glitch between edges");
    clear_pulse(1'b1, 0.3, 0.05, "locked");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    begin_case("en low after a restart");
    pull_harmonic = 1'b1;
    repeat (2) cycle();
    pull_harmonic = 1'b0;
    expect_outputs(1'b1, 1'b0, 1'b0, "restart");
    clear_pulse(1'b1, 1.0, 0.5, "restarting");
    expect_start("start-up");
    expect_lock("lock");
    end_case();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
