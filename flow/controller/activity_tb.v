`timescale 1ns/1ps

module controller_activity;

  localparam real PERIOD = 1.920;
  localparam integer SETTLE_CYCLES = 40;
  localparam integer WINDOW_CYCLES = 200;

  reg clk_ctl = 1'b0;
  reg en = 1'b0;
  reg rst_n = 1'b0;
  reg early = 1'b1;
  reg late = 1'b0;
  reg harmonic = 1'b0;
  wire preset, arm, lock;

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

  always #(PERIOD / 2) clk_ctl = ~clk_ctl;

  // samplers change a quarter period after the edge, as the line settles
  task cycles(input integer count);
    repeat (count) @(posedge clk_ctl);
    #(PERIOD / 4);
  endtask

  integer changes = 0;
  reg counting = 1'b0;

  always @(preset or arm or lock)
    if (counting)
      changes = changes + 1;

  initial begin
    #(PERIOD / 4);
    en = 1'b1;
    cycles(2);
    rst_n = 1'b1;

    // start-up and acquisition, then the window every cycle
    cycles(6);
    {early, late, harmonic} = 3'b011;
    cycles(SETTLE_CYCLES);
    if (preset !== 1'b0 || arm !== 1'b1 || lock !== 1'b1) begin
      $display("error: not locked after %0d cycles in the window", SETTLE_CYCLES);
      $finish;
    end

    // steady lock only
    $dumpfile(`VCD_FILE);
    $dumpvars(0, dut);
    counting = 1'b1;
    cycles(WINDOW_CYCLES);
    $dumpflush;
    $display("window_cycles = %0d", WINDOW_CYCLES);
    $display("output_changes = %0d", changes);
    $finish;
  end

endmodule
