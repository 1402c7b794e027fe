// TX gearbox, 16 bits at 1 GHz to 8 bits at 2 GHz

module haglane_tx_gearbox #(
  parameter int LANES = 16
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  word_toggle,
  input  logic [LANES*8-1:0]    low_bytes,
  input  logic [LANES*8-1:0]    high_bytes,
  output logic [LANES*8-1:0]    bytes
);

  logic                 seen;
  logic                 first;
  logic [LANES*8-1:0]   high;

  // The word toggle flips on every word clock edge. It differs from its last sample on the
  // 2 GHz edge halfway through a word, which is when the new word is stable.
  assign first = word_toggle != seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen  <= 1'b0;
      high  <= '0;
      bytes <= '0;
    end else begin
      seen <= word_toggle;
      if (first) begin
        bytes <= low_bytes;
        high  <= high_bytes;
      end else begin
        bytes <= high;
      end
    end
  end

endmodule
