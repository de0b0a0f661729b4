`timescale 1ns/1ps

// Checks the model's own figures against its waveforms: rest, start-up,
// frequency, spacings, order and levels over 20 cycles, then the detector.
module hyaquad_tb;
  localparam real REST_NS = 1000.0;
  localparam real SETTLE_NS = 6000.0;
  localparam real DETECTOR_NS = 4000.0;
  localparam integer CYCLES = 20;
  localparam integer MAX_CROSSINGS = 64;
  // Bounds that keep the run short: a start or a period beyond them fails.
  localparam real MAX_SETTLE_NS = 50000.0;
  localparam real MIN_FREQ_HZ = 1e6;
  localparam real LIMIT_NS = 100000.0;

  reg en = 1'b0;
  reg det_en = 1'b0;
  reg [15:0] code = 16'h8888;
  real ph0, ph1, ph2, ph3;
  real det01, det12, det23, det30;

  hyaquad #(
`include "hyaquad_params.svh"
  ) dut (
    .en(en), .det_en(det_en),
    .trim0_0(code[0]), .trim0_1(code[1]), .trim0_2(code[2]), .trim0_3(code[3]),
    .trim1_0(code[4]), .trim1_1(code[5]), .trim1_2(code[6]), .trim1_3(code[7]),
    .trim2_0(code[8]), .trim2_1(code[9]), .trim2_2(code[10]), .trim2_3(code[11]),
    .trim3_0(code[12]), .trim3_1(code[13]), .trim3_2(code[14]), .trim3_3(code[15]),
    .ph0(ph0), .ph1(ph1), .ph2(ph2), .ph3(ph3),
    .det01(det01), .det12(det12), .det23(det23), .det30(det30)
  );

  integer failures = 0;
  real vdd, mid, step;
  real phase [0:3];
  real previous [0:3];
  real detector [0:3];
  real offset [0:3];
  real crossing [0:3][0:MAX_CROSSINGS - 1];
  integer crossings [0:3];
  real measured_spacing [0:3];
  real measured_freq_hz = 0.0 / 0.0;
  real highest, lowest;
  real target [0:3];
  real settled_ns [0:3];
  real det_settle_us = 0.0 / 0.0;
  // pair names 01, 12, 23, 30
  function automatic string pair(input integer k);
    pair = $sformatf("%0d%0d", k, (k + 1) % 4);
  endfunction

  task check(input bit ok, input string what);
    if (!ok) begin
      $display("hyaquad_tb: check failed: %s", what);
      failures = failures + 1;
    end
  endtask

  task sample;
    phase[0] = ph0; phase[1] = ph1; phase[2] = ph2; phase[3] = ph3;
    detector[0] = det01; detector[1] = det12; detector[2] = det23; detector[3] = det30;
  endtask

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  task report;
    integer k;
    real worst_spacing, worst_amplitude;
    worst_spacing = 0.0;
    worst_amplitude = 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      if (!(magnitude(dut.spacing_deg[k] - 90.0) <= worst_spacing)) worst_spacing = magnitude(dut.spacing_deg[k] - 90.0);
      if (!(dut.amplitude_v[k] <= worst_amplitude)) worst_amplitude = dut.amplitude_v[k];
    end
    $display("freq_mhz = %.9g", dut.freq_hz * 1e-6);
    $display("spacing_err_deg = %.9g", worst_spacing);
    for (k = 0; k < 4; k = k + 1) $display("spacing%s_deg = %.9g", pair(k), dut.spacing_deg[k]);
    $display("amplitude_v = %.9g", worst_amplitude);
    $display("swing_high_pct = %.9g", dut.swing_high_pct);
    $display("swing_low_pct = %.9g", dut.swing_low_pct);
    $display("eff_pct = %.9g", dut.eff_pct);
    $display("load_uw = %.9g", dut.load_w * 1e6);
    $display("supply_uw = %.9g", dut.supply_w * 1e6);
    $display("inductor_uw = %.9g", dut.inductor_w * 1e6);
    $display("node_uw = %.9g", dut.node_w * 1e6);
    $display("clamp_uw = %.9g", dut.clamp_w * 1e6);
    $display("returned_uw = %.9g", dut.returned_w * 1e6);
    $display("startup_us = %.9g", dut.startup_us);
    for (k = 0; k < 4; k = k + 1) $display("det%s_v = %.9g", pair(k), detector[k]);
    $display("det_settle_us = %.9g", det_settle_us);
    $display("measured_freq_mhz = %.9g", measured_freq_hz * 1e-6);
    if (failures == 0) $display("hyaquad_tb: PASS");
    else begin
      $display("hyaquad_tb: FAIL");
      $fatal(1, "hyaquad_tb: %0d checks failed", failures);
    end
    $finish;
  endtask

  initial begin : run_time
    #(LIMIT_NS);
    check(0, "run time beyond its bound");
    report;
  end

  initial #(REST_NS) en = 1'b1;

  initial begin : bench
    string text;
    integer bank [0:3];
    integer k, n, i, j, count, steps, found;
    real now, start, t_next, at, cycle_time, rest_phase, rest_detector;
    real sum [0:3];
    bit ordered;

    // codes, bank 0 first
    if (!$value$plusargs("codes=%s", text)) text = "8,8,8,8";
    count = $sscanf(text, "%d,%d,%d,%d", bank[0], bank[1], bank[2], bank[3]);
    check(count == 4, "four codes in +codes");
    for (k = 0; k < 4; k = k + 1) begin
      if (count == 4) check(bank[k] >= 0 && bank[k] <= 15, "codes from 0 to 15");
      if (failures == 0) code[4 * k +: 4] = bank[k];
    end
    if (failures != 0) report;

    vdd = dut.VDD;
    mid = vdd / 2.0;
    step = dut.STEP;
    offset[0] = dut.DOFF01; offset[1] = dut.DOFF12; offset[2] = dut.DOFF23; offset[3] = dut.DOFF30;
    check(step > 0.0 && step <= 1.0, "model step between 0 and 1 ns");
    if (failures != 0) report;

    // rest: en low, phases at VDD/2 and the detector at 0; samples fall
    // half a step after the model's updates
    #(step / 2.0);
    steps = $rtoi(REST_NS / step);
    rest_phase = 0.0;
    rest_detector = 0.0;
    for (n = 0; n < steps; n = n + 1) begin
      sample;
      for (k = 0; k < 4; k = k + 1) begin
        if (!(magnitude(phase[k] - mid) <= rest_phase)) rest_phase = magnitude(phase[k] - mid);
        if (!(magnitude(detector[k]) <= rest_detector)) rest_detector = magnitude(detector[k]);
      end
      #(step);
    end
    check(rest_phase <= 1e-3, "phases within 1 mV of VDD/2 with en low");
    check(rest_detector == 0.0, "detector at 0 with en low");

    // start-up: wait for the envelope
    start = REST_NS + (dut.TSTART + 20.0 * dut.TGROW) * 1e9;
    if (start < SETTLE_NS) start = SETTLE_NS;
    check(start <= MAX_SETTLE_NS, "start-up within the bench's bound");
    check(dut.freq_hz >= MIN_FREQ_HZ, "model frequency above 1 MHz");
    if (failures != 0) report;
    #($ceil((start - $realtime) / step) * step);

    // rising crossings of VDD/2 and levels over 20 whole cycles
    steps = $rtoi($ceil((CYCLES + 2.5) / dut.freq_hz * 1e9 / step));
    for (k = 0; k < 4; k = k + 1) crossings[k] = 0;
    sample;
    for (k = 0; k < 4; k = k + 1) previous[k] = phase[k];
    highest = -1e30;
    lowest = 1e30;
    for (n = 0; n < steps; n = n + 1) begin
      #(step);
      sample;
      now = $realtime;
      for (k = 0; k < 4; k = k + 1) begin
        if (previous[k] < mid && phase[k] >= mid && crossings[k] < MAX_CROSSINGS) begin
          crossing[k][crossings[k]] = now - step + step * (mid - previous[k]) / (phase[k] - previous[k]);
          crossings[k] = crossings[k] + 1;
        end
        previous[k] = phase[k];
        if (phase[k] > highest) highest = phase[k];
        if (phase[k] < lowest) lowest = phase[k];
      end
    end

    // frequency and spacings: ph1 after each ph0 crossing, ph2 after it, ph3
    // after it, and the next ph0 after ph3
    check(crossings[0] > CYCLES, "21 crossings of ph0");
    if (crossings[0] > CYCLES) begin
      measured_freq_hz = CYCLES / ((crossing[0][CYCLES] - crossing[0][0]) * 1e-9);
      for (k = 0; k < 4; k = k + 1) sum[k] = 0.0;
      ordered = 1;
      for (i = 0; i < CYCLES; i = i + 1) begin
        at = crossing[0][i];
        cycle_time = crossing[0][i + 1] - at;
        for (k = 1; k < 4; k = k + 1) begin
          found = 0;
          for (j = 0; j < crossings[k] && found == 0; j = j + 1)
            if (crossing[k][j] > at) begin
              t_next = crossing[k][j];
              found = 1;
            end
          if (found == 0 || t_next >= crossing[0][i + 1]) ordered = 0;
          sum[k - 1] = sum[k - 1] + 360.0 * (t_next - at) / cycle_time;
          at = t_next;
        end
        sum[3] = sum[3] + 360.0 * (crossing[0][i + 1] - at) / cycle_time;
      end
      check(ordered, "order ph0, ph1, ph2, ph3");
      for (k = 0; k < 4; k = k + 1) measured_spacing[k] = sum[k] / CYCLES;
      check(magnitude(measured_freq_hz / dut.freq_hz - 1.0) <= 1e-3, "frequency within 0.1% of freq_hz");
      for (k = 0; k < 4; k = k + 1)
        check(magnitude(measured_spacing[k] - dut.spacing_deg[k]) <= 0.2,
              $sformatf("spacing%s of %.4f deg within 0.2 deg of %.4f", pair(k), measured_spacing[k], dut.spacing_deg[k]));
    end
    check(magnitude(100.0 * highest / vdd - dut.swing_high_pct) <= 0.5,
          $sformatf("highest level %.3f%% within 0.5%% of swing_high_pct", 100.0 * highest / vdd));
    check(magnitude(100.0 * lowest / vdd - dut.swing_low_pct) <= 0.5,
          $sformatf("lowest level %.3f%% within 0.5%% of swing_low_pct", 100.0 * lowest / vdd));

    // detector: settling to 90% and the reading after 4 us
    for (k = 0; k < 4; k = k + 1) begin
      target[k] = vdd * dut.spacing_deg[k] / 180.0 + offset[k];
      settled_ns[k] = -1.0;
    end
    det_en = 1'b1;
    start = $realtime;
    steps = $rtoi(DETECTOR_NS / step);
    for (n = 0; n < steps; n = n + 1) begin
      #(step);
      sample;
      for (k = 0; k < 4; k = k + 1)
        if (settled_ns[k] < 0.0 && detector[k] * target[k] >= 0.9 * target[k] * target[k])
          settled_ns[k] = $realtime - start;
    end
    det_settle_us = 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      check(magnitude(detector[k] - target[k]) <= vdd / 1800.0,
            $sformatf("det%s of %.6f V within VDD/1800 of %.6f V", pair(k), detector[k], target[k]));
      if (settled_ns[k] < 0.0) det_settle_us = 1.0 / 0.0;
      else if (settled_ns[k] * 1e-3 > det_settle_us) det_settle_us = settled_ns[k] * 1e-3;
    end
    check(det_settle_us >= 0.5 && det_settle_us <= 4.0, "detector settled to 90% between 0.5 and 4 us");
    report;
  end

endmodule
