// Training state of one data pin

module haglane_pin_trainer #(
  parameter int PIN = 0
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [3:0]        op,
  input  logic              clear,
  input  logic              result_valid,
  input  logic              finish,
  input  logic              pass_even,
  input  logic              pass_odd,
  input  logic              seed_ok,
  input  logic [6:0]        seed_phase,
  input  logic [5:0]        deskew,
  input  logic [5:0]        vref,
  input  logic              flagged,
  input  logic              trained,
  input  logic [5:0]        zero_skew,
  input  logic [6:0]        codes_per_ui,
  input  logic [7:0]        lock_limit,
  input  logic [1:0]        deskew_select,
  input  logic [1:0]        vref_select,
  input  logic [5:0]        point_deskew,
  input  logic [5:0]        point_vref,
  output logic [5:0]        deskew_target,
  output logic [5:0]        vref_target,
  output logic              aligned,
  output logic [6:0]        vote_phase,
  output logic              boxed,
  output logic signed [7:0] difference,
  output logic              difference_valid,
  output logic              locked
);

  localparam logic [3:0] ALIGN       = 4'd3;
  localparam logic [3:0] SCAN        = 4'd4;
  localparam logic [3:0] ROW         = 4'd5;
  localparam logic [3:0] COLUMN      = 4'd6;
  localparam logic [3:0] CENTRE_ROW  = 4'd7;

  localparam logic [1:0] POINT = 2'd1;
  localparam logic [1:0] OWN   = 2'd2;
  localparam logic [1:0] FINAL = 2'd3;

  localparam logic [6:0] OFFSET = 7'((11 * PIN) % 127);

  // runs
  logic       in_run;
  logic [5:0] run_start;
  logic [5:0] run_end;
  logic [6:0] run_phase;

  // alignment
  logic [6:0] best_distance;
  logic [6:0] best_phase;

  // bounding boxes
  logic       both_valid;
  logic [5:0] both_deskew_low;
  logic [5:0] both_deskew_high;
  logic [5:0] both_vref_low;
  logic [5:0] both_vref_high;
  logic       even_valid;
  logic [5:0] even_low;
  logic [5:0] even_high;
  logic       odd_valid;
  logic [5:0] odd_low;
  logic [5:0] odd_high;

  // centring
  logic       column_found;
  logic [5:0] column_low;
  logic [5:0] column_high;
  logic       row_found;
  logic [5:0] row_low;
  logic [5:0] row_high;

  logic       run_op;
  logic [5:0] code;
  logic       good;
  logic [6:0] phase;
  logic       close;
  logic [5:0] low;
  logic [5:0] high;
  logic [6:0] sum;
  logic [6:0] distance;
  logic       nearer;
  logic [5:0] centre;
  logic       holds;
  logic [5:0] centre_column;
  logic [5:0] centre_row;
  logic [5:0] column_middle;
  logic [5:0] row_middle;
  logic [7:0] offset_phase;

  assign run_op = op == ALIGN || op == COLUMN || op == CENTRE_ROW;
  assign code   = (op == CENTRE_ROW) ? vref : deskew;
  assign good   = pass_even && pass_odd && (op != ALIGN || seed_ok);
  assign phase  = (op == ALIGN) ? seed_phase : 7'd0;
  assign close  = run_op && in_run && (finish || (result_valid && (!good || phase != run_phase)));

  // measure runs against the zero-skew code
  assign low      = (run_start < run_end) ? run_start : run_end;
  assign high     = (run_start > run_end) ? run_start : run_end;
  assign sum      = (op == ALIGN) ? {1'b0, low} + {1'b0, high} : {1'b0, column_low} + {1'b0, column_high};
  assign distance = (sum >= {zero_skew, 1'b0}) ? sum - {zero_skew, 1'b0} : {zero_skew, 1'b0} - sum;
  assign centre   = (op == COLUMN) ? centre_column : centre_row;
  assign holds    = low <= centre && centre <= high;

  // keep the nearest whole run
  assign nearer = low != 6'd0 && high != 6'd63 && distance <= codes_per_ui
               && (!aligned || distance < best_distance);

  assign centre_column = 6'(({1'b0, both_deskew_low} + {1'b0, both_deskew_high}) >> 1);
  assign centre_row    = 6'(({1'b0, both_vref_low} + {1'b0, both_vref_high}) >> 1);
  // Round each run's middle to the nearest code, ties upward. The PRBS7 scan's centre sits 0.2 to
  // 0.45 of a VREF code below the 1e-16 contour's centre at every corner, so a middle rounded down
  // left the threshold nearly a whole code low.
  assign column_middle = 6'(({1'b0, column_low} + {1'b0, column_high} + 7'd1) >> 1);
  assign row_middle    = 6'(({1'b0, row_low} + {1'b0, row_high} + 7'd1) >> 1);

  // track runs and grow the boxes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run           <= 1'b0;
      run_start        <= 6'd0;
      run_end          <= 6'd0;
      run_phase        <= 7'd0;
      aligned          <= 1'b0;
      best_distance    <= 7'd0;
      best_phase       <= 7'd0;
      column_found     <= 1'b0;
      column_low       <= 6'd0;
      column_high      <= 6'd0;
      row_found        <= 1'b0;
      row_low          <= 6'd0;
      row_high         <= 6'd0;
      both_valid       <= 1'b0;
      both_deskew_low  <= 6'd0;
      both_deskew_high <= 6'd0;
      both_vref_low    <= 6'd0;
      both_vref_high   <= 6'd0;
      even_valid       <= 1'b0;
      even_low         <= 6'd0;
      even_high        <= 6'd0;
      odd_valid        <= 1'b0;
      odd_low          <= 6'd0;
      odd_high         <= 6'd0;
    end else if (clear) begin
      in_run <= 1'b0;
      if (op == ALIGN) aligned <= 1'b0;
      if (op == COLUMN) column_found <= 1'b0;
      if (op == CENTRE_ROW) row_found <= 1'b0;
      if (op == SCAN) both_valid <= 1'b0;
      if (op == SCAN || op == ROW) begin
        even_valid <= 1'b0;
        odd_valid  <= 1'b0;
      end
    end else if (result_valid || finish) begin
      if (close) begin
        if (op == ALIGN && nearer) begin
          aligned       <= 1'b1;
          best_distance <= distance;
          best_phase    <= run_phase;
        end
        if (op == COLUMN && holds) begin
          column_found <= 1'b1;
          column_low   <= low;
          column_high  <= high;
        end
        if (op == CENTRE_ROW && holds) begin
          row_found <= 1'b1;
          row_low   <= low;
          row_high  <= high;
        end
      end

      // open or extend a run
      if (finish) begin
        in_run <= 1'b0;
      end else if (result_valid && run_op) begin
        if (in_run && good && phase == run_phase) begin
          run_end <= code;
        end else begin
          in_run    <= good;
          run_start <= code;
          run_end   <= code;
          run_phase <= phase;
        end
      end

      // grow the boxes
      if (result_valid && (op == SCAN || op == ROW)) begin
        if (op == SCAN && pass_even && pass_odd) begin
          both_valid <= 1'b1;
          if (!both_valid || deskew < both_deskew_low) both_deskew_low <= deskew;
          if (!both_valid || deskew > both_deskew_high) both_deskew_high <= deskew;
          if (!both_valid || vref < both_vref_low) both_vref_low <= vref;
          if (!both_valid || vref > both_vref_high) both_vref_high <= vref;
        end
        if (pass_even) begin
          even_valid <= 1'b1;
          if (!even_valid || deskew < even_low) even_low <= deskew;
          if (!even_valid || deskew > even_high) even_high <= deskew;
        end
        if (pass_odd) begin
          odd_valid <= 1'b1;
          if (!odd_valid || deskew < odd_low) odd_low <= deskew;
          if (!odd_valid || deskew > odd_high) odd_high <= deskew;
        end
      end
    end
  end

  // remove the pin offset modulo 127
  assign offset_phase = 8'd127 + {1'b0, best_phase} - {1'b0, OFFSET};
  assign vote_phase   = (offset_phase >= 8'd127) ? 7'(offset_phase - 8'd127) : offset_phase[6:0];

  assign boxed = both_valid;

  // compare even and odd centres
  assign difference = 8'({1'b0, even_low} + {1'b0, even_high}) - 8'({1'b0, odd_low} + {1'b0, odd_high});
  assign difference_valid = !flagged && even_valid && odd_valid;

  assign locked = column_found && row_found
               && column_low != 6'd0 && column_high != 6'd63
               && row_low != 6'd0 && row_high != 6'd63
               && {1'b0, distance} <= lock_limit;

  // select the code targets
  assign deskew_target = (deskew_select == POINT) ? point_deskew
                       : (deskew_select == OWN && column_found && !flagged) ? column_middle
                       : (deskew_select == FINAL) ? (trained ? column_middle : zero_skew) : deskew;
  assign vref_target   = (vref_select == POINT) ? point_vref
                       : (vref_select == OWN && both_valid && !flagged) ? centre_row
                       : (vref_select == FINAL) ? (trained ? row_middle : 6'd24) : vref;

endmodule
