// Majority vote of the pins' word phases

module haglane_phase_vote #(
  parameter int PINS = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [PINS*7-1:0] phases,
  input  logic [PINS-1:0]   valid,
  output logic              busy,
  output logic              found,
  output logic [6:0]        common
);

  localparam int INDEX_BITS = $clog2(PINS);
  localparam int VOTE_BITS  = INDEX_BITS + 1;

  logic [INDEX_BITS-1:0] index;
  logic [6:0]            candidate;
  logic [INDEX_BITS:0]   votes;
  logic [INDEX_BITS:0]   best_votes;
  logic [PINS-1:0]       agree;

  assign candidate = phases[index*7 +: 7];

  // count the pins that agree with the candidate
  for (genvar pin = 0; pin < PINS; pin++) begin : compare
    assign agree[pin] = valid[pin] && phases[pin*7 +: 7] == candidate;
  end

  assign votes = VOTE_BITS'($countones(agree));

  // count votes, earlier pin on a tie
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      found      <= 1'b0;
      common     <= 7'd0;
      index      <= '0;
      best_votes <= '0;
    end else if (start) begin
      busy       <= 1'b1;
      found      <= 1'b0;
      index      <= '0;
      best_votes <= '0;
    end else if (busy) begin
      if (valid[index] && votes > best_votes) begin
        found      <= 1'b1;
        common     <= candidate;
        best_votes <= votes;
      end
      if (index == INDEX_BITS'(PINS - 1)) busy <= 1'b0;
      else index <= index + 1'b1;
    end
  end

endmodule
