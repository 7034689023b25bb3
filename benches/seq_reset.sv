// Reset test of the sequencer with unknown inputs under reset and random known inputs after it.
`timescale 1ns / 1ps

module seq_reset;

  localparam real ClockPeriod     = 10.0;
  localparam int  ResetCycles     = 5;
  localparam int  FreeCycles      = 30;
  localparam int  ReportedSamples = 20;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic cmp_lo = 1'bx;
  logic cmp_hi = 1'bx;
  logic [5:0] outputs_low;    // pa_on stack strobe win_lo win_hi done, pa_en held low
  logic [5:0] outputs_high;   // the same with pa_en held high

  // pa_en is a static tester pin that passes straight to pa_on, so each copy holds it at a
  // known level. An unknown pa_en would make pa_on unknown whatever reset does.
  trice_seq held_low (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .pa_en (1'b0),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .pa_on (outputs_low[5]),
      .stack (outputs_low[4]),
      .strobe(outputs_low[3]),
      .win_lo(outputs_low[2]),
      .win_hi(outputs_low[1]),
      .done  (outputs_low[0])
  );

  trice_seq held_high (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .pa_en (1'b1),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .pa_on (outputs_high[5]),
      .stack (outputs_high[4]),
      .strobe(outputs_high[3]),
      .win_lo(outputs_high[2]),
      .win_hi(outputs_high[1]),
      .done  (outputs_high[0])
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // INPUTS
  // Every 3 ns, off the clock's grid, start, cmp_lo and cmp_hi each take 0, 1 or x while rst_n is
  // not high, and a random 0 or 1 after release. In silicon the synchroniser and the comparators
  // resolve to one level or the other, so an x after release would only test the simulator.
  integer seed = 7;

  function automatic logic pick(input bit known);
    case ($unsigned($random(seed)) % (known ? 2 : 3))
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic drive_inputs;
    start  = pick(rst_n === 1'b1);
    cmp_lo = pick(rst_n === 1'b1);
    cmp_hi = pick(rst_n === 1'b1);
  endtask

  always #3 drive_inputs();
  always @(posedge rst_n) drive_inputs();

  // COUNT
  int unknowns = 0;
  logic counting = 1'b0;

  function automatic string output_name(input int index);
    case (index)
      5: return "pa_on";
      4: return "stack";
      3: return "strobe";
      2: return "win_lo";
      1: return "win_hi";
      default: return "done";
    endcase
  endfunction

  task automatic count_copy(input string copy, input logic [5:0] outputs);
    for (int index = 5; index >= 0; index--) begin
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknowns++;
        if (unknowns <= ReportedSamples)
          $display("UNKNOWN %s.%s is %b at %0.1f ns", copy, output_name(index), outputs[index], $realtime);
      end
    end
  endtask

  always #1 if (counting) begin
    count_copy("held_low", outputs_low);
    count_copy("held_high", outputs_high);
  end

  // BURSTS AFTER RELEASE
  // A zero only stands if each release was followed by at least one whole burst, with its bits
  // latched from the known comparators.
  int bursts = 0;
  bit uncovered = 1'b0;

  always @(posedge outputs_low[0]) bursts++;

  task automatic release_and_run(input string name);
    int first;
    rst_n = 1'b1;
    first = bursts;
    #(FreeCycles * ClockPeriod);
    $display("whole bursts after %s: %0d", name, bursts - first);
    if (bursts == first) uncovered = 1'b1;
  endtask

  task automatic assert_reset;
    @(negedge clk);
    #2 rst_n = 1'b0;
    #1 counting = 1'b1;
    #(ResetCycles * ClockPeriod - 1.0);
  endtask

  // SEQUENCE
  // Outputs are sampled once a nanosecond from 1 ns after reset is first asserted to the end.
  // Reset is asserted once after power-up and again after free running, when a burst started by
  // the random start may be under way, and each release is followed by free running.
  initial begin
    #(2.5 * ClockPeriod);
    assert_reset();
    release_and_run("the first release");
    assert_reset();
    release_and_run("the second release");
    if (unknowns == 0 && uncovered) $fatal(1, "a release was followed by no whole burst");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
