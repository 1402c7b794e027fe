"""Centring of the pin trainer in Icarus"""

import subprocess
from pathlib import Path

import pytest

RTL = Path(__file__).resolve().parent.parent / "rtl" / "haglane_pin_trainer.sv"

# column run, row run and sweep direction, each centred on its middles rounded half up
CASES = [
    (25, 39, 12, 35, True),
    (24, 47, 6, 34, True),
    (13, 35, 7, 37, True),
    (30, 31, 20, 21, True),
    (30, 31, 20, 21, False),
    (1, 2, 61, 62, False),
    (12, 35, 25, 39, False),
]

BENCH = """
module centring_test;
  logic clk = 0;
  logic rst_n = 0;
  logic [3:0] op = 0;
  logic clear = 0, result_valid = 0, finish = 0, pass_even = 0, pass_odd = 0, trained = 0;
  logic [5:0] deskew = 0, vref = 0;
  logic [1:0] deskew_select = 0, vref_select = 0;
  logic [5:0] deskew_target, vref_target;
  logic [6:0] vote_phase;
  logic signed [7:0] difference;
  logic aligned, boxed, difference_valid, locked;

  haglane_pin_trainer #(.PIN(0)) dut (
    .clk, .rst_n, .op, .clear, .result_valid, .finish, .pass_even, .pass_odd,
    .seed_ok(1'b1), .seed_phase(7'd0), .deskew, .vref, .flagged(1'b0), .trained,
    .zero_skew(6'd31), .codes_per_ui(7'd22), .lock_limit(8'd255), .deskew_select, .vref_select,
    .point_deskew(6'd0), .point_vref(6'd0), .deskew_target, .vref_target, .aligned, .vote_phase,
    .boxed, .difference, .difference_valid, .locked);

  always #5 clk = ~clk;

  task automatic start(input logic [3:0] code);
    @(negedge clk) op = code; clear = 1;
    @(negedge clk) clear = 0;
  endtask

  task automatic point(input int column, input int row, input logic pass);
    @(negedge clk) deskew = 6'(column); vref = 6'(row); pass_even = pass; pass_odd = pass; result_valid = 1;
    @(negedge clk) result_valid = 0;
  endtask

  task automatic close();
    @(negedge clk) finish = 1;
    @(negedge clk) finish = 0;
  endtask

  task automatic sweep(input logic [3:0] phase, input bit deskew_swept, input int held, input int low, input int high,
                       input bit up);
    int code;
    start(phase);
    for (int k = 0; k < 64; k++) begin
      code = up ? k : 63 - k;
      if (deskew_swept) point(code, held, code >= low && code <= high);
      else point(held, code, code >= low && code <= high);
    end
    close();
  endtask

  task automatic centre(input int column_low, input int column_high, input int row_low, input int row_high,
                        input bit up);
    trained = 0; deskew_select = 0; vref_select = 0;

    // box from two passing corners
    start(4'd4);
    point(column_low, row_low, 1);
    point(column_high, row_high, 1);

    // sweep the column, then the row
    sweep(4'd6, 1, row_low, column_low, column_high, up);
    sweep(4'd7, 0, column_low, row_low, row_high, up);

    // read the final codes
    @(negedge clk) trained = 1; deskew_select = 2'd3; vref_select = 2'd3;
    @(negedge clk) $display("centred %0d %0d %0d %0d %0d -> %0d %0d", column_low, column_high, row_low, row_high,
                            up, deskew_target, vref_target);
  endtask

  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1;
CALLS
    $finish;
  end
endmodule
"""


def run_bench(folder, cases, bench=BENCH, rtl=RTL):
    calls = "".join(f"    centre({a}, {b}, {c}, {d}, {int(up)});\n" for a, b, c, d, up in cases)
    source = folder / "centring_test.sv"
    source.write_text(bench.replace("CALLS\n", calls))
    binary = folder / "centring_test.vvp"
    print(f"compiling {rtl.name} with the centring testbench")
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "centring_test", str(source), str(rtl)],
                   check=True, capture_output=True, text=True)
    print("running the centring testbench")
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        if line.startswith("centred "):
            given, _, result = line[len("centred "):].partition(" -> ")
            found[tuple(int(value) for value in given.split())] = tuple(int(value) for value in result.split())
    return found


def test_middles_round_half_up(tmp_path):
    found = run_bench(tmp_path, CASES)
    for low, high, row_low, row_high, up in CASES:
        key = (low, high, row_low, row_high, int(up))
        assert key in found, f"the testbench printed no result for {key}"
        expected = ((low + high + 1) // 2, (row_low + row_high + 1) // 2)
        assert found[key] == expected, f"{key}: trained {found[key]}, expected {expected}"


def test_scan_ss_centre_is_vref_24(tmp_path):
    # the ss scan's row at deskew 32 was open from VREF 12 to 35, whose middle is 23.5
    found = run_bench(tmp_path, [(25, 39, 12, 35, True)])
    assert found[(25, 39, 12, 35, 1)] == (32, 24)


def test_garbled_bench_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path, CASES[:1], bench=BENCH.replace("endmodule", ""))


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path, CASES[:1], rtl=tmp_path / "missing.sv")
