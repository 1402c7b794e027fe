// Code and status registers of one pin

module haglane_pin (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        host_write,
  input  logic [2:0]  host_index,
  input  logic [15:0] host_data,
  input  logic        walk_deskew,
  input  logic        walk_vref,
  input  logic [5:0]  deskew_target,
  input  logic [5:0]  vref_target,
  input  logic        trim_write,
  input  logic [5:0]  trim_even_value,
  input  logic [5:0]  trim_odd_value,
  input  logic        shift_write,
  input  logic [3:0]  shift_value,
  input  logic        status_clear,
  input  logic [4:0]  status_set,
  input  logic        errors_write,
  input  logic [15:0] errors_even_value,
  input  logic [15:0] errors_odd_value,
  output logic [5:0]  deskew,
  output logic [6:0]  deskew_groups,
  output logic [5:0]  vref,
  output logic [5:0]  trim_even,
  output logic [5:0]  trim_odd,
  output logic [3:0]  shift,
  output logic [4:0]  status,
  output logic [15:0] errors_even,
  output logic [15:0] errors_odd,
  output logic        arrived
);

  localparam logic [2:0] DESKEW      = 3'd0;
  localparam logic [2:0] VREF        = 3'd1;
  localparam logic [2:0] TRIM_EVEN   = 3'd2;
  localparam logic [2:0] TRIM_ODD    = 3'd3;
  localparam logic [2:0] SHIFT       = 3'd4;
  localparam logic [2:0] STATUS      = 3'd5;
  localparam int         FLAGGED     = 4;
  localparam logic [2:0] ERRORS_EVEN = 3'd6;
  localparam logic [2:0] ERRORS_ODD  = 3'd7;

  logic       write_deskew;
  logic [5:0] deskew_step;
  logic [5:0] deskew_next;
  logic [6:0] groups_next;
  logic [5:0] vref_step;
  logic       deskew_near;
  logic       vref_near;

  // step one code toward the target
  assign deskew_step = (deskew_target > deskew) ? deskew + 6'd1
                     : (deskew_target < deskew) ? deskew - 6'd1 : deskew;
  assign vref_step   = (vref_target > vref) ? vref + 6'd1
                     : (vref_target < vref) ? vref - 6'd1 : vref;

  assign write_deskew = host_write && host_index == DESKEW;
  assign deskew_next  = write_deskew ? host_data[5:0] : walk_deskew ? deskew_step : deskew;

  // decode the thermometer groups
  assign groups_next = 7'((8'd1 << deskew_next[5:3]) - 8'd1);

  // Arrival is reported one step early, so the last step and a window request share a cycle.
  assign deskew_near = deskew_target == deskew || (deskew_target == deskew + 6'd1 && deskew != 6'd63)
                    || (deskew_target == deskew - 6'd1 && deskew != 6'd0);
  assign vref_near   = vref_target == vref || (vref_target == vref + 6'd1 && vref != 6'd63)
                    || (vref_target == vref - 6'd1 && vref != 6'd0);
  assign arrived     = (!walk_deskew || deskew_near) && (!walk_vref || vref_near);

  // drive groups from flops
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      deskew        <= 6'd32;
      deskew_groups <= 7'b0001111;
      vref          <= 6'd24;
      trim_even     <= 6'd0;
      trim_odd      <= 6'd0;
      shift         <= 4'd0;
      status        <= 5'd0;
      errors_even   <= 16'h0000;
      errors_odd    <= 16'h0000;
    end else begin
      deskew        <= deskew_next;
      deskew_groups <= groups_next;

      // take the sequencer updates
      if (walk_vref) vref <= vref_step;
      if (trim_write) begin
        trim_even <= trim_even_value;
        trim_odd  <= trim_odd_value;
      end
      if (shift_write) shift <= shift_value;
      // A pin flagged after it locked, at the marker or at the end, is no longer trained.
      if (status_clear) status <= status_set;
      else status <= (status | status_set) & ~{1'b0, status_set[FLAGGED], 3'b000};
      if (errors_write) begin
        errors_even <= errors_even_value;
        errors_odd  <= errors_odd_value;
      end

      // let host writes win
      if (host_write && host_index == VREF) vref <= host_data[5:0];
      if (host_write && host_index == TRIM_EVEN) trim_even <= host_data[5:0];
      if (host_write && host_index == TRIM_ODD) trim_odd <= host_data[5:0];
      if (host_write && host_index == SHIFT) shift <= host_data[3:0];
      if (host_write && host_index == STATUS) status <= host_data[4:0];
      if (host_write && host_index == ERRORS_EVEN) errors_even <= host_data;
      if (host_write && host_index == ERRORS_ODD) errors_odd <= host_data;
    end
  end

endmodule
