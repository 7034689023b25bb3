// Test-mode sequencer of TRICE: bursts the PA, stacks and strobes both comparators, latches the window bits.
`timescale 1ns / 1ps

module trice_seq (
    input  logic clk,      // 100 MHz test clock
    input  logic rst_n,
    input  logic start,    // asynchronous, a test begins on its rising edge
    input  logic pa_en,    // direct enable from the tester
    input  logic cmp_lo,
    input  logic cmp_hi,
    output logic pa_on,
    output logic stack,
    output logic strobe,
    output logic win_lo,
    output logic win_hi,
    output logic done
);

  // BURST TIMING, IN CLOCK CYCLES FROM THE BURST'S FIRST EDGE
  localparam logic [3:0] StackCycle  = 4'd4;   // 40 ns after pa_on
  localparam logic [3:0] StrobeCycle = 4'd5;   // 50 ns after pa_on
  localparam logic [3:0] LatchCycle  = 4'd6;
  localparam logic [3:0] BurstCycles = 4'd12;  // 120 ns

  logic [2:0] start_sync;
  logic       start_edge;
  logic       burst;
  logic [3:0] cycle;

  // START SYNCHRONISER AND EDGE
  // The synchroniser resets high, so a start held high through reset must be seen low before
  // its next rising edge can begin a burst.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) start_sync <= '1;
    else        start_sync <= {start_sync[1:0], start};
  end

  assign start_edge = start_sync[1] && !start_sync[2];

  // BURST COUNTER
  // A start edge during a burst is ignored, so a held or bouncing start cannot clear a result.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      burst <= 1'b0;
      cycle <= '0;
    end else if (!burst && start_edge) begin
      burst <= 1'b1;
      cycle <= 4'd1;
    end else if (burst) begin
      if (cycle == BurstCycles) begin
        burst <= 1'b0;
        cycle <= '0;
      end else begin
        cycle <= cycle + 4'd1;
      end
    end
  end

  // COMPARATOR CONTROL AND WINDOW BITS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stack  <= 1'b0;
      strobe <= 1'b0;
      win_lo <= 1'b0;
      win_hi <= 1'b0;
      done   <= 1'b0;
    end else if (!burst && start_edge) begin
      stack  <= 1'b0;
      strobe <= 1'b0;
      win_lo <= 1'b0;
      win_hi <= 1'b0;
      done   <= 1'b0;
    end else if (burst) begin
      if (cycle == StackCycle) stack <= 1'b1;
      if (cycle == StrobeCycle) strobe <= 1'b1;
      if (cycle == LatchCycle) begin
        win_lo <= cmp_lo;
        win_hi <= cmp_hi;
        stack  <= 1'b0;
        strobe <= 1'b0;
      end
      // done does not wait for pa_on, which pa_en may hold high
      if (cycle == BurstCycles) done <= 1'b1;
    end
  end

  assign pa_on = burst || pa_en;

endmodule
