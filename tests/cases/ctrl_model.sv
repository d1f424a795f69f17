`timescale 1ns/1ps

// reference model of sigstep_ctrl, without gated clocks or register banks
module ctrl_model #(
    parameter int WARMUP    = 4,
    parameter int AVG_PAIRS = 8
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_REQ,
    input  logic       TEST,
    input  logic       FORCE_EN,
    input  logic [3:0] FORCE,
    input  logic       CAL_AVG,
    input  logic       CMP1,
    input  logic       CMP2,
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic [3:0] CAL,
    output logic       CAL_BUSY,
    output logic       CAL_RANGE,
    output logic       S1_SMP,
    output logic       S1_RST,
    output logic [6:0] S1_HI,
    output logic [6:0] S1_LO,
    output logic       CMP1_EN,
    output logic       CMP2_EN,
    output logic       AMP,
    output logic       ORST,
    output logic       S2_TRK,
    output logic [6:0] S2_HI,
    output logic [6:0] S2_LO,
    output logic [3:0] CODE
);

  `include "sigstep_caltable.svh"

  typedef enum logic [1:0] {CONVERSION, PLUS, MINUS} slot_t;

  localparam int CYCLES = 20;
  localparam int OFFSET_K = 16;
  localparam int LOW_DELTA = 134;
  localparam int HIGH_DELTA = 160;
  localparam int TOP_QUARTER_CODE = 191;

  // state
  int       release_edges;
  bit       running;
  int       cycle;
  slot_t    slot;
  int       conversions;
  bit       pending;
  bit       test_sample;
  bit       average_sample;
  bit       test_pair;
  bit       averaging;
  int       pair;
  bit       code_ready;
  bit [2:0] request_samples;
  bit [4:0] force_early;
  bit [4:0] force_late;
  bit [4:0] force_word;
  bit [5:0] stage1;
  bit [6:0] stage2;
  bit       stage2_last;
  int       votes;
  int       plus_code;
  int       minus_code;
  int       delta;
  int       total;
  bit       range_seen;
  int       mean;

  // D2 of the second stage, the two 8 q decisions weighing the same
  function automatic int fine_code(bit [6:0] bits, bit last);
    return 16 * (int'(bits[6]) + int'(bits[5])) + 8 * int'(bits[4]) + 4 * int'(bits[3])
           + 2 * int'(bits[2]) + int'(last);
  endfunction

  function automatic int conversion_code();
    int code = 16 * int'(stage1) + fine_code(stage2, stage2_last) - OFFSET_K;
    if (code < 0) return 0;
    if (code > 1023) return 1023;
    return code;
  endfunction

  // quarter-LSB code: D2 down to the 0.5 q step, the half bit, then the majority of five repeats
  function automatic int quarter_code();
    return 4 * fine_code(stage2, stage2[1]) + 2 * int'(stage2[0]) + (votes >= 3 ? 1 : 0);
  endfunction

  function automatic bit end_code(int code);
    return code == 0 || code == TOP_QUARTER_CODE;
  endfunction

  function automatic bit last_pair();
    return !averaging || pair == AVG_PAIRS - 1;
  endfunction

  // outputs
  always_comb begin
    bit conversion;
    bit crossed;
    bit decided;
    int first;
    int switched;

    conversion = slot == CONVERSION;
    S1_SMP  = running && conversion && cycle <= 1;
    S1_RST  = running && !conversion && cycle <= 1;
    CMP1_EN = running && conversion && cycle >= 2 && cycle <= 7;
    S2_TRK  = running && (conversion ? cycle >= 8 && cycle <= 10 : cycle >= 3 && cycle <= 5);
    AMP     = S2_TRK;
    ORST    = !(running && (conversion ? cycle >= 8 && cycle <= 11 : cycle >= 3 && cycle <= 6));
    CMP2_EN = running && (conversion ? cycle >= 11 && cycle <= 16 : cycle >= 6 && cycle <= 17);

    // stage-1 bit 5 - i is decided at the end of cycle 2 + i
    for (int i = 0; i < 6; i++) begin
      decided = running && conversion && cycle >= 3 + i;
      S1_LO[5 - i] = decided && stage1[5 - i];
      S1_HI[5 - i] = decided && !stage1[5 - i];
    end

    // C0 starts at the opposite reference and crosses at the end of cycle 2
    crossed  = cycle >= 3;
    S1_HI[6] = running && ((slot == PLUS && crossed) || (slot == MINUS && !crossed));
    S1_LO[6] = running && ((slot == PLUS && !crossed) || (slot == MINUS && crossed));

    // stage-2 bit 6 - i is decided at the end of cycle first + i
    // A conversion switches down to the 1 q step, a measurement down to the 0.25 q step.
    first    = conversion ? 11 : 6;
    switched = conversion ? 5 : 7;
    for (int i = 0; i < 7; i++) begin
      decided = running && i < switched && cycle >= first + 1 + i;
      S2_LO[6 - i] = decided && stage2[6 - i];
      S2_HI[6 - i] = decided && !stage2[6 - i];
    end
  end

  // state and registered outputs
  always @(posedge CLK or negedge RST_N) begin
    bit    request_edge;
    bit    continuing;
    slot_t next;

    if (!RST_N) begin
      release_edges   = 0;
      running         = 1'b0;
      cycle           = CYCLES - 1;
      slot            = CONVERSION;
      conversions     = 0;
      pending         = 1'b1;
      test_sample     = 1'b0;
      average_sample  = 1'b0;
      test_pair       = 1'b0;
      averaging       = 1'b0;
      pair            = 0;
      code_ready      = 1'b0;
      request_samples = 3'b000;
      force_early     = 5'd0;
      force_late      = 5'd0;
      force_word      = 5'd0;
      stage1          = 6'd0;
      stage2          = 7'd0;
      stage2_last     = 1'b0;
      votes           = 0;
      plus_code       = 0;
      minus_code      = 0;
      delta           = 0;
      total           = 0;
      range_seen      = 1'b0;
      mean            = 0;
      DOUT            = 10'd0;
      DVALID          = 1'b0;
      CAL             = 4'd0;
      CAL_RANGE       = 1'b0;
      CAL_BUSY        = 1'b1;
      CODE            = 4'd0;
    end else if (release_edges < 2) begin
      // two-stage reset synchroniser, while TEST and CAL_AVG are sampled for the first boundary
      if (release_edges == 0) begin
        test_sample    = TEST;
        average_sample = CAL_AVG;
      end
      release_edges++;
    end else begin
      // a request edge acts two clock edges after it is sampled
      request_edge    = request_samples[1] && !request_samples[2];
      request_samples = {request_samples[1:0], CAL_REQ};

      // decisions at the end of the cycle
      if (running && slot == CONVERSION) begin
        if (cycle >= 2 && cycle <= 7) stage1[7 - cycle] = CMP1;
        if (cycle >= 11 && cycle <= 15) stage2[17 - cycle] = CMP2;
        if (cycle == 16) stage2_last = CMP2;
      end else if (running) begin
        if (cycle >= 6 && cycle <= 12) stage2[12 - cycle] = CMP2;
        if (cycle >= 13 && cycle <= 17) votes += int'(CMP2);
      end

      // applied code, taken only as the second stage starts to track
      if (running && slot == CONVERSION && cycle == 7) begin
        CODE = force_word[4] ? force_word[3:0] : CAL;
        if (code_ready && !pending) CAL_BUSY = 1'b0;
        code_ready = 1'b0;
      end
      if (running && slot != CONVERSION && cycle == 2) CODE = 4'd0;

      // samples for the next boundary
      if (running && cycle == 17) begin
        test_sample    = TEST;
        average_sample = CAL_AVG;
        force_early    = {FORCE_EN, FORCE};
      end
      if (running && cycle == 18) force_late = {FORCE_EN, FORCE};

      // results
      if (running && slot == CONVERSION) begin
        if (cycle == 17) begin
          DOUT   = 10'(conversion_code());
          DVALID = 1'b1;
        end
        if (cycle == 18) DVALID = 1'b0;
      end else if (running) begin
        if (cycle == 18 && slot == PLUS) plus_code = quarter_code();
        if (cycle == 18 && slot == MINUS) begin
          minus_code = quarter_code();
          delta      = plus_code > minus_code ? plus_code - minus_code : 0;
          if (pair == 0) begin
            total      = 0;
            range_seen = 1'b0;
          end
          total += delta;
          range_seen |= delta < LOW_DELTA || delta > HIGH_DELTA
                     || end_code(plus_code) || end_code(minus_code);
          if (last_pair()) begin
            mean       = averaging ? (total + AVG_PAIRS / 2) / AVG_PAIRS : total;
            CAL        = caltable_code(8'(mean));
            CAL_RANGE  = range_seen;
            code_ready = 1'b1;
            if (test_pair) begin
              DOUT   = {2'd0, 1'(mean % 2), 7'(mean / 2)};
              DVALID = 1'b1;
            end
          end
        end
        if (cycle == 19) DVALID = 1'b0;
      end

      // next slot at the boundary
      if (cycle == CYCLES - 1) begin
        continuing = running && slot == MINUS && !last_pair();
        if (slot == PLUS)                              next = MINUS;
        else if (continuing)                           next = PLUS;
        else if (conversions < WARMUP)                 next = CONVERSION;
        else if (pending || test_sample)               next = PLUS;
        else                                           next = CONVERSION;

        if (next == CONVERSION && conversions < WARMUP) conversions++;
        if (next == PLUS && !continuing) begin
          pending    = 1'b0;
          test_pair  = test_sample;
          averaging  = average_sample;
          pair       = 0;
          code_ready = 1'b0;
          CAL_BUSY   = 1'b1;
        end
        if (continuing) pair++;
        if (force_early == force_late) force_word = force_late;

        slot        = next;
        cycle       = 0;
        running     = 1'b1;
        stage1      = 6'd0;
        stage2      = 7'd0;
        stage2_last = 1'b0;
        votes       = 0;
      end else begin
        cycle++;
      end

      if (request_edge) begin
        pending  = 1'b1;
        CAL_BUSY = 1'b1;
      end
    end
  end

endmodule
