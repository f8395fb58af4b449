`timescale 1ns/1ps

module dll_controller #(
  parameter int START_CYCLES = 4,
  parameter int LOCK_CYCLES = 8,
  parameter int DROP_MISSES = 2,
  parameter int RESTART_MISSES = 32,
  parameter int RESTART_HARMONIC = 2,
  parameter int ACQUIRE_LIMIT = 96
) (
  input  logic clk_ctl,
  input  logic en,
  input  logic rst_n,
  input  logic early,
  input  logic late,
  input  logic harmonic,
  output logic preset,
  output logic arm,
  output logic lock
);

  // en low and rst_n low both clear every register at once
  logic clear_n;
  assign clear_n = en & rst_n;

  logic in_window;
  assign in_window = !early && late && harmonic;

  logic [2:0] start_count;
  logic [3:0] hit_count;
  logic [5:0] miss_count;
  logic [1:0] harmonic_count;
  logic [6:0] acquire_count;
  logic       locked_once;

  logic restart;
  always_comb begin
    restart = 1'b0;
    if (arm) begin
      if (locked_once)
        restart = (!in_window && miss_count == RESTART_MISSES - 1)
               || (!harmonic && harmonic_count == RESTART_HARMONIC - 1);
      else
        restart = !in_window && acquire_count == ACQUIRE_LIMIT - 1;
    end
  end

  // locked in the window with every counter saturated or cleared, no register
  // changes at the next edge, so the clock stops until an input moves
  logic settled;
  logic clock_enable;
  logic clk_gated;
  assign settled = arm && locked_once && lock && hit_count == LOCK_CYCLES - 1
                && miss_count == '0 && harmonic_count == '0;
  assign clock_enable = !(settled && in_window);

  dll_controller_clock_gate clock_gate (
    .clk(clk_ctl),
    .enable(clock_enable),
    .clk_gated(clk_gated)
  );

  // start-up from preset
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      start_count <= '0;
      preset <= 1'b1;
      arm <= 1'b0;
    end else if (restart) begin
      start_count <= '0;
      preset <= 1'b1;
      arm <= 1'b0;
    end else if (!arm) begin
      if (start_count == START_CYCLES - 1) begin
        preset <= 1'b0;
        arm <= 1'b1;
      end else begin
        start_count <= start_count + 1'b1;
      end
    end
  end

  // lock window and restart counters
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      hit_count <= '0;
      miss_count <= '0;
      harmonic_count <= '0;
      acquire_count <= '0;
      locked_once <= 1'b0;
      lock <= 1'b0;
    end else if (!arm) begin
      // a restart does not clear these, to keep the late inputs off most of the
      // registers. arm is low from the restart edge on, which clears them one
      // edge later, before they are read, and lock falls at the restart edge at
      // the latest, because every restart follows at least two misses
      hit_count <= '0;
      miss_count <= '0;
      harmonic_count <= '0;
      acquire_count <= '0;
      locked_once <= 1'b0;
      lock <= 1'b0;
    end else begin
      if (!locked_once && acquire_count != ACQUIRE_LIMIT - 1)
        acquire_count <= acquire_count + 1'b1;

      harmonic_count <= harmonic ? '0 : harmonic_count + 1'b1;

      if (in_window) begin
        miss_count <= '0;
        if (hit_count == LOCK_CYCLES - 1) begin
          lock <= 1'b1;
          locked_once <= 1'b1;
        end else begin
          hit_count <= hit_count + 1'b1;
        end
      end else begin
        hit_count <= '0;
        if (miss_count != RESTART_MISSES - 1)
          miss_count <= miss_count + 1'b1;
        if (miss_count == DROP_MISSES - 1)
          lock <= 1'b0;
      end
    end
  end

endmodule

// the kit's gate cell in synthesis, the same latch and AND in simulation
module dll_controller_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic clk_gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(clk_gated)
  );
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign clk_gated = clk & enable_latched;
`endif

endmodule

// d_cosim takes one input and one output vector, most significant bit first
module dll_controller_cosim (
  input  logic [5:0] in_bus,
  output logic [2:0] out_bus
);

  dll_controller controller (
    .clk_ctl(in_bus[5]),
    .en(in_bus[4]),
    .rst_n(in_bus[3]),
    .early(in_bus[2]),
    .late(in_bus[1]),
    .harmonic(in_bus[0]),
    .preset(out_bus[2]),
    .arm(out_bus[1]),
    .lock(out_bus[0])
  );

endmodule
