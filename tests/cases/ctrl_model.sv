`timescale 1ns/1ps

// reference model of sigstep_ctrl, without gated clocks or register banks
module ctrl_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_REQ,
    input  logic       TEST,
    input  logic       FORCE_EN,
    input  logic [3:0] FORCE,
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
    output logic [5:0] S2_HI,
    output logic [5:0] S2_LO,
    output logic [3:0] CODE
);

  `include "sigstep_caltable.svh"

  typedef enum logic [1:0] {CONVERSION, PLUS, MINUS} slot_t;

  localparam int CYCLES = 20;
  localparam int WARMUP_CONVERSIONS = 4;
  localparam int OFFSET_K = 16;
  localparam int LOW_DELTA = 67;
  localparam int HIGH_DELTA = 80;
  localparam int TOP_HALF_CODE = 95;

  // state
  int       release_edges;
  bit       running;
  int       cycle;
  slot_t    slot;
  int       conversions;
  bit       pending;
  bit       test_sample;
  bit       test_pair;
  bit       code_ready;
  bit [2:0] request_samples;
  bit [5:0] stage1;
  bit [5:0] stage2;
  bit       stage2_last;
  int       votes;
  int       plus_code;
  int       minus_code;
  int       delta;

  // the two 8 q decisions weigh the same
  function automatic int fine_code(bit [5:0] bits, bit last);
    return 16 * (int'(bits[5]) + int'(bits[4])) + 8 * int'(bits[3]) + 4 * int'(bits[2])
           + 2 * int'(bits[1]) + int'(last);
  endfunction

  function automatic int conversion_code();
    int code = 16 * int'(stage1) + fine_code(stage2, stage2_last) - OFFSET_K;
    if (code < 0) return 0;
    if (code > 1023) return 1023;
    return code;
  endfunction

  // half-LSB code: six decisions down to 0.5 q, then the majority of five repeats
  function automatic int half_code();
    return 2 * fine_code(stage2, stage2[0]) + (votes >= 3 ? 1 : 0);
  endfunction

  function automatic bit end_code(int code);
    return code == 0 || code == TOP_HALF_CODE;
  endfunction

  // outputs
  always_comb begin
    bit conversion;
    bit crossed;
    bit decided;
    int first;

    conversion = slot == CONVERSION;
    S1_SMP  = running && conversion && cycle <= 1;
    S1_RST  = running && !conversion && cycle <= 1;
    CMP1_EN = running && conversion && cycle >= 2 && cycle <= 7;
    S2_TRK  = running && (conversion ? cycle >= 8 && cycle <= 10 : cycle >= 3 && cycle <= 5);
    AMP     = S2_TRK;
    ORST    = !(running && (conversion ? cycle >= 8 && cycle <= 11 : cycle >= 3 && cycle <= 6));
    CMP2_EN = running && (conversion ? cycle >= 11 && cycle <= 16 : cycle >= 6 && cycle <= 16);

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

    // stage-2 bit 5 - i is decided at the end of cycle first + i
    // A conversion stops at the 1 q bit, and its sixth decision moves no capacitor.
    first = conversion ? 11 : 6;
    for (int i = 0; i < 6; i++) begin
      decided = running && cycle >= first + 1 + i && (i < 5 || !conversion);
      S2_LO[5 - i] = decided && stage2[5 - i];
      S2_HI[5 - i] = decided && !stage2[5 - i];
    end
  end

  // state and registered outputs
  always @(posedge CLK or negedge RST_N) begin
    bit    request_edge;
    slot_t next;

    if (!RST_N) begin
      release_edges   = 0;
      running         = 1'b0;
      cycle           = CYCLES - 1;
      slot            = CONVERSION;
      conversions     = 0;
      pending         = 1'b1;
      test_sample     = 1'b0;
      test_pair       = 1'b0;
      code_ready      = 1'b0;
      request_samples = 3'b000;
      stage1          = 6'd0;
      stage2          = 6'd0;
      stage2_last     = 1'b0;
      votes           = 0;
      plus_code       = 0;
      minus_code      = 0;
      delta           = 0;
      DOUT            = 10'd0;
      DVALID          = 1'b0;
      CAL             = 4'd0;
      CAL_RANGE       = 1'b0;
      CAL_BUSY        = 1'b1;
      CODE            = 4'd0;
    end else if (release_edges < 2) begin
      // two-stage reset synchroniser
      release_edges++;
    end else begin
      // a request edge acts two clock edges after it is sampled
      request_edge    = request_samples[1] && !request_samples[2];
      request_samples = {request_samples[1:0], CAL_REQ};

      // decisions at the end of the cycle
      if (running && slot == CONVERSION) begin
        if (cycle >= 2 && cycle <= 7) stage1[7 - cycle] = CMP1;
        if (cycle >= 11 && cycle <= 15) stage2[16 - cycle] = CMP2;
        if (cycle == 16) stage2_last = CMP2;
      end else if (running) begin
        if (cycle >= 6 && cycle <= 11) stage2[11 - cycle] = CMP2;
        if (cycle >= 12 && cycle <= 16) votes += int'(CMP2);
      end

      // applied code, taken only as the second stage starts to track
      if (running && slot == CONVERSION && cycle == 7) begin
        CODE = FORCE_EN ? FORCE : CAL;
        if (code_ready && !pending) CAL_BUSY = 1'b0;
        code_ready = 1'b0;
      end
      if (running && slot != CONVERSION && cycle == 2) CODE = 4'd0;

      // results
      if (running && cycle == 17) begin
        test_sample = TEST;
        if (slot == CONVERSION) begin
          DOUT   = 10'(conversion_code());
          DVALID = 1'b1;
        end else if (slot == PLUS) begin
          plus_code = half_code();
        end else begin
          minus_code = half_code();
          delta      = plus_code > minus_code ? plus_code - minus_code : 0;
          CAL        = caltable_code(7'(delta));
          CAL_RANGE  = delta < LOW_DELTA || delta > HIGH_DELTA
                    || end_code(plus_code) || end_code(minus_code);
          code_ready = 1'b1;
          if (test_pair) begin
            DOUT   = 10'(delta);
            DVALID = 1'b1;
          end
        end
      end
      if (cycle == 18) DVALID = 1'b0;

      // next slot at the boundary
      if (cycle == CYCLES - 1) begin
        if (slot == PLUS)                              next = MINUS;
        else if (conversions < WARMUP_CONVERSIONS)     next = CONVERSION;
        else if (pending || test_sample)               next = PLUS;
        else                                           next = CONVERSION;

        if (next == CONVERSION && conversions < WARMUP_CONVERSIONS) conversions++;
        if (next == PLUS) begin
          pending    = 1'b0;
          test_pair  = test_sample;
          code_ready = 1'b0;
          CAL_BUSY   = 1'b1;
        end

        slot        = next;
        cycle       = 0;
        running     = 1'b1;
        stage1      = 6'd0;
        stage2      = 6'd0;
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
