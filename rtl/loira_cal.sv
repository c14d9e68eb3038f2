// Start-up search of the output level code, then of the LSB trim in two passes, the second swapped, and their mean.
module loira_cal #(
    // Comparisons a bit, decided by majority; odd. The detector carries about 6.4 mV rms
    // a sample at tt (det_noise) against about 0.45 mV of V01 - Vth a trim code.
    parameter int TRIALS = 511
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       sel,
    output logic       frc1,
    output logic       frc0,
    output logic       clamp,
    output logic       s00,
    output logic       s11,
    output logic       s01,
    output logic       swp,
    output logic       lvl,
    output logic       cclk,
    output logic [4:0] level,
    output logic [4:0] trim,
    output logic       done,
    output logic       endstop,
    output logic       level_top,
    output logic [4:0] code_first,
    output logic [4:0] code_second
);

  typedef enum logic [2:0] {
    IDLE,
    TRACK00,
    TRACK11,
    TRACK01,
    COMPARE,
    FINISH
  } phase_t;

  typedef enum logic [1:0] {
    LEVEL,
    FIRST,
    SECOND
  } pass_t;

  localparam int VOTE_BITS = $clog2(TRIALS + 1);
  localparam logic [4:0] MIDDLE = 5'b10000;

  phase_t phase, phase_next;
  pass_t pass, pass_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] code, code_next;
  logic [VOTE_BITS-1:0] trial, trial_next;
  logic [VOTE_BITS-1:0] votes, votes_next;
  logic [4:0] level_next, first_next, second_next, trim_next;
  logic endstop_next, level_top_next;

  // DECISION
  // q is high when the held level is above its reference (V10 above V00 + vspan in
  // the level pass, V01 above Vth in the trim passes); the swap turns that round
  logic too_high;
  logic [VOTE_BITS-1:0] votes_total;
  logic [4:0] decided;
  logic [5:0] sum;
  logic [4:0] mean;

  assign too_high = cmp ^ swp;
  assign votes_total = votes + VOTE_BITS'(too_high);
  assign decided = (votes_total > VOTE_BITS'(TRIALS / 2)) ? (code & ~(5'b1 << bit_index)) : code;
  assign sum = {1'b0, code_first} + {1'b0, decided} + 6'd1;
  assign mean = sum[5:1];

  // NEXT STATE
  always_comb begin
    phase_next = phase;
    pass_next = pass;
    bit_index_next = bit_index;
    code_next = code;
    trial_next = trial;
    votes_next = votes;
    level_next = level;
    first_next = code_first;
    second_next = code_second;
    trim_next = trim;
    endstop_next = endstop;
    level_top_next = level_top;
    case (phase)
      IDLE: phase_next = TRACK00;
      TRACK00: phase_next = TRACK11;
      // the level pass compares code 10 with code 00 and has no 01 cycle
      TRACK11: begin
        if (pass == LEVEL) phase_next = COMPARE;
        else phase_next = TRACK01;
      end
      TRACK01: phase_next = COMPARE;
      COMPARE: begin
        phase_next = TRACK00;
        if (trial != VOTE_BITS'(TRIALS - 1)) begin
          trial_next = trial + 1'b1;
          votes_next = votes_total;
        end else begin
          trial_next = '0;
          votes_next = '0;
          if (bit_index != 3'd0) begin
            bit_index_next = bit_index - 1'b1;
            code_next = decided | (5'b1 << (bit_index - 1'b1));
          end else begin
            bit_index_next = 3'd4;
            code_next = MIDDLE;
            case (pass)
              LEVEL: begin
                level_top_next = (decided == 5'd31);
                pass_next = FIRST;
              end
              FIRST: begin
                first_next = decided;
                endstop_next = (decided == 5'd0) || (decided == 5'd31);
                pass_next = SECOND;
              end
              default: begin
                second_next = decided;
                endstop_next = endstop || (decided == 5'd0) || (decided == 5'd31);
                phase_next = FINISH;
              end
            endcase
          end
          // the code under trial drives the level DAC in the level pass and the
          // LSB DAC in the trim passes; the finished level code stays frozen
          if (pass == LEVEL) level_next = (bit_index != 3'd0) ? code_next : decided;
          else if (phase_next == FINISH) trim_next = mean;
          else trim_next = code_next;
        end
      end
      default: phase_next = FINISH;
    endcase
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      pass <= LEVEL;
      bit_index <= 3'd4;
      code <= MIDDLE;
      trial <= '0;
      votes <= '0;
      level <= MIDDLE;
      code_first <= MIDDLE;
      code_second <= MIDDLE;
      trim <= MIDDLE;
      endstop <= 1'b0;
      level_top <= 1'b0;
    end else begin
      phase <= phase_next;
      pass <= pass_next;
      bit_index <= bit_index_next;
      code <= code_next;
      trial <= trial_next;
      votes <= votes_next;
      level <= level_next;
      code_first <= first_next;
      code_second <= second_next;
      trim <= trim_next;
      endstop <= endstop_next;
      level_top <= level_top_next;
    end
  end

  // OUTPUTS
  // registered from the next phase, so the switches see no decoding glitch;
  // clamp restores the sampler's DC level during reset only, and lvl stays high
  // through the whole level pass so the sampler never shares its capacitors there
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {sel, frc1, frc0, s00, s11, s01, swp, lvl, cclk, done} <= '0;
      clamp <= 1'b1;
    end else begin
      {sel, frc1, frc0, clamp, s00, s11, s01, cclk} <= '0;
      swp <= (pass_next == SECOND) && (phase_next != FINISH);
      lvl <= (pass_next == LEVEL) && (phase_next != FINISH);
      done <= (phase_next == FINISH);
      case (phase_next)
        TRACK00: begin
          sel <= 1'b1;
          s00 <= 1'b1;
        end
        TRACK11: begin
          sel <= 1'b1;
          frc1 <= 1'b1;
          frc0 <= (pass_next != LEVEL);
          s11 <= 1'b1;
        end
        TRACK01: begin
          sel <= 1'b1;
          frc0 <= 1'b1;
          s01 <= 1'b1;
        end
        COMPARE: begin
          sel <= 1'b1;
          frc1 <= (pass_next == LEVEL);
          frc0 <= (pass_next != LEVEL);
          cclk <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
