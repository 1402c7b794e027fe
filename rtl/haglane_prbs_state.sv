// PRBS7 state at a sequence index

module haglane_prbs_state (
  input  logic [6:0] index,
  output logic [6:0] state
);

  // list the states from index 0 (0000001)
  function automatic logic [128*7-1:0] state_table(input logic [6:0] first);
    logic [128*7-1:0] states;
    logic [6:0]       probe;
    states = {128{first}};
    probe  = first;
    for (int i = 0; i < 127; i++) begin
      states[i*7 +: 7] = probe;
      probe = {probe[1] ^ probe[0], probe[6:1]};
    end
    return states;
  endfunction

  // Index 127 never occurs and reads as index 0.
  localparam logic [128*7-1:0] STATES = state_table(7'h40);

  assign state = STATES[index*7 +: 7];

endmodule
