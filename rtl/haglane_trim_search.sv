// Offset trim search of one sampler

module haglane_trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       result_valid,
  input  logic       above_half,
  output logic [5:0] trim,
  output logic       finished,
  output logic       crossed,
  output logic       failed
);

  logic signed [5:0] value;
  logic              first;
  logic              side;

  // step until the side changes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value    <= 6'sd0;
      first    <= 1'b0;
      side     <= 1'b0;
      finished <= 1'b0;
      crossed  <= 1'b0;
      failed   <= 1'b0;
    end else if (start) begin
      value    <= -6'sd31;
      first    <= 1'b1;
      finished <= 1'b0;
      crossed  <= 1'b0;
      failed   <= 1'b0;
    end else if (result_valid && !finished) begin
      first <= 1'b0;
      if (first) side <= above_half;
      if (!first && above_half != side) begin
        crossed  <= 1'b1;
        finished <= 1'b1;
      end else if (value == 6'sd31) begin
        failed   <= 1'b1;
        finished <= 1'b1;
        value    <= 6'sd0;
      end else begin
        value <= value + 6'sd1;
      end
    end
  end

  // encode sign and magnitude
  assign trim = value[5] ? {1'b1, 5'(-value)} : {1'b0, value[4:0]};

endmodule
