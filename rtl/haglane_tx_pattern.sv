// TX word source of one pin

module haglane_tx_pattern #(
  parameter int          PIN    = 0,
  parameter logic [15:0] MARKER = 16'hDC7A
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  pattern,
  input  logic        marker_gap,
  input  logic [15:0] data,
  output logic [15:0] word
);

  function automatic logic [6:0] state_at(input int index);
    logic [6:0] probe;
    probe = 7'h40;
    for (int i = 0; i < index; i++) probe = {probe[1] ^ probe[0], probe[6:1]};
    return probe;
  endfunction

  // start 11 bits on per pin
  localparam logic [6:0] START = state_at((11 * PIN) % 127);

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] prbs;

  haglane_prbs_word expand (
    .state      (state),
    .word       (prbs),
    .next_state (next_state)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START;
      word  <= 16'h0000;
    end else begin
      state <= next_state;
      case (pattern)
        2'd1:    word <= marker_gap ? 16'h0000 : MARKER;
        2'd2:    word <= data;
        default: word <= prbs;
      endcase
    end
  end

endmodule
