// Self-checking testbench of the sequencer around a behavioural model of the PA, detector and comparators.
`timescale 1ns / 1ps

module seq_bench;

  // TIMING
  localparam real ClockPeriod = 10.0;
  localparam real StackRise   = 40.0;
  localparam real StrobeRise  = 50.0;
  localparam real LatchTime   = 60.0;
  localparam real BurstLength = 120.0;
  localparam real Tolerance   = 0.01;

  // ANALOG SIDE
  localparam real ThresholdLowDbm  = -1.0;
  localparam real ThresholdHighDbm = 6.4;
  localparam real DetectorSettle   = 30.0;   // after pa_on rises
  localparam real DecisionDelay    = 1.5;    // after strobe rises

  localparam int Outputs  = 6;
  localparam int MaxEdges = 32;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic pa_en;
  logic cmp_lo;
  logic cmp_hi;
  logic pa_on;
  logic stack;
  logic strobe;
  logic win_lo;
  logic win_hi;
  logic done;

  trice_seq dut (
      .clk   (clk),
      .rst_n (rst_n),
      .start (start),
      .pa_en (pa_en),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .pa_on (pa_on),
      .stack (stack),
      .strobe(strobe),
      .win_lo(win_lo),
      .win_hi(win_hi),
      .done  (done)
  );

  always #(ClockPeriod / 2) clk = ~clk;

  // PA, DETECTOR AND COMPARATORS
  real pa_power_dbm;
  real pa_on_rise;
  real stack_rise;

  always @(posedge pa_on) pa_on_rise = $realtime;
  always @(posedge stack) stack_rise = $realtime;

  initial begin
    cmp_lo = 1'bx;
    cmp_hi = 1'bx;
  end

  // The decision looks back 1 ps after strobe rises, so a stack edge in the same time step
  // is always seen, whichever process the simulator runs first.
  always @(posedge strobe) begin : decision
    real strobe_rise;
    logic stacked;
    logic settled;
    strobe_rise = $realtime;
    #0.001;
    stacked = stack === 1'b1 && strobe_rise - stack_rise >= ClockPeriod - Tolerance;
    settled = pa_on === 1'b1 && strobe_rise - pa_on_rise >= DetectorSettle;
    #(DecisionDelay - 0.001);
    if (stacked && settled) begin
      cmp_lo = pa_power_dbm > ThresholdLowDbm;
      cmp_hi = pa_power_dbm > ThresholdHighDbm;
    end else begin
      cmp_lo = 1'bx;
      cmp_hi = 1'bx;
    end
  end

  // FAILURES
  int failures = 0;
  string sequence_name = "power-up";
  real origin = 0.0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s", sequence_name, message);
  endtask

  function automatic string output_name(input int index);
    case (index)
      0: return "pa_on";
      1: return "stack";
      2: return "strobe";
      3: return "win_lo";
      4: return "win_hi";
      default: return "done";
    endcase
  endfunction

  function automatic string edge_name(input logic value);
    if (value === 1'b1) return "rise";
    if (value === 1'b0) return "fall";
    return $sformatf("change to %b", value);
  endfunction

  task automatic check_value(input string name, input logic actual, input logic expected);
    if (actual !== expected)
      fail($sformatf("%s is %b at %+0.1f ns, expected %b", name, actual, $realtime - origin, expected));
  endtask

  task automatic check_at_rest();
    check_value("pa_on", pa_on, 1'b0);
    check_value("stack", stack, 1'b0);
    check_value("strobe", strobe, 1'b0);
    check_value("win_lo", win_lo, 1'b0);
    check_value("win_hi", win_hi, 1'b0);
    check_value("done", done, 1'b0);
  endtask

  // EDGE LOG
  logic [0:Outputs-1] watched;
  assign watched = {pa_on, stack, strobe, win_lo, win_hi, done};

  logic checking = 1'b0;
  real  edge_time    [0:Outputs-1][0:MaxEdges-1];
  logic edge_value   [0:Outputs-1][0:MaxEdges-1];
  int   edge_count   [0:Outputs-1];
  real  expect_time  [0:Outputs-1][0:MaxEdges-1];
  logic expect_value [0:Outputs-1][0:MaxEdges-1];
  int   expect_count [0:Outputs-1];

  task automatic record_edge(input int index, input logic value);
    if (checking) begin
      if (value !== 1'b0 && value !== 1'b1)
        fail($sformatf("%s went %b at %+0.1f ns", output_name(index), value, $realtime - origin));
      if (edge_count[index] < MaxEdges) begin
        edge_time[index][edge_count[index]]  = $realtime;
        edge_value[index][edge_count[index]] = value;
      end
      edge_count[index]++;
    end
  endtask

  for (genvar index = 0; index < Outputs; index++) begin : monitor
    always @(watched[index]) record_edge(index, watched[index]);
  end

  task automatic expect_edge(input int index, input real at, input logic value);
    expect_time[index][expect_count[index]]  = at;
    expect_value[index][expect_count[index]] = value;
    expect_count[index]++;
  endtask

  task automatic check_edges;
    for (int index = 0; index < Outputs; index++) begin
      if (edge_count[index] > MaxEdges) begin
        fail($sformatf("%s changed %0d times", output_name(index), edge_count[index]));
        edge_count[index] = MaxEdges;
      end
      for (int k = 0; k < edge_count[index] || k < expect_count[index]; k++) begin
        if (k >= edge_count[index])
          fail($sformatf("%s has no %s at %+0.1f ns", output_name(index),
                         edge_name(expect_value[index][k]), expect_time[index][k] - origin));
        else if (k >= expect_count[index])
          fail($sformatf("%s has an extra %s at %+0.1f ns", output_name(index),
                         edge_name(edge_value[index][k]), edge_time[index][k] - origin));
        else if (edge_value[index][k] !== expect_value[index][k] ||
                 edge_time[index][k] < expect_time[index][k] - Tolerance ||
                 edge_time[index][k] > expect_time[index][k] + Tolerance)
          fail($sformatf("%s has a %s at %+0.1f ns, expected a %s at %+0.1f ns", output_name(index),
                         edge_name(edge_value[index][k]), edge_time[index][k] - origin,
                         edge_name(expect_value[index][k]), expect_time[index][k] - origin));
      end
      edge_count[index] = 0;
      expect_count[index] = 0;
    end
  endtask

  // SEQUENCE HELPERS
  logic last_lo;
  logic last_hi;
  logic last_done;

  task automatic begin_sequence(input string name, input real power_dbm);
    check_edges();
    sequence_name = name;
    pa_power_dbm = power_dbm;
    #(4 * ClockPeriod);
  endtask

  task automatic wait_until(input real at);
    if (at > $realtime) #(at - $realtime);
  endtask

  // start rises 3 ns after a clock edge, and the synchroniser starts the burst on the third
  // edge after that.
  task automatic raise_start;
    @(posedge clk);
    #3 start = 1'b1;
    origin = $realtime - 3.0 + 3 * ClockPeriod;
  endtask

  task automatic pulse_start;
    raise_start();
    #20 start = 1'b0;
  endtask

  task automatic expect_burst(input logic lo, input logic hi, input bit pa_on_follows);
    if (pa_on_follows) begin
      expect_edge(0, origin, 1'b1);
      expect_edge(0, origin + BurstLength, 1'b0);
    end
    expect_edge(1, origin + StackRise, 1'b1);
    expect_edge(1, origin + LatchTime, 1'b0);
    expect_edge(2, origin + StrobeRise, 1'b1);
    expect_edge(2, origin + LatchTime, 1'b0);
    if (last_lo) expect_edge(3, origin, 1'b0);
    if (lo) expect_edge(3, origin + LatchTime, 1'b1);
    if (last_hi) expect_edge(4, origin, 1'b0);
    if (hi) expect_edge(4, origin + LatchTime, 1'b1);
    if (last_done) expect_edge(5, origin, 1'b0);
    expect_edge(5, origin + BurstLength, 1'b1);
    last_lo = lo;
    last_hi = hi;
    last_done = 1'b1;
  endtask

  task automatic check_bits(input logic lo, input logic hi);
    wait_until(origin + LatchTime + 1.0);
    check_value("win_lo", win_lo, lo);
    check_value("win_hi", win_hi, hi);
    wait_until(origin + BurstLength + 1.0);
    check_value("done", done, 1'b1);
    check_value("win_lo", win_lo, lo);
    check_value("win_hi", win_hi, hi);
  endtask

  task automatic normal_test(input string name, input real power_dbm, input logic lo, input logic hi);
    begin_sequence(name, power_dbm);
    pulse_start();
    expect_burst(lo, hi, 1'b1);
    check_bits(lo, hi);
    check_value("pa_on", pa_on, 1'b0);
    wait_until(origin + BurstLength + 5 * ClockPeriod);
  endtask

  // TEST SEQUENCES
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    pa_en = 1'b0;
    pa_power_dbm = -100.0;
    for (int index = 0; index < Outputs; index++) begin
      edge_count[index] = 0;
      expect_count[index] = 0;
    end
    #(2.5 * ClockPeriod) rst_n = 1'b1;
    #(2 * ClockPeriod);

    sequence_name = "rest after reset";
    check_at_rest();
    last_lo = 1'b0;
    last_hi = 1'b0;
    last_done = 1'b0;
    checking = 1'b1;

    normal_test("normal test", 3.9, 1'b1, 1'b0);
    normal_test("above the window", 8.0, 1'b1, 1'b1);
    normal_test("dead PA", -30.0, 1'b0, 1'b0);
    normal_test("detuned PA", -3.0, 1'b0, 1'b0);
    normal_test("normal test again", 3.9, 1'b1, 1'b0);

    // start held high until long after done
    begin_sequence("start held high", 3.9);
    raise_start();
    expect_burst(1'b1, 1'b0, 1'b1);
    check_bits(1'b1, 1'b0);
    wait_until(origin + 2 * BurstLength);
    start = 1'b0;
    wait_until(origin + 3 * BurstLength);

    // second start during the burst
    begin_sequence("second start during a burst", 8.0);
    pulse_start();
    expect_burst(1'b1, 1'b1, 1'b1);
    wait_until(origin + StrobeRise + 3.0);
    start = 1'b1;
    #20 start = 1'b0;
    check_bits(1'b1, 1'b1);
    wait_until(origin + 2 * BurstLength);

    // pa_en high through a whole test
    begin_sequence("pa_en high", 3.9);
    @(posedge clk);
    #4 pa_en = 1'b1;
    expect_edge(0, $realtime, 1'b1);
    #(3 * ClockPeriod);
    pulse_start();
    expect_burst(1'b1, 1'b0, 1'b0);
    check_bits(1'b1, 1'b0);
    check_value("pa_on", pa_on, 1'b1);
    wait_until(origin + BurstLength + 2 * ClockPeriod + 4.0);
    pa_en = 1'b0;
    expect_edge(0, $realtime, 1'b0);
    #(5 * ClockPeriod);

    // reset between strobe and latch
    begin_sequence("reset in mid-burst", 3.9);
    pulse_start();
    expect_edge(0, origin, 1'b1);
    expect_edge(1, origin + StackRise, 1'b1);
    expect_edge(2, origin + StrobeRise, 1'b1);
    if (last_lo) expect_edge(3, origin, 1'b0);
    if (last_hi) expect_edge(4, origin, 1'b0);
    if (last_done) expect_edge(5, origin, 1'b0);
    wait_until(origin + StrobeRise + 5.0);
    rst_n = 1'b0;
    expect_edge(0, $realtime, 1'b0);
    expect_edge(1, $realtime, 1'b0);
    expect_edge(2, $realtime, 1'b0);
    #(1.5 * ClockPeriod);
    check_at_rest();
    #(0.8 * ClockPeriod) rst_n = 1'b1;
    wait_until(origin + BurstLength + 5 * ClockPeriod);
    check_value("done", done, 1'b0);
    last_lo = 1'b0;
    last_hi = 1'b0;
    last_done = 1'b0;

    normal_test("normal test after reset", 3.9, 1'b1, 1'b0);

    // start held high through a reset pulse, then lowered and raised again
    begin_sequence("start held high through reset", 3.9);
    raise_start();
    expect_burst(1'b1, 1'b0, 1'b1);
    check_bits(1'b1, 1'b0);
    wait_until(origin + BurstLength + 3 * ClockPeriod + 4.0);
    rst_n = 1'b0;
    if (last_lo) expect_edge(3, $realtime, 1'b0);
    if (last_hi) expect_edge(4, $realtime, 1'b0);
    if (last_done) expect_edge(5, $realtime, 1'b0);
    last_lo = 1'b0;
    last_hi = 1'b0;
    last_done = 1'b0;
    #(2.3 * ClockPeriod) rst_n = 1'b1;
    #(2 * BurstLength);
    check_at_rest();
    start = 1'b0;
    normal_test("start raised again after reset", 3.9, 1'b1, 1'b0);

    check_edges();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
