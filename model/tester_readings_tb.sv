`timescale 1ns/1ps

// The tester's reading on pins of known value: a sine on ph0 at +freq and
// detector voltages vdd x spacing / 180 for the +spacings, scaled by +gain,
// or the voltages of +volts as they are; +nan makes one of them not a number.
module tester_readings_tb;
  localparam real STEP = 0.25;
  localparam real READ_NS = 4000.0;
  localparam real PI = 3.14159265358979323846;

  real vdd = 1.2;
  real f_target = 7e6;
  real ph0 = 0.0;
  real det01 = 0.0, det12 = 0.0, det23 = 0.0, det30 = 0.0;
  real freq_hz = 7e6;

  `include "tester_readings.svh"

  // ph0 from a phase that accumulates 2 pi f dt, as the model's does
  initial begin : source
    real theta;
    theta = 0.0;
    ph0 = vdd / 2.0;
    forever begin
      #(STEP);
      theta = theta + 2.0 * PI * freq_hz * STEP * 1e-9;
      theta = theta - 2.0 * PI * $floor(theta / (2.0 * PI));
      ph0 = vdd / 2.0 + 0.45 * vdd * $sin(theta);
    end
  end

  task automatic fail(input string why);
    $display("tester_readings_tb: %s", why);
    $display("tester_readings_tb: FAIL");
    $fatal(1, "tester_readings_tb: %s", why);
  endtask

  initial begin : bench
    string text;
    real spacing [0:3];
    real volts [0:3];
    real gain;
    integer k;

    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("freq=%f", freq_hz));
    if (!$value$plusargs("gain=%f", gain)) gain = 1.0;
    if (!$value$plusargs("spacings=%s", text)) text = "90,90,90,90";
    if ($sscanf(text, "%f,%f,%f,%f", spacing[0], spacing[1], spacing[2], spacing[3]) != 4)
      fail("+spacings needs four numbers");
    for (k = 0; k < 4; k = k + 1) volts[k] = gain * vdd * spacing[k] / 180.0;
    if ($value$plusargs("volts=%s", text))
      if ($sscanf(text, "%f,%f,%f,%f", volts[0], volts[1], volts[2], volts[3]) != 4)
        fail("+volts needs four numbers");
    if ($value$plusargs("nan=%d", k)) volts[k % 4] = 0.0 / 0.0;
    det01 = volts[0];
    det12 = volts[1];
    det23 = volts[2];
    det30 = volts[3];

    #(1000.0);
    read_pins(READ_NS);
    if (reading_fault != "") fail(reading_fault);
    $display("freq_hz = %.6f", reading_freq_hz);
    $display("spacing01_deg = %.6f", reading_spacing[0]);
    $display("spacing12_deg = %.6f", reading_spacing[1]);
    $display("spacing23_deg = %.6f", reading_spacing[2]);
    $display("spacing30_deg = %.6f", reading_spacing[3]);
    $display("read_us = %.4f", ($realtime - 1000.0) * 1e-3);
    $display("tester_readings_tb: PASS");
    $finish;
  end
endmodule
