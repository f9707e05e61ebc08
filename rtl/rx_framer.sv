// RX payload framing

module rx_framer #(
  parameter int HOLD_WORDS = 12,
  parameter int END_WAIT   = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        seek,
  input  logic        asked,
  input  logic        pending,
  input  logic        ack_change,
  input  logic        clear_losses,
  input  logic [15:0] word,
  input  logic        run_locked,
  input  logic        align_near,
  output logic        take_slip,
  output logic        started,
  output logic        lost,
  output logic [7:0]  losses,
  output logic [15:0] payload_word,
  output logic        payload_valid
);

  import link_pkg::*;

  localparam logic [1:0] PHASE_IDLE   = 2'd0;
  localparam logic [1:0] PHASE_LEAD   = 2'd1;
  localparam logic [1:0] PHASE_LOCKED = 2'd2;
  localparam logic [1:0] PHASE_BLOCK  = 2'd3;

  // Word tags along the pipeline
  typedef struct packed {
    logic sop;
    logic header;
    logic payload;
  } tag_t;

  localparam tag_t TAG_NONE = '0;

  // Slot tracking, on the word as it arrives
  logic [1:0]  phase;
  logic [7:0]  slot;
  logic        header_slot;
  logic        wanted;
  tag_t        tag;

  // Two registered stages ahead of the decision
  tag_t        tag_first;
  logic [15:0] word_first;
  logic [15:0] sop_bits;
  logic [15:0] header_bits;
  tag_t        tag_second;
  logic [15:0] word_second;
  logic [4:0]  sop_distance;
  logic [4:0]  header_distance;

  // Decision
  logic        sop_good;
  logic        sop_bad;
  logic        header_continue;
  logic        header_end;
  logic        end_taken;
  logic        header_bad;
  logic        deliver;
  logic        gone;
  logic        drop;
  logic        flush;
  logic        end_allowed;
  logic [3:0]  end_due;
  logic        ack_held;
  logic        lead_word;
  logic [15:0] keystream;

  // Delivery line
  logic [15:0] hold_word  [HOLD_WORDS];
  logic        hold_valid [HOLD_WORDS];

  // Tag the arriving word. The alignment word and SOP are looked for only while a lead
  // is expected, and from SOP on every word is a header or payload by its slot alone. In a
  // locked lead a word within 3 bits of the alignment word is still the lead, so that a bit
  // error in its last words is not taken for SOP.
  assign lead_word = run_locked || align_near;

  always_comb begin
    tag = TAG_NONE;
    case (phase)
      PHASE_LOCKED: tag.sop = !lead_word;
      PHASE_BLOCK: begin
        tag.header  = header_slot;
        tag.payload = !header_slot;
      end
      default: ;
    endcase
  end

  assign take_slip = enable && (phase == PHASE_LEAD || phase == PHASE_LOCKED) && run_locked;

  // Decide on the word two stages on. A header is taken within 3 bits of CONTINUE or END
  // (END is the complement, so one count serves both) and SOP within 2 bits.
  assign sop_good        = tag_second.sop && sop_distance <= 5'd2;
  assign sop_bad         = tag_second.sop && sop_distance > 5'd2;
  assign header_continue = tag_second.header && header_distance <= 5'd3;
  assign header_end      = tag_second.header && header_distance >= 5'd13;
  assign end_taken       = header_end && end_allowed;
  assign header_bad      = tag_second.header && !header_continue && !end_taken;

  // A changed acknowledge in a session comes either with END or from a TX die reset,
  // which clears the acknowledge. Without END within END_WAIT word clocks the words
  // still held back are dropped. The words held at a bad header came before it and are
  // delivered, unless the acknowledge has changed, because a TX die reset just before the
  // header slot shows there first.
  assign gone    = end_due == 4'd1 && !end_taken;
  assign drop    = gone || header_bad && end_due != 4'd0;
  assign deliver = tag_second.payload && !gone;
  assign flush   = sop_bad || header_bad || end_taken || gone;

  scrambler descrambler (
    .clk       (clk),
    .rst_n     (rst_n),
    .restart   (sop_good),
    .advance   (deliver),
    .keystream (keystream)
  );

  // Track the lead and the slots
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= PHASE_IDLE;
      slot        <= 8'd0;
      header_slot <= 1'b0;
      wanted      <= 1'b0;
    end else if (!enable) begin
      phase  <= PHASE_IDLE;
      wanted <= 1'b0;
    end else if (sop_bad || header_bad || gone) begin
      phase  <= PHASE_LEAD;
      wanted <= 1'b0;
    end else if (end_taken) begin
      phase  <= wanted || seek ? PHASE_LEAD : PHASE_IDLE;
      wanted <= 1'b0;
    end else begin
      if (seek && phase == PHASE_BLOCK)
        wanted <= 1'b1;
      case (phase)
        PHASE_IDLE: begin
          if (seek)
            phase <= PHASE_LEAD;
        end
        PHASE_LEAD: begin
          if (run_locked)
            phase <= PHASE_LOCKED;
        end
        PHASE_LOCKED: begin
          if (!lead_word) begin
            phase       <= PHASE_BLOCK;
            slot        <= 8'd0;
            header_slot <= 1'b1;
          end
        end
        default: begin
          slot        <= slot + 8'd1;
          header_slot <= &slot;
        end
      endcase
    end
  end

  // Register each word's distances from SOP and CONTINUE in two steps
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tag_first       <= TAG_NONE;
      word_first      <= '0;
      sop_bits        <= '0;
      header_bits     <= '0;
      tag_second      <= TAG_NONE;
      word_second     <= '0;
      sop_distance    <= 5'd0;
      header_distance <= 5'd0;
    end else begin
      tag_first       <= enable && !flush ? tag : TAG_NONE;
      word_first      <= word;
      sop_bits        <= word ^ SOP_WORD;
      header_bits     <= word ^ CONTINUE_WORD;
      tag_second      <= enable && !flush ? tag_first : TAG_NONE;
      word_second     <= word_first;
      sop_distance    <= count_ones(sop_bits);
      header_distance <= count_ones(header_bits);
    end
  end

  // Allow END after a request for another pattern until END comes, or until a session
  // starts with no request waiting for its acknowledge, and wait for END after the
  // acknowledge changes in a session. A change that no request of this die waits for is
  // kept from the lead on, because a TX die reset just after SOP reaches the RX while its
  // framer is still in the lead, and the wait for END then starts with the blocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      end_allowed <= 1'b0;
      end_due     <= 4'd0;
      ack_held    <= 1'b0;
    end else begin
      if (!enable)
        end_allowed <= 1'b0;
      else if (asked)
        end_allowed <= 1'b1;
      else if (end_taken || sop_good && !pending)
        end_allowed <= 1'b0;

      if (!enable || flush || seek || phase == PHASE_BLOCK)
        ack_held <= 1'b0;
      else if (ack_change && !pending)
        ack_held <= 1'b1;

      if (!enable || flush)
        end_due <= 4'd0;
      else if (end_due != 4'd0)
        end_due <= end_due - 4'd1;
      else if ((ack_change || ack_held) && phase == PHASE_BLOCK)
        end_due <= 4'(END_WAIT);
    end
  end

  // Hold delivered words back, so that words that arrived after a TX die reset are
  // dropped before they leave
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < HOLD_WORDS; i++) begin
        hold_word[i]  <= '0;
        hold_valid[i] <= 1'b0;
      end
    end else begin
      hold_word[0]  <= word_second ^ keystream;
      hold_valid[0] <= enable && deliver;
      for (int i = 1; i < HOLD_WORDS; i++) begin
        hold_word[i]  <= hold_word[i - 1];
        hold_valid[i] <= enable && !drop && hold_valid[i - 1];
      end
    end
  end

  assign payload_word  = hold_word[HOLD_WORDS - 1];
  assign payload_valid = hold_valid[HOLD_WORDS - 1];

  // Report a session's start and each loss of framing, and count losses
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started <= 1'b0;
      lost    <= 1'b0;
      losses  <= 8'd0;
    end else begin
      started <= enable && sop_good;
      lost    <= enable && (sop_bad || header_bad || gone);
      if (clear_losses)
        losses <= 8'd0;
      else if (enable && (sop_bad || header_bad || gone) && losses != 8'hff)
        losses <= losses + 8'd1;
    end
  end

endmodule
