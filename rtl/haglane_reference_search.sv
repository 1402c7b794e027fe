// Zero-skew search on the reference receiver

module haglane_reference_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       result_valid,
  input  logic       finish,
  input  logic       clean,
  input  logic       polarity,
  input  logic [5:0] code,
  output logic       found,
  output logic [5:0] zero_skew,
  output logic [6:0] codes_per_ui
);

  logic       in_run;
  logic [5:0] run_start;
  logic [5:0] run_end;
  logic       run_polarity;
  logic       have_last;
  logic [5:0] last_start;
  logic [5:0] last_end;
  logic       last_polarity;
  logic       have_centre;
  logic [6:0] best_distance;
  logic       have_spacing;

  logic       close;
  logic       whole;
  logic [6:0] sum;
  logic [6:0] distance;
  logic       spacing_valid;
  logic [6:0] spacing;

  // close a run
  assign close = in_run && (finish || (result_valid && (!clean || polarity != run_polarity)));

  assign whole    = run_start != 6'd0 && run_end != 6'd63;
  assign sum      = {1'b0, run_start} + {1'b0, run_end};
  assign distance = (sum >= 7'd64) ? sum - 7'd64 : 7'd64 - sum;

  // measure codes per UI
  always_comb begin
    spacing_valid = 1'b0;
    spacing       = 7'd0;
    if (have_last && last_polarity != run_polarity) begin
      if (last_start != 6'd0) begin
        spacing_valid = 1'b1;
        spacing       = {1'b0, run_start - last_start};
      end else if (run_end != 6'd63) begin
        spacing_valid = 1'b1;
        spacing       = {1'b0, run_end - last_end};
      end
    end
  end

  assign found = have_centre && have_spacing;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_run        <= 1'b0;
      run_start     <= 6'd0;
      run_end       <= 6'd0;
      run_polarity  <= 1'b0;
      have_last     <= 1'b0;
      last_start    <= 6'd0;
      last_end      <= 6'd0;
      last_polarity <= 1'b0;
      have_centre   <= 1'b0;
      best_distance <= 7'd0;
      zero_skew     <= 6'd0;
      have_spacing  <= 1'b0;
      codes_per_ui  <= 7'd0;
    end else if (clear) begin
      in_run       <= 1'b0;
      have_last    <= 1'b0;
      have_centre  <= 1'b0;
      have_spacing <= 1'b0;
    end else begin
      if (close) begin
        have_last     <= 1'b1;
        last_start    <= run_start;
        last_end      <= run_end;
        last_polarity <= run_polarity;
        if (whole && (!have_centre || distance < best_distance)) begin
          have_centre   <= 1'b1;
          best_distance <= distance;
          zero_skew     <= sum[6:1];
        end
        if (spacing_valid && !have_spacing) begin
          have_spacing <= 1'b1;
          codes_per_ui <= spacing;
        end
      end

      // open or extend a run
      if (finish) begin
        in_run <= 1'b0;
      end else if (result_valid) begin
        if (in_run && clean && polarity == run_polarity) begin
          run_end <= code;
        end else begin
          in_run       <= clean;
          run_start    <= code;
          run_end      <= code;
          run_polarity <= polarity;
        end
      end
    end
  end

endmodule
