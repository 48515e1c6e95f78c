// FIR workload bench
`timescale 1ns / 1ps

module fir_tb;
  // Fix the noise seed, the length, the clock and the progress interval
  parameter integer SEED = 20250611;
  parameter integer CYCLES = 20000;   // random-x cycles after reset and the coefficient load
  parameter integer PERIOD = 10;      // ns
  parameter integer PROGRESS = 2000;  // cycles between progress lines
  parameter integer RESET_CYCLES = 2;
  // Set the low-pass coefficients 3, 7, 7, 3 (tap 0 in bits 3:0)
  parameter [15:0] COEF = {4'd3, 4'd7, 4'd7, 4'd3};
  // Count the edges from x's sample to y through tap 0 (x_q at edge n, ys0/yc0 at n+1, y at n+2);
  // tap k adds k more
  localparam integer LATENCY = 2;
  localparam integer TAPS = 4;

  // Start the ports at 0 with reset low
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg load = 1'b0;
  reg [15:0] coef = 16'd0;
  reg [3:0] x = 4'd0;
  wire [9:0] y;

  fir_t_csa dut (.clk(clk), .rst_n(rst_n), .load(load), .coef(coef), .x(x), .y(y));

  // Run the clock: rising edges at PERIOD/2, 3 PERIOD/2, ...
  always #(PERIOD / 2) clk = ~clk;

  // Keep the seed, the VCD path, the counts and the x of every cycle for the convolution
  integer seed;
  reg [1023:0] vcd;
  integer cycle;         // random-x cycles driven so far
  integer compared;
  integer expected;
  reg [3:0] xs [0:CYCLES];  // x of random cycle n, as sampled at its rising edge

  // Give the expected y after the rising edge of random cycle n
  function integer convolution(input integer n);
    integer tap, m, sum;
    begin
      sum = 0;
      for (tap = 0; tap < TAPS; tap = tap + 1) begin
        m = n - LATENCY - tap;
        if (m >= 1) sum = sum + COEF[4 * tap +: 4] * xs[m];
      end
      convolution = sum;
    end
  endfunction

  initial begin
    // Print times in ns; read the plusargs, where the VCD path has no default
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("seed=%d", seed)) seed = SEED;
    if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "fir_tb: no +vcd=PATH given");
    $display("fir_tb: seed %0d, %0d cycles of %0d ns, coefficients %0d %0d %0d %0d, VCD %0s", seed, CYCLES, PERIOD,
             COEF[3:0], COEF[7:4], COEF[11:8], COEF[15:12], vcd);
    $dumpfile(vcd);
    $dumpvars(1, fir_tb.dut);

    // Hold reset low from time 0 and release it on a falling edge
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    $display("fir_tb: reset released at %0t", $time);

    // Load the coefficients for one cycle
    @(negedge clk);
    load = 1'b1;
    coef = COEF;
    @(negedge clk);
    load = 1'b0;
    $display("fir_tb: coefficients loaded at %0t", $time);

    // Drive random x on each falling edge; before driving, check y from the last rising edge.
    // A port driven at the rising edge would share a time stamp with the edge that samples it,
    // and the VCD would list the new value where the models sampled the old one.
    compared = 0;
    for (cycle = 0; cycle <= CYCLES; cycle = cycle + 1) begin
      if (cycle >= 1 && cycle - LATENCY - (TAPS - 1) >= 1) begin
        expected = convolution(cycle);
        if (y !== expected[9:0])
          $fatal(1, "fir_tb: mismatch at cycle %0d of %0d (time %0t): expected y = %0d, got %b (%0d)",
                 cycle, CYCLES, $time, expected, y, y);
        compared = compared + 1;
      end
      if (cycle >= 1 && cycle % PROGRESS == 0)
        $display("fir_tb: cycle %0d of %0d, y matches (%0d compared)", cycle, CYCLES, compared);
      if (cycle < CYCLES) begin
        x = $random(seed);
        xs[cycle + 1] = x;
        @(negedge clk);
      end
    end

    // Hold x and end a few time units later, so the VCD closes on a time stamp
    #3;
    $dumpflush;
    $display("fir_tb: PASS, %0d cycles compared of %0d (from cycle %0d), ended at %0t", compared, CYCLES,
             LATENCY + TAPS, $time);
    $finish;
  end
endmodule
