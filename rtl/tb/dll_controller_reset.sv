`timescale 1ns/1ps

module dll_controller_reset;

  localparam real HALF_CYCLE = 0.96;
  localparam int CHECK_CYCLES = 60;

  // every input is unknown at power-up
  logic clk_ctl;
  logic early, late, harmonic;
  logic en_a, rst_n_a;
  logic en_b, rst_n_b;
  logic preset_a, arm_a, lock_a;
  logic preset_b, arm_b, lock_b;

  // a is cleared by rst_n, b by en
  dll_controller controller_a (
    .clk_ctl(clk_ctl),
    .en(en_a),
    .rst_n(rst_n_a),
    .early(early),
    .late(late),
    .harmonic(harmonic),
    .preset(preset_a),
    .arm(arm_a),
    .lock(lock_a)
  );

  dll_controller controller_b (
    .clk_ctl(clk_ctl),
    .en(en_b),
    .rst_n(rst_n_b),
    .early(early),
    .late(late),
    .harmonic(harmonic),
    .preset(preset_b),
    .arm(arm_b),
    .lock(lock_b)
  );

  // outputs seen unknown, each counted once
  logic [5:0] outputs;
  assign outputs = {preset_a, arm_a, lock_a, preset_b, arm_b, lock_b};

  bit [5:0] seen = '0;
  int samples = 0;
  int unknown_samples = 0;

  function automatic string output_name(input int index);
    case (index)
      5: return "rst_n case, preset";
      4: return "rst_n case, arm";
      3: return "rst_n case, lock";
      2: return "en case, preset";
      1: return "en case, arm";
      default: return "en case, lock";
    endcase
  endfunction

  task automatic sample;
    samples++;
    for (int i = 0; i < 6; i++) begin
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_samples++;
        if (!seen[i])
          $display("unknown after release: %s = %b at %0.3f ns", output_name(i), outputs[i], $realtime);
        seen[i] = 1'b1;
      end
    end
  endtask

  function automatic int count_seen;
    count_seen = 0;
    for (int i = 0; i < 6; i++)
      count_seen += seen[i];
  endfunction

  initial begin
    // pins come up after power-up with the controllers cleared
    #0.3;
    clk_ctl = 1'b0;
    en_a = 1'b1;
    rst_n_a = 1'b0;
    en_b = 1'b0;
    rst_n_b = 1'b1;
    fork
      forever #(HALF_CYCLE) clk_ctl = ~clk_ctl;
    join_none

    // release between edges, with the samplers still unknown
    repeat (3) @(posedge clk_ctl);
    #0.5;
    rst_n_a = 1'b1;
    en_b = 1'b1;
    #0.001;
    sample();

    // samplers known two cycles after release, then acquisition, lock, two misses and a
    // harmonic restart
    @(posedge clk_ctl);
    #0.2;
    sample();
    @(posedge clk_ctl);
    #0.2;
    sample();
    {early, late, harmonic} = 3'b101;
    for (int count = 0; count < CHECK_CYCLES; count++) begin
      @(negedge clk_ctl);
      sample();
      if (count == 6)
        {early, late, harmonic} = 3'b011;
      else if (count == 20)
        {early, late, harmonic} = 3'b111;
      else if (count == 24)
        {early, late, harmonic} = 3'b011;
      else if (count == 34)
        {early, late, harmonic} = 3'b010;
      else if (count == 36)
        {early, late, harmonic} = 3'b101;
      @(posedge clk_ctl);
      #0.2;
      sample();
    end

    $display("%0d of 6 outputs unknown after release, in %0d of %0d output samples",
             count_seen(), unknown_samples, 6 * samples);
    $display("reset_unknowns = %0d", count_seen());
    $finish;
  end

endmodule
