`timescale 1ns/1ps

module ctrl_tb #(
    parameter int AVG_PAIRS = 8
);

  logic       CLK = 1'b0;
  logic       RST_N;
  logic       CAL_REQ = 1'b0;
  logic       TEST = 1'b0;
  logic       FORCE_EN = 1'b0;
  logic [3:0] FORCE = 4'd0;
  logic       CAL_AVG = 1'b0;
  logic       CMP1 = 1'b0;
  logic       CMP2 = 1'b0;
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

  sigstep_ctrl #(.AVG_PAIRS(AVG_PAIRS)) dut (.*);

  always #25 CLK = ~CLK;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ideal analog stand-in, in units of the final LSB q
  real input_q = 0.0;
  real ratio = 1.0;            // inter-stage gain ratio at code 0
  real units = 60.0;           // stage-2 top plate at code 0, in calibration units
  real offset1 = 0.0;          // stage-1 comparator
  real offset2 = 0.0;          // stage-2 input, in stage-2 counts
  real noise2 = 0.0;           // stage-2 comparator rms, in stage-2 counts
  int  seed = 7;
  real held1 = 0.0;
  real reference1 = 0.0;
  real held2 = 0.0;

  function automatic real stage1_dac();
    real sum = 0.0;
    for (int i = 0; i < 6; i++) sum += 8.0 * (2 ** i) * (real'(S1_LO[i]) - real'(S1_HI[i]));
    return sum + 8.0 * (real'(S1_LO[6]) - real'(S1_HI[6]));
  endfunction

  function automatic real stage2_dac();
    real steps[7] = '{0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 8.0};
    real sum = 0.0;
    for (int i = 0; i < 7; i++) sum += steps[i] * (real'(S2_LO[i]) - real'(S2_HI[i]));
    return sum;
  endfunction

  function automatic real residue1();
    return held1 - (stage1_dac() - reference1);
  endfunction

  function automatic real gain(input logic [3:0] code);
    return ratio * (units - code) / units;
  endfunction

  always @(posedge CLK) begin
    #1;
    if (S1_SMP || S1_RST) begin
      held1 = S1_SMP ? input_q : 0.0;
      reference1 = stage1_dac();
    end
    if (S2_TRK) held2 = gain(CODE) * residue1() + offset2;
  end

  // comparators decide while CLK is low
  always @(negedge CLK) begin
    if (CMP1_EN) CMP1 <= #2 residue1() > offset1;
    if (CMP2_EN) CMP2 <= #2 held2 - stage2_dac() + noise2 * $dist_normal(seed, 0, 1000) / 1000.0 > 0.0;
  end

  // phase and switch monitor
  localparam int NORMAL = 0, PLUS = 1, MINUS = 2;
  int slot_cycle = -1;
  int slot_kind = NORMAL;
  int last_kind = NORMAL;
  int slots[3] = '{0, 0, 0};
  int normal_starts = 0;
  int quarter_code = 0;
  int votes = 0;
  int plus_code = 0;
  int delta_from_decisions = 0;
  int recent_deltas[$];
  bit in_reset = 1'b1;
  logic [3:0] code_before;

  // A reduction is x when any bit is x or z. $isunknown on this vector gave false alarms in Icarus 13.
  function automatic bit outputs_known();
    return (^{DOUT, DVALID, CAL, CAL_BUSY, CAL_RANGE, S1_SMP, S1_RST, S1_HI, S1_LO,
              CMP1_EN, CMP2_EN, AMP, ORST, S2_TRK, S2_HI, S2_LO, CODE}) !== 1'bx;
  endfunction

  function automatic bit between(int value, int low, int high);
    return value >= low && value <= high;
  endfunction

  always @(posedge CLK) begin
    #0.5;
    if (!in_reset) begin
      if (S1_SMP && slot_cycle != 19 && slot_cycle != 0 && slot_cycle != -1)
        check(0, $sformatf("sampling starts in cycle %0d", slot_cycle + 1));
      if ((S1_SMP || S1_RST) && (slot_cycle == 19 || slot_cycle == -1)) begin
        slot_cycle = 0;
        last_kind = slot_kind;
        slot_kind = S1_SMP ? NORMAL : S1_LO[6] ? PLUS : MINUS;
        slots[slot_kind]++;
        if (slot_kind == NORMAL) normal_starts++;
      end else if (slot_cycle >= 0) begin
        slot_cycle++;
      end
      if (slot_cycle > 19) check(0, "slot longer than 20 cycles");

      if (slot_cycle >= 0) begin
        if (slot_kind == NORMAL) begin
          check(S1_SMP == between(slot_cycle, 0, 1), $sformatf("S1_SMP in cycle %0d", slot_cycle));
          check(S1_RST == 1'b0, "S1_RST in a conversion");
          check(CMP1_EN == between(slot_cycle, 2, 7), $sformatf("CMP1_EN in cycle %0d", slot_cycle));
          check(AMP == between(slot_cycle, 8, 10), $sformatf("AMP in cycle %0d", slot_cycle));
          check(S2_TRK == between(slot_cycle, 8, 10), $sformatf("S2_TRK in cycle %0d", slot_cycle));
          check(ORST == !between(slot_cycle, 8, 11), $sformatf("ORST in cycle %0d", slot_cycle));
          check(CMP2_EN == between(slot_cycle, 11, 16), $sformatf("CMP2_EN in cycle %0d", slot_cycle));
          if (slot_cycle <= 1) check(S1_HI == 0 && S1_LO == 0, "stage-1 bits off VCM while sampling");
          check(S1_HI[6] == 0 && S1_LO[6] == 0, "C0 moved in a conversion");
          check(S2_HI[1:0] == 0 && S2_LO[1:0] == 0, "0.5 q or 0.25 q bit moved in a conversion");
          check(DVALID == (slot_cycle == 18), $sformatf("DVALID in cycle %0d", slot_cycle));
        end else begin
          check(S1_SMP == 1'b0, "S1_SMP in a measurement");
          check(S1_RST == between(slot_cycle, 0, 1), $sformatf("S1_RST in cycle %0d", slot_cycle));
          check(CMP1_EN == 1'b0, "CMP1_EN in a measurement");
          check(AMP == between(slot_cycle, 3, 5), $sformatf("AMP in measurement cycle %0d", slot_cycle));
          check(S2_TRK == between(slot_cycle, 3, 5), $sformatf("S2_TRK in measurement cycle %0d", slot_cycle));
          check(ORST == !between(slot_cycle, 3, 6), $sformatf("ORST in measurement cycle %0d", slot_cycle));
          check(CMP2_EN == between(slot_cycle, 6, 17), $sformatf("CMP2_EN in measurement cycle %0d", slot_cycle));
          check(S1_HI[5:0] == 0 && S1_LO[5:0] == 0, "stage-1 binary bits moved in a measurement");
          check(S1_LO[6] == ((slot_kind == PLUS) == (slot_cycle <= 2)), $sformatf("C0 low side in cycle %0d", slot_cycle));
          check(S1_HI[6] == ((slot_kind == MINUS) == (slot_cycle <= 2)), $sformatf("C0 high side in cycle %0d", slot_cycle));
          check(CODE == 0 || slot_cycle <= 2, "measurement not at code 0");
          if (DVALID) check(slot_kind == MINUS && slot_cycle == 19, "DVALID outside cycle 19 of D-");
        end
        if (S2_TRK) check(S2_HI == 0 && S2_LO == 0, "stage-2 bits off VCM while tracking");

        // quarter-LSB code rebuilt from the decisions and the five votes
        if (slot_kind != NORMAL && slot_cycle == 13) begin
          quarter_code = 64 * (S2_LO[6] + S2_LO[5]) + 32 * S2_LO[4] + 16 * S2_LO[3] + 8 * S2_LO[2]
                       + 4 * S2_LO[1] + 2 * S2_LO[0];
          votes = 0;
        end
        if (slot_kind != NORMAL && between(slot_cycle, 14, 18)) votes += CMP2;
        if (slot_kind != NORMAL && slot_cycle == 18) begin
          quarter_code += votes >= 3;
          if (slot_kind == PLUS) begin
            plus_code = quarter_code;
          end else begin
            delta_from_decisions = plus_code > quarter_code ? plus_code - quarter_code : 0;
            recent_deltas.push_back(delta_from_decisions);
            if (recent_deltas.size() > AVG_PAIRS) void'(recent_deltas.pop_front());
          end
        end
      end
      check((S1_HI & S1_LO) == 0 && (S2_HI & S2_LO) == 0, "HI and LO both set");
      check(CODE == code_before || S2_TRK, "CODE changed outside tracking");
    end
    check(outputs_known(), "unknown output");
    code_before = CODE;
  end

  // helpers
  task automatic next_dvalid(output logic [9:0] value, output int kind);
    do begin
      @(posedge CLK);
      #0.6;
    end while (!DVALID);
    value = DOUT;
    kind = slot_kind;
  endtask

  task automatic convert(input real x, input int expected, input int tolerance = 0);
    logic [9:0] value;
    int kind;
    int starts = normal_starts;
    input_q = x;
    wait (normal_starts > starts);
    next_dvalid(value, kind);
    check(kind == NORMAL, "code strobe from a measurement");
    check(int'(value) >= expected - tolerance && int'(value) <= expected + tolerance,
          $sformatf("input %.2f q gave %0d, expected %0d", x, value, expected));
  endtask

  function automatic int ideal(real x);
    int code = $floor(x) + 512;
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  // the table's own arithmetic is tested against hand-worked cases in tests/test_ctrl.py
  `include "sigstep_caltable.svh"

  function automatic int table_code(int delta);
    if (delta < 128) return 0;
    if (delta > 176) return 15;
    return int'(caltable_code(8'(delta)));
  endfunction

  // quarter-LSB delta from the test-mode readout
  function automatic int read_delta(logic [9:0] value);
    return 2 * int'(value[6:0]) + int'(value[7]);
  endfunction

  function automatic int recent_mean();
    int sum = 0;
    foreach (recent_deltas[i]) sum += recent_deltas[i];
    return (sum + AVG_PAIRS / 2) / AVG_PAIRS;
  endfunction

  task automatic next_tracking();
    do begin
      @(posedge CLK);
      #0.6;
    end while (!S2_TRK);
  endtask

  task automatic wait_busy_low(input int limit);
    int count = 0;
    while (CAL_BUSY && count < limit) begin
      @(posedge CLK);
      #0.6;
      count++;
    end
    check(!CAL_BUSY, "calibration did not finish");
  endtask

  real inputs[12] = '{0.3, -0.7, 100.5, -100.5, 250.2, -250.2, 7.9, 8.1, -8.1, 511.4, -512.0, 300.6};
  real delta_expected;
  int  delta_seen;
  int  code_seen;
  logic [9:0] value;
  int  kind;
  int  pairs_before;
  int  normal_before;

  initial begin
    // reset: every output known at once
    #1 RST_N = 1'b0;
    #2;
    check(outputs_known(), "unknown output in reset");
    check(ORST && CAL_BUSY && !S1_SMP && !AMP && CODE == 0, "reset values");
    #180 RST_N = 1'b1;
    in_reset = 1'b0;

    // warm-up conversions, stage-1 comparator offset absorbed by the overlap
    offset1 = 5.0;
    for (int i = 0; i < 4; i++) convert(inputs[i], ideal(inputs[i]));
    check(slots[PLUS] == 0, "measurement before the warm-up ended");

    // first calibration at r = 1 reads delta 128, code 0 and out of range
    wait_busy_low(200);
    check(slots[PLUS] == 1 && slots[MINUS] == 1, "one pair after reset");
    check(CAL == 0 && CODE == 0 && CAL_RANGE, "calibration at r = 1");

    for (int i = 4; i < 12; i++) convert(inputs[i], ideal(inputs[i]));
    convert(600.0, 1023);
    convert(-600.0, 0);

    // calibration on request at r = 1.15 with a stage-2 offset
    ratio = 1.15;
    offset2 = 3.3;
    pairs_before = slots[PLUS];
    @(negedge CLK) CAL_REQ = 1'b1;
    repeat (3) @(negedge CLK);
    CAL_REQ = 1'b0;
    #1 check(CAL_BUSY, "CAL_BUSY after a request");
    wait_busy_low(100);
    check(slots[PLUS] == pairs_before + 1, "request ran one pair");
    check(CAL == 7 || CAL == 8, $sformatf("mapped code %0d at r = 1.15", CAL));
    check(!CAL_RANGE, "range flag at r = 1.15");
    check(CODE == CAL, "mapped code applied");
    code_seen = CAL;

    offset2 = 0.0;
    foreach (inputs[i]) convert(inputs[i], ideal(inputs[i]), 1);

    // forced code, raised during the stage-2 comparisons
    wait (slot_cycle == 13);
    FORCE = 4'd3;
    FORCE_EN = 1'b1;
    repeat (8) @(posedge CLK);
    #1 check(CODE == code_seen, "forced code applied before tracking");
    next_tracking();
    check(CODE == 4'd3 && CAL == code_seen, "forced code with the mapped code shown");
    FORCE_EN = 1'b0;
    repeat (12) @(posedge CLK);
    next_tracking();
    check(CODE == code_seen, "mapped code back after FORCE_EN");

    // test mode: pairs repeat, delta on DOUT, the votes split by comparator noise
    ratio = 1.2;
    offset2 = -2.0;
    noise2 = 0.3;
    delta_expected = 128.0 * 1.2;
    TEST = 1'b1;
    for (int pair = 0; pair < 8; pair++) begin
      next_dvalid(value, kind);
      while (pair == 0 && kind == NORMAL) next_dvalid(value, kind);
      check(kind == MINUS, "test strobe outside D-");
      check(value[9:8] == 0, "delta readout high bits");
      delta_seen = read_delta(value);
      check(delta_seen == delta_from_decisions,
            $sformatf("delta %0d, decisions give %0d", delta_seen, delta_from_decisions));
      check(delta_seen >= $floor(delta_expected) - 2 && delta_seen <= $ceil(delta_expected) + 2,
            $sformatf("delta %0d at r = 1.2", delta_seen));
      check(CAL == table_code(delta_seen), $sformatf("code %0d for delta %0d", CAL, delta_seen));
    end
    normal_before = slots[NORMAL];
    next_dvalid(value, kind);
    check(kind == MINUS && slots[NORMAL] == normal_before, "conversion run while TEST is high");
    TEST = 1'b0;
    noise2 = 0.0;
    wait_busy_low(100);
    check(CODE == CAL, "mapped code applied after test mode");

    // averaged calibration at r = 1.2 with comparator noise, CAL from the rounded mean of its pairs
    noise2 = 0.3;
    CAL_AVG = 1'b1;
    pairs_before = slots[PLUS];
    @(negedge CLK) CAL_REQ = 1'b1;
    repeat (3) @(negedge CLK);
    CAL_REQ = 1'b0;
    wait_busy_low(40 * AVG_PAIRS + 100);
    check(slots[PLUS] == pairs_before + AVG_PAIRS,
          $sformatf("averaged run of %0d pairs", slots[PLUS] - pairs_before));
    check(CAL == table_code(recent_mean()), $sformatf("code %0d for mean %0d", CAL, recent_mean()));
    check(!CAL_RANGE, "range flag after an averaged run at r = 1.2");
    check(CODE == CAL, "mapped code applied after an averaged run");

    // averaged test mode, read out once a run
    TEST = 1'b1;
    for (int run = 0; run < 3; run++) begin
      next_dvalid(value, kind);
      while (run == 0 && kind == NORMAL) next_dvalid(value, kind);
      check(kind == MINUS, "averaged test strobe outside D-");
      check(run == 0 || slots[MINUS] == pairs_before + AVG_PAIRS,
            $sformatf("%0d pairs between averaged readouts", slots[MINUS] - pairs_before));
      pairs_before = slots[MINUS];
      check(value[9:8] == 0, "mean readout high bits");
      check(read_delta(value) == recent_mean(),
            $sformatf("mean %0d read out, decisions give %0d", read_delta(value), recent_mean()));
      check(CAL == table_code(recent_mean()), $sformatf("code %0d for mean %0d", CAL, recent_mean()));
    end
    TEST = 1'b0;
    CAL_AVG = 1'b0;
    noise2 = 0.0;
    wait_busy_low(40 * AVG_PAIRS + 100);

    // D+ clipped at the top code raises the range flag with delta itself in range
    ratio = 1.15;
    offset2 = 6.0;
    @(negedge CLK) CAL_REQ = 1'b1;
    repeat (3) @(negedge CLK);
    CAL_REQ = 1'b0;
    wait_busy_low(100);
    check(CAL_RANGE && delta_from_decisions == 145 && CAL == table_code(145),
          $sformatf("range flag %b and delta %0d with a clipped D+", CAL_RANGE, delta_from_decisions));

    // asynchronous reset mid-conversion
    offset2 = 0.0;
    wait (slot_cycle == 9);
    #7 RST_N = 1'b0;
    in_reset = 1'b1;
    slot_cycle = -1;
    #1 check(ORST && CAL_BUSY && !AMP && !S2_TRK && S2_LO == 0 && S1_LO == 0 && CODE == 0,
             "asynchronous reset");
    #200 RST_N = 1'b1;
    in_reset = 1'b0;
    for (int i = 0; i < 4; i++) convert(inputs[i], ideal(inputs[i]), 3);
    wait_busy_low(200);
    check(CAL == 7 || CAL == 8, "calibration after a second reset");

    $display("checks = %0d", checks);
    $display("slots = %0d normal, %0d D+, %0d D-", slots[NORMAL], slots[PLUS], slots[MINUS]);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller check failed");
    $finish;
  end

  initial begin
    #2ms;
    $fatal(1, "controller check timed out");
  end

endmodule
