// Start-up search of the LSB trim: two successive-approximation passes, the second swapped, and their mean.
module loira_cal #(
    // Comparisons a bit, decided by majority; odd. The detector carries about 2.4 mV rms
    // a sample at tt (det_noise) against 0.4 mV of V01 - Vth a trim code.
    parameter int TRIALS = 127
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
    output logic       cclk,
    output logic [4:0] trim,
    output logic       done,
    output logic       endstop,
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

  localparam int VOTE_BITS = $clog2(TRIALS + 1);
  localparam logic [4:0] MIDDLE = 5'b10000;

  phase_t phase, phase_next;
  logic second_pass, second_pass_next;
  logic [2:0] bit_index, bit_index_next;
  logic [4:0] code, code_next;
  logic [VOTE_BITS-1:0] trial, trial_next;
  logic [VOTE_BITS-1:0] votes, votes_next;
  logic [4:0] first_next, second_next, trim_next;
  logic endstop_next;

  // DECISION
  // q is high when V01 is above Vth; the swap turns that round in the second pass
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
    second_pass_next = second_pass;
    bit_index_next = bit_index;
    code_next = code;
    trial_next = trial;
    votes_next = votes;
    first_next = code_first;
    second_next = code_second;
    trim_next = trim;
    endstop_next = endstop;
    case (phase)
      IDLE: phase_next = TRACK00;
      TRACK00: phase_next = TRACK11;
      TRACK11: phase_next = TRACK01;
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
            trim_next = code_next;
          end else if (!second_pass) begin
            first_next = decided;
            endstop_next = (decided == 5'd0) || (decided == 5'd31);
            second_pass_next = 1'b1;
            bit_index_next = 3'd4;
            code_next = MIDDLE;
            trim_next = MIDDLE;
          end else begin
            second_next = decided;
            endstop_next = endstop || (decided == 5'd0) || (decided == 5'd31);
            trim_next = mean;
            phase_next = FINISH;
          end
        end
      end
      default: phase_next = FINISH;
    endcase
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      second_pass <= 1'b0;
      bit_index <= 3'd4;
      code <= MIDDLE;
      trial <= '0;
      votes <= '0;
      code_first <= MIDDLE;
      code_second <= MIDDLE;
      trim <= MIDDLE;
      endstop <= 1'b0;
    end else begin
      phase <= phase_next;
      second_pass <= second_pass_next;
      bit_index <= bit_index_next;
      code <= code_next;
      trial <= trial_next;
      votes <= votes_next;
      code_first <= first_next;
      code_second <= second_next;
      trim <= trim_next;
      endstop <= endstop_next;
    end
  end

  // OUTPUTS
  // registered from the next phase, so the switches see no decoding glitch;
  // clamp restores the sampler's DC level during reset only
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      {sel, frc1, frc0, s00, s11, s01, swp, cclk, done} <= '0;
      clamp <= 1'b1;
    end else begin
      {sel, frc1, frc0, clamp, s00, s11, s01, cclk} <= '0;
      swp <= second_pass_next && (phase_next != FINISH);
      done <= (phase_next == FINISH);
      case (phase_next)
        TRACK00: begin
          sel <= 1'b1;
          s00 <= 1'b1;
        end
        TRACK11: begin
          sel <= 1'b1;
          {frc1, frc0} <= 2'b11;
          s11 <= 1'b1;
        end
        TRACK01: begin
          sel <= 1'b1;
          frc0 <= 1'b1;
          s01 <= 1'b1;
        end
        COMPARE: begin
          sel <= 1'b1;
          frc0 <= 1'b1;
          cclk <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
