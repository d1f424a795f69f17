`timescale 1ns/1ps

module ctrl_bench;

  localparam int MAX_CYCLES = 200000;
  localparam int SHOWN_FAILURES = 40;
  localparam int FIRST_DELTA = 60;
  localparam int LAST_DELTA = 90;
  localparam int CONVERSION = 0;
  localparam int PLUS = 1;
  localparam int MINUS = 2;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       CAL_REQ = 1'b0;
  logic       TEST = 1'b0;
  logic       FORCE_EN = 1'b0;
  logic [3:0] FORCE = 4'd0;
  logic       CMP1 = 1'b0;
  logic       CMP2 = 1'b0;

  // controller
  logic [9:0] DOUT;
  logic       DVALID;
  logic [3:0] CAL;
  logic       CAL_BUSY;
  logic       CAL_RANGE;
  logic       S1_SMP;
  logic       S1_RST;
  logic [6:0] S1_HI;
  logic [6:0] S1_LO;
  logic       CMP1_EN;
  logic       CMP2_EN;
  logic       AMP;
  logic       ORST;
  logic       S2_TRK;
  logic [5:0] S2_HI;
  logic [5:0] S2_LO;
  logic [3:0] CODE;

  sigstep_ctrl dut (.*);

  // reference
  logic [9:0] model_DOUT;
  logic       model_DVALID;
  logic [3:0] model_CAL;
  logic       model_CAL_BUSY;
  logic       model_CAL_RANGE;
  logic       model_S1_SMP;
  logic       model_S1_RST;
  logic [6:0] model_S1_HI;
  logic [6:0] model_S1_LO;
  logic       model_CMP1_EN;
  logic       model_CMP2_EN;
  logic       model_AMP;
  logic       model_ORST;
  logic       model_S2_TRK;
  logic [5:0] model_S2_HI;
  logic [5:0] model_S2_LO;
  logic [3:0] model_CODE;

  ctrl_model model (
      .CLK, .RST_N, .CAL_REQ, .TEST, .FORCE_EN, .FORCE, .CMP1, .CMP2,
      .DOUT(model_DOUT), .DVALID(model_DVALID), .CAL(model_CAL), .CAL_BUSY(model_CAL_BUSY),
      .CAL_RANGE(model_CAL_RANGE), .S1_SMP(model_S1_SMP), .S1_RST(model_S1_RST),
      .S1_HI(model_S1_HI), .S1_LO(model_S1_LO), .CMP1_EN(model_CMP1_EN),
      .CMP2_EN(model_CMP2_EN), .AMP(model_AMP), .ORST(model_ORST), .S2_TRK(model_S2_TRK),
      .S2_HI(model_S2_HI), .S2_LO(model_S2_LO), .CODE(model_CODE)
  );

  always #25 CLK = ~CLK;

  // bookkeeping
  int checks = 0;
  int failures = 0;
  int cycles = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= SHOWN_FAILURES) $display("FAIL at %0d ns, cycle %0d: %s", $time, cycles, what);
    end
  endtask

  // xorshift32, so that both simulators draw the same sequence
  bit [31:0] state = 32'h2545_f491;

  function automatic bit [31:0] draw();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state;
  endfunction

  function automatic int below(int limit);
    return int'(draw() % 32'(limit));
  endfunction

  // comparator stand-in
  // A target of -1 gives random decisions. Otherwise a measurement slot resolves
  // exactly that half-LSB code, and a conversion takes the listed decisions.
  int        plus_target = -1;
  int        minus_target = -1;
  int        stage1_target = -1;
  int        stage2_target = -1;
  bit [5:0]  stage1_pattern;
  bit [5:0]  stage2_pattern;
  bit [5:0]  slot_bits;
  bit [4:0]  slot_votes;
  bit        scramble_force = 1'b0;
  bit        reset_asserted = 1'b0;

  function automatic bit [5:0] stage2_bits(int fine);
    bit [5:0] bits;
    int rest = fine;
    if (fine >= 32) begin
      bits[5:4] = 2'b11;
      rest = fine - 32;
    end else if (fine >= 16) begin
      // the overlap pair takes either order
      bits[5:4] = draw() % 2 == 1 ? 2'b10 : 2'b01;
      rest = fine - 16;
    end else begin
      bits[5:4] = 2'b00;
    end
    bits[3:0] = 4'(rest);
    return bits;
  endfunction

  // Votes sit at the threshold, three of five for a one and two for a zero, so a
  // shifted majority always shows.
  function automatic bit [4:0] votes_for(bit majority);
    bit [4:0] pattern;
    int wanted = majority ? 3 : 2;
    for (int attempt = 0; attempt < 1000; attempt++) begin
      pattern = 5'(draw());
      if ($countones(pattern) == wanted) return pattern;
    end
    return majority ? 5'b10101 : 5'b01010;
  endfunction

  always @(negedge CLK) begin
    int target;
    int cycle;

    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("bench stopped after %0d cycles", MAX_CYCLES);
      $fatal(1, "no count");
    end

    cycle = model.cycle;
    if (!model.running || int'(model.slot) == CONVERSION) begin
      stage1_pattern = 6'(stage1_target);
      stage2_pattern = 6'(stage2_target);
      CMP1 = draw() % 2 == 1;
      CMP2 = draw() % 2 == 1;
      if (stage1_target >= 0 && cycle >= 2 && cycle <= 7) CMP1 = stage1_pattern[7 - cycle];
      if (stage2_target >= 0 && cycle >= 11 && cycle <= 16) CMP2 = stage2_pattern[16 - cycle];
    end else begin
      target = int'(model.slot) == PLUS ? plus_target : minus_target;
      if (cycle == 5) begin
        slot_bits  = target >= 0 ? stage2_bits(target / 2) : 6'(draw());
        slot_votes = target >= 0 ? votes_for(target % 2 == 1) : 5'(draw());
      end
      CMP2 = draw() % 2 == 1;
      if (cycle >= 6 && cycle <= 11) CMP2 = slot_bits[11 - cycle];
      if (cycle >= 12 && cycle <= 16) CMP2 = slot_votes[cycle - 12];
    end

    if (scramble_force) begin
      FORCE = 4'(draw());
      if (below(4) == 0) FORCE_EN = !FORCE_EN;
    end

    #5 if (reset_asserted) compare();
  end

  // every output against the reference, once a cycle
  logic [3:0] last_code = 4'd0;
  bit         reset_seen = 1'b1;

  always @(negedge RST_N) reset_seen = 1'b1;

  task automatic compare_port(input logic [9:0] seen, input logic [9:0] wanted, input string name);
    check(seen === wanted, $sformatf("%s is %0h, reference %0h (slot %0d, cycle %0d)",
                                     name, seen, wanted, model.slot, model.cycle));
  endtask

  task automatic compare();
    compare_port(DOUT, model_DOUT, "DOUT");
    compare_port(10'(DVALID), 10'(model_DVALID), "DVALID");
    compare_port(10'(CAL), 10'(model_CAL), "CAL");
    compare_port(10'(CAL_BUSY), 10'(model_CAL_BUSY), "CAL_BUSY");
    compare_port(10'(CAL_RANGE), 10'(model_CAL_RANGE), "CAL_RANGE");
    compare_port(10'(S1_SMP), 10'(model_S1_SMP), "S1_SMP");
    compare_port(10'(S1_RST), 10'(model_S1_RST), "S1_RST");
    compare_port(10'(S1_HI), 10'(model_S1_HI), "S1_HI");
    compare_port(10'(S1_LO), 10'(model_S1_LO), "S1_LO");
    compare_port(10'(CMP1_EN), 10'(model_CMP1_EN), "CMP1_EN");
    compare_port(10'(CMP2_EN), 10'(model_CMP2_EN), "CMP2_EN");
    compare_port(10'(AMP), 10'(model_AMP), "AMP");
    compare_port(10'(ORST), 10'(model_ORST), "ORST");
    compare_port(10'(S2_TRK), 10'(model_S2_TRK), "S2_TRK");
    compare_port(10'(S2_HI), 10'(model_S2_HI), "S2_HI");
    compare_port(10'(S2_LO), 10'(model_S2_LO), "S2_LO");
    compare_port(10'(CODE), 10'(model_CODE), "CODE");

    // switch rules that hold whatever the reference says
    check((S1_HI & S1_LO) == 7'd0 && (S2_HI & S2_LO) == 6'd0, "a capacitor driven HI and LO at once");
    if (!reset_seen)
      check(CODE === last_code || S2_TRK === 1'b1,
            $sformatf("CODE moved from %0d to %0d outside tracking", last_code, CODE));
    last_code  = CODE;
    reset_seen = !RST_N;
  endtask

  // slots seen on the controller's own outputs
  int plus_starts = 0;
  int conversion_starts = 0;
  int conversions_before_pair = -1;
  bit last_rst = 1'b0;
  bit last_smp = 1'b0;

  always @(posedge CLK) begin
    #2;
    if (S1_SMP && !last_smp) conversion_starts++;
    if (S1_RST && !last_rst && S1_LO[6]) begin
      if (conversions_before_pair < 0) conversions_before_pair = conversion_starts;
      plus_starts++;
    end
    last_rst = S1_RST;
    last_smp = S1_SMP;
  end

  always @(negedge RST_N) begin
    conversion_starts = 0;
    conversions_before_pair = -1;
  end

  // sequencing helpers, all bounded in cycles
  task automatic wait_cycle(input int slot, input int cycle, input int limit, input string what);
    int count = 0;
    do begin
      @(negedge CLK);
      count++;
    end while (!(model.running && int'(model.slot) == slot && model.cycle == cycle) && count < limit);
    check(count < limit, $sformatf("%s: slot %0d cycle %0d not reached in %0d cycles", what, slot, cycle, limit));
  endtask

  task automatic wait_settled(input int limit, input string what);
    int count = 0;
    while (model_CAL_BUSY && count < limit) begin
      @(negedge CLK);
      count++;
    end
    check(!CAL_BUSY, $sformatf("%s: calibration not finished in %0d cycles", what, limit));
  endtask

  // CAL_BUSY follows a request two clock edges after it is sampled
  task automatic request(input int hold);
    CAL_REQ = 1'b1;
    repeat (hold) @(negedge CLK);
    CAL_REQ = 1'b0;
    repeat (2) @(negedge CLK);
  endtask

  task automatic conversions(input int count);
    repeat (20 * count) @(negedge CLK);
  endtask

  task automatic reset_controller(input int hold);
    RST_N = 1'b0;
    repeat (hold) @(negedge CLK);
    RST_N = 1'b1;
  endtask

  // calibration table against rtl/caltable.py
  `include "sigstep_caltable.svh"

  logic [7:0] expected_table [FIRST_DELTA:LAST_DELTA];
  string      table_file;

  task automatic check_table();
    for (int delta = FIRST_DELTA; delta <= LAST_DELTA; delta++) expected_table[delta] = 8'hff;
    if (!$value$plusargs("table=%s", table_file)) table_file = "caltable_expected.hex";
    $readmemh(table_file, expected_table);
    for (int delta = FIRST_DELTA; delta <= LAST_DELTA; delta++)
      check(expected_table[delta] <= 8'd15 && caltable_code(7'(delta)) == 4'(expected_table[delta]),
            $sformatf("table gives %0d for delta %0d, rtl/caltable.py %0h",
                      caltable_code(7'(delta)), delta, expected_table[delta]));
  endtask

  // one test-mode pair with both codes chosen
  task automatic measure(input int plus_code, input int minus_code);
    int delta = plus_code > minus_code ? plus_code - minus_code : 0;
    bit range = delta < 67 || delta > 80 || plus_code == 0 || plus_code == 95
             || minus_code == 0 || minus_code == 95;

    wait_cycle(PLUS, 0, 80, "test pair");
    plus_target  = plus_code;
    minus_target = minus_code;
    wait_cycle(MINUS, 18, 40, "test pair result");
    check(DVALID && DOUT == 10'(delta),
          $sformatf("D+ %0d and D- %0d read %0d on DOUT (strobe %b)", plus_code, minus_code, DOUT, DVALID));
    check(CAL_RANGE == range,
          $sformatf("CAL_RANGE %b for D+ %0d and D- %0d", CAL_RANGE, plus_code, minus_code));
    if (delta >= FIRST_DELTA && delta <= LAST_DELTA)
      check(CAL == 4'(expected_table[delta]),
            $sformatf("CAL %0d for delta %0d, rtl/caltable.py %0d", CAL, delta, expected_table[delta]));
  endtask

  function automatic int floor_code(int delta);
    return 1 + below(94 - delta);
  endfunction

  // one directed conversion, both stages' decisions given
  task automatic convert(input bit [5:0] stage1, input bit [5:0] stage2, input int expected);
    wait_cycle(CONVERSION, 0, 60, "directed conversion");
    stage1_target = int'(stage1);
    stage2_target = int'(stage2);
    wait_cycle(CONVERSION, 18, 20, "directed conversion result");
    check(DVALID && DOUT == 10'(expected),
          $sformatf("decisions %06b and %06b gave %0d, expected %0d", stage1, stage2, DOUT, expected));
    stage1_target = -1;
    stage2_target = -1;
  endtask

  int pairs;
  int minus;
  logic [3:0] cal_before;

  initial begin
    check_table();

    // power-up
    // The clock runs before reset falls, because a two-state simulator starts every
    // register at zero and would see no edge on the internal reset otherwise.
    repeat (4) @(negedge CLK);
    RST_N = 1'b0;
    reset_asserted = 1'b1;
    repeat (5) @(negedge CLK);
    RST_N = 1'b1;
    wait_settled(200, "first calibration");
    check(plus_starts == 1, $sformatf("%0d pairs after reset, expected 1", plus_starts));
    check(conversions_before_pair == 4,
          $sformatf("%0d conversions before the first pair, expected 4", conversions_before_pair));

    // random decisions
    conversions(200);

    // clipping and the overlap pair
    convert(6'b000000, 6'b000000, 0);
    convert(6'b000000, 6'b100000, 0);
    convert(6'b000000, 6'b100001, 1);
    convert(6'b100000, 6'b010000, 512);
    convert(6'b100000, 6'b100000, 512);
    convert(6'b011111, 6'b111111, 527);
    convert(6'b111111, 6'b101111, 1023);
    convert(6'b111111, 6'b110000, 1023);
    convert(6'b111111, 6'b111111, 1023);

    // CAL_REQ in every cycle of a conversion, held one to three cycles
    for (int cycle = 0; cycle < 20; cycle++) begin
      wait_settled(200, "before a request");
      wait_cycle(CONVERSION, cycle, 100, "request");
      pairs = plus_starts;
      request(1 + cycle % 3);
      wait_settled(200, "request");
      check(plus_starts == pairs + 1,
            $sformatf("request in cycle %0d ran %0d pairs", cycle, plus_starts - pairs));
    end

    // CAL_REQ in every cycle of each half of a pair, which runs one more pair
    for (int cycle = 0; cycle < 40; cycle++) begin
      wait_settled(200, "before a request in a pair");
      request(1);
      wait_cycle(cycle < 20 ? PLUS : MINUS, cycle % 20, 80, "request in a pair");
      pairs = plus_starts;
      request(1);
      wait_settled(200, "request in a pair");
      check(plus_starts == pairs + 1,
            $sformatf("request in pair cycle %0d ran %0d more pairs", cycle, plus_starts - pairs));
    end

    // TEST raised in every cycle of a conversion, lowered in the same cycle of a later D-
    for (int cycle = 0; cycle < 20; cycle++) begin
      wait_settled(200, "before test mode");
      wait_cycle(CONVERSION, cycle, 60, "test mode");
      plus_target  = 40 + below(50);
      minus_target = plus_target - 60 - below(31);
      if (minus_target < 1) minus_target = 1;
      TEST = 1'b1;
      wait_cycle(MINUS, 18, 120, "test mode result");
      check(DVALID && DOUT == 10'(plus_target - minus_target),
            $sformatf("test mode read %0d for delta %0d", DOUT, plus_target - minus_target));
      wait_cycle(MINUS, cycle, 60, "leaving test mode");
      TEST = 1'b0;
      wait_settled(200, "after test mode");
      plus_target  = -1;
      minus_target = -1;
    end

    // every delta of the table window, then the ends of the range window and of the codes
    TEST = 1'b1;
    for (int delta = FIRST_DELTA; delta <= LAST_DELTA; delta++) begin
      minus = floor_code(delta);
      measure(minus + delta, minus);
    end
    measure(67, 1);
    measure(68, 1);
    measure(81, 1);
    measure(82, 1);
    measure(94, 28);
    measure(94, 27);
    measure(94, 14);
    measure(94, 13);
    measure(95, 23);
    measure(94, 22);
    measure(72, 0);
    measure(73, 1);
    measure(95, 15);
    measure(80, 0);
    measure(0, 0);
    measure(95, 95);
    measure(40, 50);
    TEST = 1'b0;
    plus_target  = -1;
    minus_target = -1;
    wait_settled(200, "after the delta sweep");

    // FORCE_EN toggled in every cycle of a conversion, FORCE moving every cycle
    for (int cycle = 0; cycle < 20; cycle++) begin
      wait_settled(200, "before forcing");
      cal_before = CAL;
      wait_cycle(CONVERSION, cycle, 60, "forcing");
      FORCE = CAL + 4'(1 + cycle % 15);
      FORCE_EN = 1'b1;
      conversions(2);
      check(CODE == FORCE && CAL == cal_before,
            $sformatf("CODE %0d and CAL %0d with %0d forced over %0d", CODE, CAL, FORCE, cal_before));
      wait_cycle(CONVERSION, cycle, 60, "forcing released");
      FORCE_EN = 1'b0;
      conversions(2);
      check(CODE == CAL, $sformatf("CODE %0d after forcing, CAL %0d", CODE, CAL));
    end

    // forcing and FORCE scrambled through a calibration
    scramble_force = 1'b1;
    for (int count = 0; count < 10; count++) begin
      request(1);
      wait_settled(200, "scrambled forcing");
      conversions(1 + below(3));
    end
    scramble_force = 1'b0;
    FORCE_EN = 1'b0;

    // asynchronous reset in every cycle of a conversion and of a pair
    for (int cycle = 0; cycle < 60; cycle++) begin
      wait_settled(200, "before reset");
      if (cycle >= 20) request(1);
      wait_cycle(cycle / 20, cycle % 20, 80, "reset");
      reset_controller(1 + cycle % 4);
      wait_settled(200, "after reset");
      check(conversions_before_pair == 4,
            $sformatf("%0d conversions before the pair after reset %0d", conversions_before_pair, cycle));
    end

    // random inputs
    for (int count = 0; count < 6000; count++) begin
      @(negedge CLK);
      if (below(64) == 0) CAL_REQ = !CAL_REQ;
      if (below(200) == 0) TEST = !TEST;
      if (below(40) == 0) FORCE_EN = !FORCE_EN;
      if (below(8) == 0) FORCE = 4'(draw());
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
