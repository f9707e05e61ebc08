// RX clock duty-cycle correction

module rx_duty (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       start,
  input  logic       high_first,
  input  logic [5:0] low_a,
  input  logic [5:0] high_a,
  input  logic [5:0] low_b,
  input  logic [5:0] high_b,
  input  logic [7:0] gain,
  input  logic       override_enable,
  input  logic [4:0] override_code,
  input  logic       probe_done,
  input  logic       clean_a,
  input  logic       clean_b,
  output logic       probe_go,
  output logic [5:0] probe_target,
  output logic       active,
  output logic [4:0] dc,
  output logic [4:0] trained,
  output logic [5:0] run_low,
  output logic [5:0] run_high,
  output logic       finished,
  output logic       failed
);

  localparam logic [4:0] CODE_NONE = 5'd16;

  // Steps
  localparam logic [2:0] DUTY_IDLE     = 3'd0;
  localparam logic [2:0] DUTY_PRODUCT  = 3'd1;
  localparam logic [2:0] DUTY_ESTIMATE = 3'd2;
  localparam logic [2:0] DUTY_TRIAL    = 3'd3;
  localparam logic [2:0] DUTY_WAIT     = 3'd4;
  localparam logic [2:0] DUTY_EDGE     = 3'd5;
  localparam logic [2:0] DUTY_CODE     = 3'd6;
  localparam logic [2:0] DUTY_RUN      = 3'd7;

  logic [2:0]         step;
  logic signed [7:0]  difference;
  logic signed [16:0] addend;
  logic [7:0]         multiplier;
  logic signed [16:0] product;
  logic signed [12:0] estimate_wide;
  logic [4:0]         estimate;
  logic [4:0]         trial;
  logic [2:0]         bit_index;
  logic               high_edge;
  logic               first_edge;
  logic [4:0]         result_next;
  logic               side_b;
  logic [4:0]         result;
  logic [1:0][4:0]    result_a;
  logic [1:0][4:0]    result_b;
  logic [1:0]         saturated;
  logic [1:0][5:0]    pair;
  logic [1:0][5:0]    edge_code;
  logic [1:0][5:0]    probe_code;
  logic               clean;
  logic               higher;
  logic               higher_b;
  logic               shared;
  logic               inside_low;
  logic               inside_high;

  // Centre difference in half codes of delay, positive when slicer B's run lies earlier
  assign difference = 8'(7'(low_a) + 7'(high_a)) - 8'(7'(low_b) + 7'(high_b));

  // Probe where the two slicers' edges meet once the duty is right, within a code of it: the
  // even codes put each edge up to two codes inside the run
  assign edge_code[0]  = 6'((7'(low_a) + 7'(low_b)) >> 1) - 6'd1;
  assign edge_code[1]  = 6'((7'(high_a) + 7'(high_b)) >> 1) + 6'd1;
  assign probe_target  = probe_code[high_edge];

  // A higher code moves slicer A's run up and slicer B's down by half the change each. Go up
  // while slicer A is clean at the low edge or B at the high edge, or while the other is not.
  assign clean  = side_b ? clean_b : clean_a;
  assign higher   = clean ^ side_b ^ high_edge;
  assign higher_b = !clean_b ^ high_edge;
  assign result_next = higher ? trial : result;

  assign estimate_wide = 13'(signed'({8'd0, trained})) - 13'((product + 17'sd8) >>> 4);
  assign active        = step == DUTY_TRIAL || step == DUTY_WAIT;

  // Each slicer's edge crosses the probed code half a code above its last code that went
  // up, and the two crossings of an edge lie equally far either side of the aligned code
  assign pair[0] = 6'(result_a[0]) + 6'(result_b[0]);
  assign pair[1] = 6'(result_a[1]) + 6'(result_b[1]);

  // Both slicers clean at an edge's code with the trained duty
  assign inside_low  = trained <= result_a[0] && trained > result_b[0];
  assign inside_high = trained > result_a[1] && trained <= result_b[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step         <= DUTY_IDLE;
      addend       <= '0;
      multiplier   <= 8'd0;
      product      <= '0;
      estimate     <= CODE_NONE;
      trial        <= CODE_NONE;
      bit_index    <= 3'd4;
      high_edge    <= 1'b0;
      first_edge   <= 1'b0;
      side_b       <= 1'b0;
      result       <= 5'd0;
      shared       <= 1'b0;
      result_a     <= '0;
      result_b     <= '0;
      probe_code   <= '0;
      saturated    <= 2'b00;
      trained      <= CODE_NONE;
      run_low      <= 6'd0;
      run_high     <= 6'd0;
      probe_go     <= 1'b0;
      finished     <= 1'b0;
      failed       <= 1'b0;
    end else begin
      probe_go <= 1'b0;
      finished <= 1'b0;
      failed   <= 1'b0;
      if (restart) begin
        step    <= DUTY_IDLE;
        trained <= CODE_NONE;
      end else begin
        case (step)
          DUTY_IDLE: begin
            if (start) begin
              if (override_enable) begin
                run_low  <= low_a > low_b ? low_a : low_b;
                run_high <= high_a < high_b ? high_a : high_b;
                finished <= 1'b1;
              end else begin
                addend     <= 17'(difference);
                multiplier <= gain;
                first_edge <= high_first;
                probe_code <= edge_code;
                product    <= '0;
                step       <= DUTY_PRODUCT;
              end
            end
          end

          // Scale the centre difference to trim codes, one bit of the gain a clock, because a
          // whole multiply after the centre sums does not fit one word clock at the slow corner
          DUTY_PRODUCT: begin
            if (multiplier == 8'd0) begin
              step <= DUTY_ESTIMATE;
            end else begin
              if (multiplier[0])
                product <= product + addend;
              addend     <= addend <<< 1;
              multiplier <= multiplier >> 1;
            end
          end

          // A code past either end of the trim can't be reached
          DUTY_ESTIMATE: begin
            if (estimate_wide < 13'sd0 || estimate_wide > 13'sd31) begin
              failed <= 1'b1;
              step   <= DUTY_IDLE;
            end else begin
              estimate  <= 5'(estimate_wide);
              result    <= 5'd0;
              bit_index <= 3'd4;
              high_edge <= first_edge;
              side_b    <= 1'b0;
              step      <= DUTY_TRIAL;
            end
          end

          // Approximate the code at which one slicer's edge crosses the probed delay code
          DUTY_TRIAL: begin
            trial    <= result | (5'd1 << bit_index);
            probe_go <= 1'b1;
            step     <= DUTY_WAIT;
          end

          // Take the decision and put up the next trial at once
          DUTY_WAIT: begin
            if (probe_done) begin
              result <= result_next;

              // Slicer B's first trial is slicer A's, so take its decision from the same probe
              if (!side_b && bit_index == 3'd4)
                shared <= higher_b;

              if (bit_index == 3'd0) begin
                step <= DUTY_EDGE;
              end else begin
                trial     <= result_next | (5'd1 << (bit_index - 3'd1));
                probe_go  <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
            end
          end

          // Keep the slicer's result, then go on to the other slicer and the other edge
          DUTY_EDGE: begin
            if (side_b)
              result_b[high_edge] <= result;
            else
              result_a[high_edge] <= result;
            result    <= !side_b && shared ? 5'd16 : 5'd0;
            bit_index <= side_b ? 3'd4 : 3'd3;
            side_b    <= !side_b;
            if (side_b)
              high_edge <= !high_edge;
            step <= side_b && high_edge != first_edge ? DUTY_CODE : DUTY_TRIAL;
          end

          // Average the edges whose crossings both lie inside the trim, or keep the scaled
          // estimate when neither pair does
          DUTY_CODE: begin
            saturated[0] <= result_a[0] == 5'd0 || result_a[0] == 5'd31 || result_b[0] == 5'd0 || result_b[0] == 5'd31;
            saturated[1] <= result_a[1] == 5'd0 || result_a[1] == 5'd31 || result_b[1] == 5'd0 || result_b[1] == 5'd31;
            if (result_a[0] != 5'd0 && result_a[0] != 5'd31 && result_b[0] != 5'd0 && result_b[0] != 5'd31 &&
                result_a[1] != 5'd0 && result_a[1] != 5'd31 && result_b[1] != 5'd0 && result_b[1] != 5'd31)
              trained <= 5'((7'(pair[0]) + 7'(pair[1]) + 7'd4) >> 2);
            else if (result_a[0] != 5'd0 && result_a[0] != 5'd31 && result_b[0] != 5'd0 && result_b[0] != 5'd31)
              trained <= 5'((7'(pair[0]) + 7'd2) >> 1);
            else if (result_a[1] != 5'd0 && result_a[1] != 5'd31 && result_b[1] != 5'd0 && result_b[1] != 5'd31)
              trained <= 5'((7'(pair[1]) + 7'd2) >> 1);
            else
              trained <= estimate;
            step <= DUTY_RUN;
          end

          // Take each end of the corrected run from its edge's probes, or a code inside the
          // probed code where those crossings left the trim
          DUTY_RUN: begin
            run_low  <= !saturated[0] && inside_low ? probe_code[0] : probe_code[0] + 6'd1;
            run_high <= !saturated[1] && inside_high ? probe_code[1] : probe_code[1] - 6'd1;
            finished <= 1'b1;
            step     <= DUTY_IDLE;
          end

          default: step <= DUTY_IDLE;
        endcase
      end
    end
  end

  // Drive the trim
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      dc <= CODE_NONE;
    else if (override_enable)
      dc <= override_code;
    else if (active)
      dc <= trial;
    else
      dc <= trained;
  end

endmodule
