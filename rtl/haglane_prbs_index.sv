// PRBS7 sequence index of a state

module haglane_prbs_index (
  input  logic [6:0] state,
  output logic [6:0] index
);

  // list the index of every state from index 0 (0000001)
  function automatic logic [128*7-1:0] index_table(input logic [6:0] first);
    logic [128*7-1:0] indices;
    logic [6:0]       probe;
    indices = '0;
    probe   = first;
    for (int i = 0; i < 127; i++) begin
      indices[probe*7 +: 7] = 7'(i);
      probe = {probe[1] ^ probe[0], probe[6:1]};
    end
    return indices;
  endfunction

  // The all-zero state never occurs and maps to index 0.
  localparam logic [128*7-1:0] INDICES = index_table(7'h40);

  assign index = INDICES[state*7 +: 7];

endmodule
