`timescale 1ns/1ps

module ctrl_bench #(
    parameter int WARMUP    = 4,
    parameter int AVG_PAIRS = 8
);

  localparam int MAX_CYCLES = 400000;
  localparam int SHOWN_FAILURES = 40;
  localparam int FIRST_DELTA = 120;
  localparam int LAST_DELTA = 184;
  localparam int TOP_CODE = 191;
  localparam int MAX_PAIRS = 16;
  localparam int CONVERSION = 0;
  localparam int PLUS = 1;
  localparam int MINUS = 2;
  // a run with its request, the conversions before it and the first one after it
  localparam int RUN_LIMIT = 40 * AVG_PAIRS + 20 * WARMUP + 120;

  logic       CLK = 1'b0;
  logic       RST_N = 1'b1;
  logic       CAL_REQ = 1'b0;
  logic       TEST = 1'b0;
  logic       FORCE_EN = 1'b0;
  logic [3:0] FORCE = 4'd0;
  logic       CAL_AVG = 1'b0;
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
  logic [6:0] S2_HI;
  logic [6:0] S2_LO;
  logic [3:0] CODE;

  sigstep_ctrl #(.WARMUP(WARMUP), .AVG_PAIRS(AVG_PAIRS)) dut (.*);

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
  logic [6:0] model_S2_HI;
  logic [6:0] model_S2_LO;
  logic [3:0] model_CODE;

  ctrl_model #(.WARMUP(WARMUP), .AVG_PAIRS(AVG_PAIRS)) model (
      .CLK, .RST_N, .CAL_REQ, .TEST, .FORCE_EN, .FORCE, .CAL_AVG, .CMP1, .CMP2,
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
  // A target of -1 gives random decisions. Otherwise each pair of a run resolves exactly
  // its quarter-LSB codes, and a conversion takes the listed decisions.
  int        plus_targets[MAX_PAIRS];
  int        minus_targets[MAX_PAIRS];
  int        stage1_target = -1;
  int        stage2_target = -1;
  bit [5:0]  stage1_pattern;
  bit [5:0]  stage2_pattern;
  bit [5:0]  slot_bits;
  bit        slot_half;
  bit [4:0]  slot_votes;
  bit        scramble_force = 1'b0;
  bit        reset_asserted = 1'b0;

  function automatic void aim(input int plus_code, input int minus_code);
    for (int pair = 0; pair < MAX_PAIRS; pair++) begin
      plus_targets[pair]  = plus_code;
      minus_targets[pair] = minus_code;
    end
  endfunction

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
      target = model.pair >= MAX_PAIRS ? -1
             : int'(model.slot) == PLUS ? plus_targets[model.pair] : minus_targets[model.pair];
      if (cycle == 5) begin
        slot_bits  = target >= 0 ? stage2_bits(target / 4) : 6'(draw());
        slot_half  = target >= 0 ? target / 2 % 2 == 1 : draw() % 2 == 1;
        slot_votes = target >= 0 ? votes_for(target % 2 == 1) : 5'(draw());
      end
      CMP2 = draw() % 2 == 1;
      if (cycle >= 6 && cycle <= 11) CMP2 = slot_bits[11 - cycle];
      if (cycle == 12) CMP2 = slot_half;
      if (cycle >= 13 && cycle <= 17) CMP2 = slot_votes[cycle - 13];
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

    // rules that hold whatever the reference says
    check((S1_HI & S1_LO) == 7'd0 && (S2_HI & S2_LO) == 7'd0, "a capacitor driven HI and LO at once");
    if (!reset_seen)
      check(CODE === last_code || S2_TRK === 1'b1,
            $sformatf("CODE moved from %0d to %0d outside tracking", last_code, CODE));
    if (model.running && int'(model.slot) != CONVERSION)
      check(CAL_BUSY === 1'b1, "CAL_BUSY low in a measurement cycle");
    if (model.running && int'(model.slot) == CONVERSION)
      check(S2_HI[1:0] === 2'b00 && S2_LO[1:0] === 2'b00, "0.5 q or 0.25 q step moved in a conversion");
    last_code  = CODE;
    reset_seen = !RST_N;
  endtask

  // slots and strobes seen on the controller's own outputs
  int plus_starts = 0;
  int conversion_starts = 0;
  int conversions_before_pair = -1;
  int measurement_strobes = 0;
  bit last_rst = 1'b0;
  bit last_smp = 1'b0;

  always @(posedge CLK) begin
    #2;
    if (S1_SMP && !last_smp) conversion_starts++;
    if (S1_RST && !last_rst && S1_LO[6]) begin
      if (conversions_before_pair < 0) conversions_before_pair = conversion_starts;
      plus_starts++;
    end
    if (DVALID && model.running && int'(model.slot) != CONVERSION) measurement_strobes++;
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

  // a pair of a run, counted from 0
  task automatic wait_pair(input int slot, input int pair, input int cycle, input int limit, input string what);
    int count = 0;
    do begin
      @(negedge CLK);
      count++;
    end while (!(model.running && int'(model.slot) == slot && model.pair == pair && model.cycle == cycle)
               && count < limit);
    check(count < limit, $sformatf("%s: pair %0d slot %0d cycle %0d not reached in %0d cycles",
                                   what, pair, slot, cycle, limit));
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
      check(expected_table[delta] <= 8'd15 && caltable_code(8'(delta)) == 4'(expected_table[delta]),
            $sformatf("table gives %0d for delta %0d, rtl/caltable.py %0h",
                      caltable_code(8'(delta)), delta, expected_table[delta]));
  endtask

  // expected results, worked out here apart from the reference
  function automatic int pair_delta(int plus_code, int minus_code);
    return plus_code > minus_code ? plus_code - minus_code : 0;
  endfunction

  function automatic bit pair_range(int plus_code, int minus_code);
    int delta = pair_delta(plus_code, minus_code);
    return delta < 134 || delta > 160 || plus_code == 0 || plus_code == TOP_CODE
        || minus_code == 0 || minus_code == TOP_CODE;
  endfunction

  // half-LSB delta on DOUT[6:0] with the quarter on DOUT[7]
  function automatic logic [9:0] readout(int delta);
    return {2'd0, 1'(delta % 2), 7'(delta / 2)};
  endfunction

  function automatic int run_mean();
    int sum = 0;
    for (int pair = 0; pair < AVG_PAIRS; pair++) sum += pair_delta(plus_targets[pair], minus_targets[pair]);
    return (sum + AVG_PAIRS / 2) / AVG_PAIRS;
  endfunction

  function automatic bit run_range();
    bit range = 1'b0;
    for (int pair = 0; pair < AVG_PAIRS; pair++) range |= pair_range(plus_targets[pair], minus_targets[pair]);
    return range;
  endfunction

  task automatic check_code(input int delta, input string what);
    if (delta >= FIRST_DELTA && delta <= LAST_DELTA)
      check(CAL == 4'(expected_table[delta]),
            $sformatf("%s: CAL %0d for delta %0d, rtl/caltable.py %0d", what, CAL, delta, expected_table[delta]));
  endtask

  // one two-cycle test-mode pair with both codes chosen
  task automatic measure(input int plus_code, input int minus_code);
    int delta = pair_delta(plus_code, minus_code);

    wait_cycle(PLUS, 0, 80, "test pair");
    aim(plus_code, minus_code);
    wait_cycle(MINUS, 19, 40, "test pair result");
    check(DVALID && DOUT == readout(delta),
          $sformatf("D+ %0d and D- %0d read %0h on DOUT (strobe %b)", plus_code, minus_code, DOUT, DVALID));
    check(CAL_RANGE == pair_range(plus_code, minus_code),
          $sformatf("CAL_RANGE %b for D+ %0d and D- %0d", CAL_RANGE, plus_code, minus_code));
    check_code(delta, "test pair");
  endtask

  function automatic int floor_code(int delta);
    return 1 + below(TOP_CODE - 1 - delta);
  endfunction

  // one averaged run on request, its codes already aimed
  task automatic average(input string what);
    int pairs;
    int mean = run_mean();

    wait_settled(RUN_LIMIT, {what, ", before the run"});
    CAL_AVG = 1'b1;
    pairs = plus_starts;
    request(1);
    wait_settled(RUN_LIMIT, what);
    check(plus_starts - pairs == AVG_PAIRS,
          $sformatf("%s: %0d pairs in an averaged run", what, plus_starts - pairs));
    check(CAL_RANGE == run_range(), $sformatf("%s: CAL_RANGE %b", what, CAL_RANGE));
    check_code(mean, what);
    check(CODE == CAL, $sformatf("%s: CODE %0d, CAL %0d", what, CODE, CAL));
  endtask

  // one averaged run in test mode, its codes aimed before it starts
  task automatic average_readout(input string what);
    int strobes;
    int mean = run_mean();

    wait_pair(PLUS, 0, 0, RUN_LIMIT, what);
    strobes = measurement_strobes;
    wait_pair(MINUS, AVG_PAIRS - 1, 19, RUN_LIMIT, what);
    check(DVALID && DOUT == readout(mean),
          $sformatf("%s: mean %0d read %0h on DOUT (strobe %b)", what, mean, DOUT, DVALID));
    check(measurement_strobes - strobes == 1,
          $sformatf("%s: %0d strobes in an averaged run", what, measurement_strobes - strobes));
    check(CAL_RANGE == run_range(), $sformatf("%s: CAL_RANGE %b", what, CAL_RANGE));
    check_code(mean, what);
  endtask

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

  // FORCE_EN and FORCE moved from one word to another across a rising edge, some bits
  // 100 ps before it and the rest 100 ps after, as skew between the pins would do
  task automatic force_across(input int cycle, input logic [4:0] old_word, input logic [4:0] new_word,
                              input logic [4:0] early);
    wait_cycle(CONVERSION, cycle, 100, "force across an edge");
    {FORCE_EN, FORCE} = old_word;
    conversions(3);
    #24.9;
    {FORCE_EN, FORCE} = (new_word & early) | (old_word & ~early);
    #0.2;
    {FORCE_EN, FORCE} = new_word;
  endtask

  function automatic logic [3:0] applied(input logic [4:0] word, input logic [3:0] mapped);
    return word[4] ? word[3:0] : mapped;
  endfunction

  int pairs;
  int minus;
  int mean;
  int seen;
  logic [3:0] cal_before;
  logic [4:0] old_word;
  logic [4:0] new_word;

  initial begin
    aim(-1, -1);
    check_table();

    // power-up
    // The clock runs before reset falls, because a two-state simulator starts every
    // register at zero and would see no edge on the internal reset otherwise.
    repeat (4) @(negedge CLK);
    RST_N = 1'b0;
    reset_asserted = 1'b1;
    repeat (5) @(negedge CLK);
    pairs = plus_starts;
    RST_N = 1'b1;
    wait_settled(RUN_LIMIT, "first calibration");
    check(plus_starts - pairs == 1, $sformatf("%0d pairs after reset, expected 1", plus_starts - pairs));
    check(conversions_before_pair == WARMUP,
          $sformatf("%0d conversions before the first pair, expected %0d", conversions_before_pair, WARMUP));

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
      wait_settled(RUN_LIMIT, "before a request");
      wait_cycle(CONVERSION, cycle, 100, "request");
      pairs = plus_starts;
      request(1 + cycle % 3);
      wait_settled(RUN_LIMIT, "request");
      check(plus_starts == pairs + 1,
            $sformatf("request in cycle %0d ran %0d pairs", cycle, plus_starts - pairs));
    end

    // CAL_REQ in every cycle of each half of a pair, which runs one more pair
    for (int cycle = 0; cycle < 40; cycle++) begin
      wait_settled(RUN_LIMIT, "before a request in a pair");
      request(1);
      wait_cycle(cycle < 20 ? PLUS : MINUS, cycle % 20, 80, "request in a pair");
      pairs = plus_starts;
      request(1);
      wait_settled(RUN_LIMIT, "request in a pair");
      check(plus_starts == pairs + 1,
            $sformatf("request in pair cycle %0d ran %0d more pairs", cycle, plus_starts - pairs));
    end

    // TEST raised in every cycle of a conversion, lowered in the same cycle of a later D-
    for (int cycle = 0; cycle < 20; cycle++) begin
      wait_settled(RUN_LIMIT, "before test mode");
      wait_cycle(CONVERSION, cycle, 60, "test mode");
      minus = 1 + below(20);
      aim(minus + 120 + below(50), minus);
      TEST = 1'b1;
      wait_cycle(MINUS, 19, 120, "test mode result");
      check(DVALID && DOUT == readout(plus_targets[0] - minus),
            $sformatf("test mode read %0h for delta %0d", DOUT, plus_targets[0] - minus));
      wait_cycle(MINUS, cycle, 60, "leaving test mode");
      TEST = 1'b0;
      wait_settled(RUN_LIMIT, "after test mode");
      aim(-1, -1);
    end

    // every quarter delta of the table window, then the ends of the range window and of the codes
    TEST = 1'b1;
    for (int delta = FIRST_DELTA; delta <= LAST_DELTA; delta++) begin
      minus = floor_code(delta);
      measure(minus + delta, minus);
    end
    measure(134, 1);
    measure(135, 1);
    measure(133, 1);
    measure(160, 20);
    measure(161, 1);
    measure(190, 56);
    measure(190, 55);
    measure(190, 30);
    measure(190, 29);
    measure(191, 45);
    measure(190, 44);
    measure(145, 0);
    measure(146, 1);
    measure(191, 31);
    measure(160, 0);
    measure(0, 0);
    measure(191, 191);
    measure(80, 100);
    TEST = 1'b0;
    aim(-1, -1);
    wait_settled(RUN_LIMIT, "after the delta sweep");

    // averaged runs: the rounded mean for every remainder of the sum, both roundings
    for (int extra = 0; extra < AVG_PAIRS; extra++) begin
      minus = 10 + below(30);
      for (int pair = 0; pair < AVG_PAIRS; pair++) begin
        plus_targets[pair]  = minus + 146 + (pair < extra ? 1 : 0);
        minus_targets[pair] = minus;
      end
      average($sformatf("averaged run with %0d of %0d pairs a quarter higher", extra, AVG_PAIRS));
    end

    // pairs spread over the table window, and one pair below zero
    for (int count = 0; count < 6; count++) begin
      for (int pair = 0; pair < AVG_PAIRS; pair++) begin
        minus_targets[pair] = 5 + below(20);
        plus_targets[pair]  = minus_targets[pair] + 136 + below(24);
      end
      if (count == 5) begin
        plus_targets[1]  = 20;
        minus_targets[1] = 40;
      end
      average($sformatf("averaged run %0d with spread pairs", count));
    end

    // one pair out of range, or at an end code, among the others in range
    for (int pair = 0; pair < AVG_PAIRS; pair++) begin
      aim(170, 20);
      plus_targets[pair] = pair % 2 == 0 ? 190 : 182;
      minus_targets[pair] = pair % 2 == 0 ? 20 : 21;
      average($sformatf("averaged run with pair %0d out of range", pair));
      check(CAL_RANGE, $sformatf("pair %0d of %0d out of range left CAL_RANGE low", pair, AVG_PAIRS));
      aim(170, 20);
      plus_targets[pair] = 191;
      minus_targets[pair] = 41;
      average($sformatf("averaged run with pair %0d at the top code", pair));
      check(CAL_RANGE, $sformatf("pair %0d at the top code left CAL_RANGE low", pair));
    end
    aim(170, 20);
    average("averaged run in range");
    check(!CAL_RANGE, "CAL_RANGE after an averaged run in range");

    // CAL_AVG lowered in every cycle of an averaged run, raised in every cycle of a two-cycle pair
    for (int cycle = 0; cycle < 40; cycle++) begin
      wait_settled(RUN_LIMIT, "before CAL_AVG moves");
      CAL_AVG = 1'b1;
      pairs = plus_starts;
      request(1);
      wait_pair(cycle < 20 ? PLUS : MINUS, cycle % AVG_PAIRS, cycle % 20, RUN_LIMIT, "CAL_AVG lowered");
      CAL_AVG = 1'b0;
      wait_settled(RUN_LIMIT, "CAL_AVG lowered");
      check(plus_starts - pairs == AVG_PAIRS,
            $sformatf("CAL_AVG lowered in a run: %0d pairs", plus_starts - pairs));
      pairs = plus_starts;
      request(1);
      wait_cycle(cycle < 20 ? PLUS : MINUS, cycle % 20, 80, "CAL_AVG raised");
      CAL_AVG = 1'b1;
      wait_settled(RUN_LIMIT, "CAL_AVG raised");
      check(plus_starts - pairs == 1, $sformatf("CAL_AVG raised in a pair: %0d pairs", plus_starts - pairs));
      CAL_AVG = 1'b0;
    end

    // averaged runs in test mode, each read out once at its end
    CAL_AVG = 1'b1;
    TEST = 1'b1;
    for (int count = 0; count < 6; count++) begin
      for (int pair = 0; pair < AVG_PAIRS; pair++) begin
        minus_targets[pair] = 1 + below(20);
        plus_targets[pair]  = minus_targets[pair] + 128 + below(40);
      end
      if (count == 3) plus_targets[AVG_PAIRS / 2] = TOP_CODE;
      average_readout($sformatf("averaged test run %0d", count));
    end
    TEST = 1'b0;
    CAL_AVG = 1'b0;
    aim(-1, -1);
    wait_settled(RUN_LIMIT, "after the averaged test runs");

    // FORCE_EN toggled in every cycle of a conversion, FORCE moving every cycle
    for (int cycle = 0; cycle < 20; cycle++) begin
      wait_settled(RUN_LIMIT, "before forcing");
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

    // FORCE_EN and FORCE changed across every rising edge of a conversion, bits split
    // so that a word taken at that edge alone would mix them
    for (int cycle = 0; cycle < 20; cycle++) begin
      for (int split = 0; split < 4; split++) begin
        wait_settled(RUN_LIMIT, "before a force change at an edge");
        // every bit of the word moves, and any mix of the two words gives a third code
        case (split)
          0, 1: begin
            old_word = {1'b1, ~CAL};
            new_word = {1'b1, CAL};
          end
          2: begin
            old_word = {1'b0, ~CAL ^ 4'b1001};
            new_word = {1'b1, CAL ^ 4'b1001};
          end
          default: begin
            old_word = {1'b1, CAL ^ 4'b0110};
            new_word = {1'b0, ~(CAL ^ 4'b0110)};
          end
        endcase
        force_across(cycle, old_word, new_word, split % 2 == 0 ? 5'b10101 : 5'b01010);
        for (int count = 0; count < 3; count++) begin
          wait_cycle(CONVERSION, 9, 40, "after a force change at an edge");
          check(CODE == applied(old_word, CAL) || CODE == applied(new_word, CAL),
                $sformatf("CODE %0d after a change at the edge ending cycle %0d, neither %0d nor %0d",
                          CODE, cycle, applied(old_word, CAL), applied(new_word, CAL)));
        end
        check(CODE == applied(new_word, CAL),
              $sformatf("CODE %0d three conversions after a change at the edge ending cycle %0d", CODE, cycle));
      end
    end
    FORCE_EN = 1'b0;
    conversions(3);

    // forcing and FORCE scrambled through a calibration
    scramble_force = 1'b1;
    for (int count = 0; count < 10; count++) begin
      CAL_AVG = count % 3 == 2;
      request(1);
      wait_settled(RUN_LIMIT, "scrambled forcing");
      conversions(1 + below(3));
    end
    scramble_force = 1'b0;
    FORCE_EN = 1'b0;
    CAL_AVG = 1'b0;

    // asynchronous reset in every cycle of a conversion and of a pair
    for (int cycle = 0; cycle < 60; cycle++) begin
      wait_settled(RUN_LIMIT, "before reset");
      if (cycle >= 20) request(1);
      wait_cycle(cycle / 20, cycle % 20, 80, "reset");
      reset_controller(1 + cycle % 4);
      wait_settled(RUN_LIMIT, "after reset");
      check(conversions_before_pair == WARMUP,
            $sformatf("%0d conversions before the pair after reset %0d", conversions_before_pair, cycle));
    end

    // reset inside an averaged run, then released with CAL_AVG or TEST high
    for (int count = 0; count < 8; count++) begin
      wait_settled(RUN_LIMIT, "before reset in an averaged run");
      CAL_AVG = 1'b1;
      request(1);
      wait_pair(count % 2 == 0 ? PLUS : MINUS, count % AVG_PAIRS, 3 + 2 * count, RUN_LIMIT,
                "reset in an averaged run");
      CAL_AVG = count % 2 == 0;
      TEST = count % 4 == 1;
      aim(170, 20);
      pairs = plus_starts;
      seen = measurement_strobes;
      reset_controller(1 + count % 3);
      wait_pair(MINUS, TEST ? 0 : count % 2 == 0 ? AVG_PAIRS - 1 : 0, 19, RUN_LIMIT, "run after reset");
      TEST = 1'b0;
      CAL_AVG = 1'b0;
      wait_settled(RUN_LIMIT, "after reset in an averaged run");
      check(conversions_before_pair == WARMUP,
            $sformatf("%0d conversions before the run after reset", conversions_before_pair));
      check(plus_starts - pairs == (count % 2 == 0 ? AVG_PAIRS : count % 4 == 1 ? 2 : 1),
            $sformatf("run after reset %0d made %0d pairs", count, plus_starts - pairs));
      check((measurement_strobes - seen != 0) == (count % 4 == 1),
            $sformatf("run after reset %0d gave %0d strobes", count, measurement_strobes - seen));
      aim(-1, -1);
    end

    // random inputs
    for (int count = 0; count < 8000; count++) begin
      @(negedge CLK);
      if (below(64) == 0) CAL_REQ = !CAL_REQ;
      if (below(200) == 0) TEST = !TEST;
      if (below(150) == 0) CAL_AVG = !CAL_AVG;
      if (below(40) == 0) FORCE_EN = !FORCE_EN;
      if (below(8) == 0) FORCE = 4'(draw());
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
