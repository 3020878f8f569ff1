`timescale 1ns / 1ps

module cal_fsm_tb;

  parameter int CYCLE_LIMIT = 30000;

  localparam real PERIOD_NS   = 100.0;
  localparam real UNIT_MA     = 0.08;
  localparam int  BASE_UNITS  = 78;
  localparam int  DONE_LIMIT  = 40;
  localparam int  WAIT_LIMIT  = 60;
  localparam int  HOLD_CYCLES = 8;
  localparam int  BITS        = 6;
  localparam int  PRINT_LIMIT = 50;
  localparam int  OPEN_AFTER  = 4;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  real        iref_ma = 0.5;
  logic       cmp;
  logic [5:0] code;
  logic       half;
  logic       cal_en;
  logic       strobe;
  logic       done;
  logic       bypass;

  int failures        = 0;
  int unknown_outputs = 0;
  int cycle           = 0;
  int longest         = 0;
  bit reset_seen      = 1'b0;
  bit armed           = 1'b0;

  cal_fsm dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .cmp    (cmp),
    .code   (code),
    .half   (half),
    .cal_en (cal_en),
    .strobe (strobe),
    .done   (done),
    .bypass (bypass)
  );

  calibration_model #(
    .UNIT_MA    (UNIT_MA),
    .BASE_UNITS (BASE_UNITS)
  ) model (
    .code    (code),
    .half    (half),
    .cal_en  (cal_en),
    .strobe  (strobe),
    .iref_ma (iref_ma),
    .cmp     (cmp)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // cycle limit
  always @(posedge clk) begin
    cycle++;
    if (cycle > CYCLE_LIMIT)
      $fatal(1, "the bench passed its limit of %0d clock cycles", CYCLE_LIMIT);
  end

  // unknown outputs, from the first clock edge after reset is first asserted
  always @(negedge rst_n) reset_seen = 1'b1;

  // icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so
  // x and z are found by reduction
  task automatic check_known(string moment);
    if (armed && (^{code, half, cal_en, strobe, done, bypass} === 1'bx)) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINT_LIMIT)
        $display("unknown output at %0.1f ns (%s): code %b half %b cal_en %b strobe %b done %b bypass %b",
                 $realtime, moment, code, half, cal_en, strobe, done, bypass);
      else if (unknown_outputs == PRINT_LIMIT + 1)
        $display("further unknown outputs are counted and not printed");
    end
  endtask

  always @(clk) begin
    if (clk && reset_seen) armed = 1'b1;
    check_known(clk ? "rising clock edge" : "falling clock edge");
  end

  always @(code or half or cal_en or strobe or done or bypass) check_known("output change");

  // checks
  function automatic int ideal_code(real target_ma);
    real steps = target_ma / UNIT_MA - BASE_UNITS;
    if (steps < 0.0)  return 0;
    if (steps >= 63.0) return 63;
    return int'($floor(steps));
  endfunction

  // lowest set bit of the code, the bit on trial during the search
  function automatic int trial_bit(logic [5:0] value);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (value[bit_index] === 1'b1) return bit_index;
    return -1;
  endfunction

  task automatic fail(string label, string message);
    failures++;
    $display("failure: %s: %s", label, message);
  endtask

  task automatic check_reset_state(string label, string moment);
    if (code !== 6'b100000 || half !== 1'b0 || cal_en !== 1'b1 || strobe !== 1'b0 || done !== 1'b0 || bypass !== 1'b1)
      fail(label, $sformatf("%s: code %b half %b cal_en %b strobe %b done %b bypass %b, not code 100000 half 0 cal_en 1 strobe 0 done 0 bypass 1",
                            moment, code, half, cal_en, strobe, done, bypass));
  endtask

  // rst_n moves this far after a rising clock edge, never on one
  function automatic real phase_ns(int number);
    return 5.0 + (number * 37) % 90;
  endfunction

  // reset asserted now and held for three clock edges
  task automatic hold_reset(string label, string when);
    rst_n = 1'b0;
    #1;
    check_reset_state(label, when);
    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset_state(label, "while reset is held");
    end
  endtask

  task automatic assert_reset(string label, int number);
    @(posedge clk);
    #(phase_ns(number));
    hold_reset(label, "just after reset");
  endtask

  task automatic release_reset(int number);
    @(posedge clk);
    #(phase_ns(number));
    rst_n = 1'b1;
  endtask

  // a search cut short by reset after the given number of clock edges
  task automatic interrupt(string label, int number, real target_ma, int edges);
    iref_ma = target_ma / 16.0;
    release_reset(number);
    repeat (edges) @(posedge clk);
    #(phase_ns(number + 1));
    hold_reset(label, $sformatf("just after reset at edge %0d", edges));
  endtask

  // one calibration from reset, left in reset afterwards
  task automatic calibrate(string label, int number, real target_ma);
    int         edges   = 0;
    int         strobes = 0;
    bit         strobe_before = 1'b0;
    bit         bypass_expected;
    logic [5:0] final_code;
    int         ideal = ideal_code(target_ma);

    iref_ma = target_ma / 16.0;
    release_reset(number);

    // search
    while (done !== 1'b1 && edges < WAIT_LIMIT) begin
      @(posedge clk);
      #1;
      edges++;
      if (strobe === 1'b1) begin
        strobes++;
        if (strobe_before) fail(label, $sformatf("strobe high for more than one cycle at edge %0d", edges));
      end
      strobe_before = strobe === 1'b1;
      if (done !== 1'b1 && (half !== 1'b0 || cal_en !== 1'b1))
        fail(label, $sformatf("half %b cal_en %b during the search at edge %0d", half, cal_en, edges));

      // rb's bypass closed up to the comparison of bit 2, open from bit 1's trial on
      if (done !== 1'b1) begin
        bypass_expected = strobes < OPEN_AFTER || (strobes == OPEN_AFTER && strobe === 1'b1);
        if (bypass !== bypass_expected)
          fail(label, $sformatf("bypass %b with the trial of bit %0d at edge %0d, not %b",
                                bypass, trial_bit(code), edges, bypass_expected));
      end
    end

    if (done !== 1'b1) begin
      fail(label, $sformatf("no done within %0d cycles of reset release", WAIT_LIMIT));
      assert_reset(label, number);
      return;
    end

    if (edges > longest) longest = edges;
    if (edges > DONE_LIMIT)
      fail(label, $sformatf("done %0d cycles after reset release, limit %0d", edges, DONE_LIMIT));
    if (strobes != BITS)
      fail(label, $sformatf("%0d strobes before done, not %0d", strobes, BITS));

    // final state
    final_code = code;
    if ((^final_code === 1'bx) || (final_code > ideal + 1) || (final_code + 1 < ideal))
      fail(label, $sformatf("final code %0d, ideal %0d", final_code, ideal));
    if (half !== 1'b1 || cal_en !== 1'b0 || strobe !== 1'b0 || bypass !== 1'b0)
      fail(label, $sformatf("half %b cal_en %b strobe %b bypass %b at done, not 1 0 0 0", half, cal_en, strobe, bypass));

    // held afterwards
    repeat (HOLD_CYCLES) begin
      @(posedge clk);
      #1;
      if (code !== final_code || half !== 1'b1 || cal_en !== 1'b0 || strobe !== 1'b0 || done !== 1'b1 || bypass !== 1'b0) begin
        fail(label, $sformatf("after done: code %b half %b cal_en %b strobe %b done %b bypass %b, not held",
                              code, half, cal_en, strobe, done, bypass));
        break;
      end
    end

    assert_reset(label, number);
  endtask

  function automatic string case_label(int number, real target_ma, string extra);
    return $sformatf("case %0d (target %0.4f mA, ideal code %0d%s)",
                     number, target_ma, ideal_code(target_ma), extra);
  endfunction

  // reset edges of the interrupted searches, the last one after done
  int  interrupt_edges [12] = '{1, 2, 3, 4, 6, 8, 13, 19, 24, 31, 33, 36};
  real sweep_ma [$];

  initial begin
    int  number;
    real target_ma;

    number = 0;

    // power-up, flops unknown until reset is asserted
    #130;
    rst_n = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #1;
      check_reset_state("power-up reset", "while reset is held");
    end

    // targets from below code 0 to above code 63, off and on the code steps
    for (int step = 0; step <= 283; step++)
      sweep_ma.push_back((BASE_UNITS - 3.9 + 0.25 * step) * UNIT_MA);
    for (int value = 0; value < 64; value += 7)
      sweep_ma.push_back((BASE_UNITS + value) * UNIT_MA);
    sweep_ma.push_back(0.0);
    sweep_ma.push_back(0.5 * BASE_UNITS * UNIT_MA);
    sweep_ma.push_back(2.0 * (BASE_UNITS + 63) * UNIT_MA);
    sweep_ma.push_back(8.0);

    foreach (sweep_ma[index]) begin
      number++;
      calibrate(case_label(number, sweep_ma[index], ""), number, sweep_ma[index]);
    end

    // reset in the middle of a search, then a calibration to a distant code
    foreach (interrupt_edges[index]) begin
      string label;
      number++;
      target_ma = (BASE_UNITS + 3 + 5 * index) * UNIT_MA + 0.3 * UNIT_MA;
      label = case_label(number, target_ma, $sformatf(", reset at edge %0d", interrupt_edges[index]));
      interrupt(label, number, (BASE_UNITS + 60 - 5 * index) * UNIT_MA, interrupt_edges[index]);
      calibrate(label, number, target_ma);
    end

    $display("%0d calibrations, longest %0d cycles from reset release to done", number, longest);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
