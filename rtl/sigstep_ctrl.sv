`timescale 1ns/1ps

module sigstep_ctrl (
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

  localparam logic [1:0] SLOT_NORMAL = 2'd0;
  localparam logic [1:0] SLOT_PLUS   = 2'd1;
  localparam logic [1:0] SLOT_MINUS  = 2'd2;
  localparam logic [4:0] LAST_CYCLE  = 5'd19;
  localparam logic [2:0] WARMUP      = 3'd4;
  localparam int         OFFSET_K    = 16;

  // synchronisers
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic [2:0] request_pipe;
  logic [1:0] test_pipe;
  logic       request_edge;
  logic       test_sync;

  assign reset_n = reset_pipe[1];

  // a request pulse can come in any cycle, so only this synchroniser runs on CLK
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) request_pipe <= 3'b000;
    else          request_pipe <= {request_pipe[1:0], CAL_REQ};

  assign request_edge = request_pipe[1] & ~request_pipe[2];
  assign test_sync    = test_pipe[1];

  // slot state, held in the control bank
  logic [1:0] slot;
  logic [1:0] slot_next;
  logic [2:0] warmup;
  logic       pending;
  logic       test_pair;
  logic       fresh;

  // cycle counter
  logic [4:0] cycle;
  logic [4:0] cycle_next;
  logic       boundary;
  logic       measuring;
  logic       measuring_next;

  assign boundary   = cycle == LAST_CYCLE;
  assign cycle_next = boundary ? 5'd0 : cycle + 5'd1;
  assign measuring  = slot != SLOT_NORMAL;

  always_comb
    if (slot == SLOT_PLUS)                slot_next = SLOT_MINUS;
    else if (warmup != WARMUP)            slot_next = SLOT_NORMAL;
    else if (pending || test_sync)        slot_next = SLOT_PLUS;
    else                                  slot_next = SLOT_NORMAL;

  assign measuring_next = boundary ? slot_next != SLOT_NORMAL : measuring;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) cycle <= LAST_CYCLE;
    else          cycle <= cycle_next;

  // gated clocks, one a bank
  logic phase_enable;
  logic stage1_enable;
  logic stage2_enable;
  logic control_enable;
  logic result_enable;
  logic phase_clock;
  logic stage1_clock;
  logic stage2_clock;
  logic control_clock;
  logic result_clock;

  assign phase_enable   = boundary
                        | (!measuring && (cycle == 5'd1 || cycle == 5'd7 || cycle == 5'd10
                                          || cycle == 5'd11 || cycle == 5'd16))
                        | (measuring && (cycle == 5'd1 || cycle == 5'd2 || cycle == 5'd5
                                         || cycle == 5'd6 || cycle == 5'd16));
  assign stage1_enable  = boundary
                        | (!measuring && cycle >= 5'd2 && cycle <= 5'd7)
                        | (measuring && cycle == 5'd2);
  assign stage2_enable  = boundary
                        | (!measuring && cycle >= 5'd11 && cycle <= 5'd16)
                        | (measuring && cycle >= 5'd6 && cycle <= 5'd16);
  assign control_enable = boundary | request_edge
                        | (!measuring && cycle == 5'd7)
                        | (measuring && cycle == 5'd2)
                        | (slot == SLOT_MINUS && cycle == 5'd17);
  assign result_enable  = cycle == 5'd17 || cycle == 5'd18;

  sigstep_clkgate phase_gate   (.CLK(CLK), .GATE(phase_enable),   .GCLK(phase_clock));
  sigstep_clkgate stage1_gate  (.CLK(CLK), .GATE(stage1_enable),  .GCLK(stage1_clock));
  sigstep_clkgate stage2_gate  (.CLK(CLK), .GATE(stage2_enable),  .GCLK(stage2_clock));
  sigstep_clkgate control_gate (.CLK(CLK), .GATE(control_enable), .GCLK(control_clock));
  sigstep_clkgate result_gate  (.CLK(CLK), .GATE(result_enable),  .GCLK(result_clock));

  // phase outputs, clocked in the cycles before they change
  always_ff @(posedge phase_clock or negedge reset_n)
    if (!reset_n) begin
      S1_SMP  <= 1'b0;
      S1_RST  <= 1'b0;
      CMP1_EN <= 1'b0;
      CMP2_EN <= 1'b0;
      AMP     <= 1'b0;
      S2_TRK  <= 1'b0;
      ORST    <= 1'b1;
    end else if (measuring_next) begin
      S1_SMP  <= 1'b0;
      S1_RST  <= cycle_next <= 5'd1;
      CMP1_EN <= 1'b0;
      AMP     <= cycle_next >= 5'd3 && cycle_next <= 5'd5;
      S2_TRK  <= cycle_next >= 5'd3 && cycle_next <= 5'd5;
      ORST    <= !(cycle_next >= 5'd3 && cycle_next <= 5'd6);
      CMP2_EN <= cycle_next >= 5'd6 && cycle_next <= 5'd16;
    end else begin
      S1_SMP  <= cycle_next <= 5'd1;
      S1_RST  <= 1'b0;
      CMP1_EN <= cycle_next >= 5'd2 && cycle_next <= 5'd7;
      AMP     <= cycle_next >= 5'd8 && cycle_next <= 5'd10;
      S2_TRK  <= cycle_next >= 5'd8 && cycle_next <= 5'd10;
      ORST    <= !(cycle_next >= 5'd8 && cycle_next <= 5'd11);
      CMP2_EN <= cycle_next >= 5'd11 && cycle_next <= 5'd16;
    end

  // stage-1 SAR
  // The gated clock gives these registers only the edges in stage1_enable, so the
  // branches below rely on it instead of testing the cycle again.
  logic [2:0] stage1_index;

  assign stage1_index = 3'(5'd7 - cycle);

  always_ff @(posedge stage1_clock or negedge reset_n)
    if (!reset_n) begin
      S1_HI <= 7'd0;
      S1_LO <= 7'd0;
    end else if (boundary) begin
      S1_HI <= {slot_next == SLOT_MINUS, 6'd0};
      S1_LO <= {slot_next == SLOT_PLUS, 6'd0};
    end else if (measuring) begin
      S1_HI[6] <= S1_LO[6];
      S1_LO[6] <= S1_HI[6];
    end else begin
      S1_HI[stage1_index] <= !CMP1;
      S1_LO[stage1_index] <= CMP1;
    end

  // stage-2 SAR and majority vote
  logic       last;
  logic [2:0] votes;
  logic [2:0] stage2_index;
  logic [5:0] stage2_code;
  logic [6:0] half_code;

  assign stage2_index = measuring ? 3'(5'd11 - cycle) : 3'(5'd16 - cycle);

  always_ff @(posedge stage2_clock or negedge reset_n)
    if (!reset_n) begin
      S2_HI <= 6'd0;
      S2_LO <= 6'd0;
      last  <= 1'b0;
      votes <= 3'd0;
    end else if (boundary) begin
      S2_HI <= 6'd0;
      S2_LO <= 6'd0;
      last  <= 1'b0;
      votes <= 3'd0;
    end else if (measuring && cycle >= 5'd12) begin
      votes <= votes + {2'b00, CMP2};
    end else if (!measuring && cycle == 5'd16) begin
      last <= CMP2;
    end else begin
      S2_HI[stage2_index] <= !CMP2;
      S2_LO[stage2_index] <= CMP2;
      last                <= CMP2;
    end

  assign stage2_code = {S2_LO[5] & S2_LO[4], S2_LO[5] ^ S2_LO[4], S2_LO[3:1], last};
  assign half_code   = {stage2_code, votes >= 3'd3};

  // conversion code, D = 16 D1 + D2 - K clipped to 10 bits
  logic [10:0] code_sum;
  logic [9:0]  conversion_code;

  assign code_sum = {1'b0, S1_LO[5:0], 4'd0} + {5'd0, stage2_code};

  always_comb
    if (code_sum < 11'(OFFSET_K))             conversion_code = 10'd0;
    else if (code_sum > 11'(1023 + OFFSET_K)) conversion_code = 10'd1023;
    else                                      conversion_code = 10'(code_sum - 11'(OFFSET_K));

  // delta and mapping
  logic [6:0] plus_code;
  logic [7:0] delta;
  logic [6:0] delta_clipped;
  logic       end_code;
  logic       out_of_range;

  assign delta         = {1'b0, plus_code} - {1'b0, half_code};
  assign delta_clipped = delta[7] ? 7'd0 : delta[6:0];
  assign end_code      = plus_code == 7'd0 || plus_code == 7'd95
                      || half_code == 7'd0 || half_code == 7'd95;
  assign out_of_range  = delta_clipped < 7'd67 || delta_clipped > 7'd80 || end_code;

  // control bank
  // Each branch tests the same cycle as its term in control_enable, because a
  // request edge clocks this bank in any cycle.
  // The reset synchroniser sits here too: cycle rests at LAST_CYCLE in reset,
  // so this clock runs until the release has passed both stages.
  always_ff @(posedge control_clock or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  always_ff @(posedge control_clock or negedge reset_n)
    if (!reset_n) begin
      slot      <= SLOT_NORMAL;
      warmup    <= 3'd0;
      pending   <= 1'b1;
      test_pair <= 1'b0;
      fresh     <= 1'b0;
      CAL_BUSY  <= 1'b1;
      CODE      <= 4'd0;
    end else begin
      case (cycle)
        LAST_CYCLE: begin
          slot <= slot_next;
          if (slot_next == SLOT_NORMAL && warmup != WARMUP)
            warmup <= warmup + 3'd1;
          if (slot_next == SLOT_PLUS) begin
            pending   <= 1'b0;
            test_pair <= test_sync;
            fresh     <= 1'b0;
            CAL_BUSY  <= 1'b1;
          end
        end

        5'd2:
          if (measuring) CODE <= 4'd0;

        5'd7:
          if (!measuring) begin
            // FORCE is sampled without a synchroniser: CODE then has until
            // S2_TRK falls, three cycles later, to resolve.
            CODE  <= FORCE_EN ? FORCE : CAL;
            fresh <= 1'b0;
            if (fresh && !pending) CAL_BUSY <= 1'b0;
          end

        5'd17:
          if (slot == SLOT_MINUS) fresh <= 1'b1;

        default: ;
      endcase

      if (request_edge) begin
        pending  <= 1'b1;
        CAL_BUSY <= 1'b1;
      end
    end

  // result bank
  // TEST is only needed at the boundary, so its synchroniser samples at the two edges before it.
  always_ff @(posedge result_clock or negedge reset_n)
    if (!reset_n) begin
      test_pipe <= 2'b00;
      plus_code <= 7'd0;
      CAL       <= 4'd0;
      CAL_RANGE <= 1'b0;
      DOUT      <= 10'd0;
      DVALID    <= 1'b0;
    end else begin
      test_pipe <= {test_pipe[0], TEST};
      if (cycle == 5'd18) begin
        DVALID <= 1'b0;
      end else if (!measuring) begin
        DOUT   <= conversion_code;
        DVALID <= 1'b1;
      end else if (slot == SLOT_PLUS) begin
        plus_code <= half_code;
      end else begin
        CAL       <= caltable_code(delta_clipped);
        CAL_RANGE <= out_of_range;
        if (test_pair) begin
          DOUT   <= {3'd0, delta_clipped};
          DVALID <= 1'b1;
        end
      end
    end

endmodule
