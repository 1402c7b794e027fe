// Median of the pins' even-odd differences

module haglane_median #(
  parameter int PINS = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  input  logic [PINS*8-1:0] values,
  input  logic [PINS-1:0]   valid,
  output logic              busy,
  output logic [4:0]        count,
  output logic signed [8:0] middle_sum
);

  logic              second;
  logic [2:0]        iteration;
  logic [4:0]        rank;
  logic signed [8:0] low;
  logic signed [8:0] high;
  logic signed [8:0] middle;
  logic [4:0]        at_or_below;
  logic [4:0]        total;
  logic [PINS-1:0]   below;

  assign middle = (low + high) >>> 1;

  // count the pins at or below the middle
  for (genvar pin = 0; pin < PINS; pin++) begin : compare
    assign below[pin] = valid[pin] && 9'(signed'(values[pin*8 +: 8])) <= middle;
  end

  assign total       = 5'($countones(valid));
  assign at_or_below = 5'($countones(below));

  // bisect for both middle ranks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      count      <= 5'd0;
      middle_sum <= 9'sd0;
      second     <= 1'b0;
      iteration  <= 3'd0;
      rank       <= 5'd0;
      low        <= -9'sd128;
      high       <= 9'sd127;
    end else if (start) begin
      busy       <= total != 5'd0;
      count      <= total;
      middle_sum <= 9'sd0;
      second     <= 1'b0;
      iteration  <= 3'd0;
      rank       <= (total - 5'd1) >> 1;
      low        <= -9'sd128;
      high       <= 9'sd127;
    end else if (busy) begin
      if (at_or_below > rank) high <= middle;
      else low <= middle + 9'sd1;
      iteration <= iteration + 3'd1;
      if (iteration == 3'd7) begin
        if (at_or_below > rank) middle_sum <= middle_sum + middle;
        else middle_sum <= middle_sum + middle + 9'sd1;
        low  <= -9'sd128;
        high <= 9'sd127;
        rank <= count >> 1;
        if (second) busy <= 1'b0;
        second <= 1'b1;
      end
    end
  end

endmodule
