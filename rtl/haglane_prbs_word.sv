// PRBS7 word expansion

module haglane_prbs_word (
  input  logic [6:0]  state,
  output logic [15:0] word,
  output logic [6:0]  next_state
);

  // extend every state by b[t] = b[t - 6] ^ b[t - 7]
  function automatic logic [128*23-1:0] expansion_table();
    logic [128*23-1:0] expansions;
    logic [22:0]       bits;
    for (int value = 0; value < 128; value++) begin
      bits = {16'h0000, 7'(value)};
      for (int t = 7; t < 23; t++) bits[t] = bits[t - 6] ^ bits[t - 7];
      expansions[value*23 +: 23] = bits;
    end
    return expansions;
  endfunction

  // A table lookup is a single event in Icarus, and synthesis reduces it to the same XOR gates.
  localparam logic [128*23-1:0] EXPANSIONS = expansion_table();

  assign {next_state, word} = EXPANSIONS[state*23 +: 23];

endmodule
