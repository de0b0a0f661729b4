// The tester's reading of hyaquad from its pins: the four detector voltages,
// the spacings they give, and a reciprocal count of ph0. It is included in
// the body of a tester module, which declares the real nets or variables
// ph0, det01, det12, det23, det30, vdd and f_target.

localparam integer COUNT_CYCLES = 16;
localparam integer DETECTOR_SAMPLES = 8;
// The ring follows a code change within a few cycles, well before the
// detector settles, so the count runs inside the detector's wait.
localparam real COUNT_DELAY_NS = 1000.0;
// A count that has not ended within twice its nominal length has lost ph0.
localparam real COUNT_WINDOW = 2.0;
localparam integer RISE_SLOTS = 64;
localparam real SAMPLE_NS = 0.25;
localparam real SUM_LOW = 1.6;
localparam real SUM_HIGH = 2.4;

// the last reading
real reading_det [0:3];
real reading_spacing [0:3];
real reading_freq_hz;
string reading_fault;

// rising crossings of ph0 through vdd / 2
real rise_time [0:RISE_SLOTS - 1];
integer rises = 0;

function automatic real crossing_time(input real t0, input real v0, input real t1, input real v1,
                                      input real level);
  crossing_time = t0 + (t1 - t0) * (level - v0) / (v1 - v0);
endfunction

// cycles over the time between the first and the last counted crossing
function automatic real reciprocal_frequency(input real first_ns, input real last_ns, input integer cycles);
  reciprocal_frequency = cycles / ((last_ns - first_ns) * 1e-9);
endfunction

// s_k = 360 d_k / (d01 + d12 + d23 + d30): vdd and the detector gain cancel
function automatic real spacing_from_detectors(input real d0, input real d1, input real d2, input real d3,
                                                input integer k);
  real d;
  case (k)
    0: d = d0;
    1: d = d1;
    2: d = d2;
    default: d = d3;
  endcase
  spacing_from_detectors = 360.0 * d / (d0 + d1 + d2 + d3);
endfunction

function automatic string detector_name(input integer k);
  case (k)
    0: detector_name = "det01";
    1: detector_name = "det12";
    2: detector_name = "det23";
    default: detector_name = "det30";
  endcase
endfunction

// empty when the voltage is a reading
function automatic string detector_fault(input real v, input real supply);
  if (v != v || v - v != 0.0) detector_fault = "not finite";
  else if (v <= 0.0) detector_fault = "at or below zero";
  else if (v > supply) detector_fault = "above the supply";
  else detector_fault = "";
endfunction

// empty when the four detector voltages add up near 2 vdd
function automatic string sum_fault(input real d0, input real d1, input real d2, input real d3,
                                    input real supply);
  real sum;
  sum = d0 + d1 + d2 + d3;
  if (sum < SUM_LOW * supply || sum > SUM_HIGH * supply)
    sum_fault = $sformatf("detector sum %.4f V is outside %.1f to %.1f vdd", sum, SUM_LOW, SUM_HIGH);
  else sum_fault = "";
endfunction

// The digitiser samples ph0 every SAMPLE_NS, half a sample off the model's
// 0.25 ns grid of steps. Sampling, rather than waking on each change of ph0,
// times a phase that rests on a clamp and then jumps within one step.
initial begin : digitiser
  real previous, value;
  #(SAMPLE_NS / 2.0);
  previous = ph0;
  forever begin
    #(SAMPLE_NS);
    value = ph0;
    if (previous < vdd / 2.0 && value >= vdd / 2.0) begin
      rise_time[rises % RISE_SLOTS] = crossing_time($realtime - SAMPLE_NS, previous, $realtime, value, vdd / 2.0);
      rises = rises + 1;
    end
    previous = value;
  end
end

// Reciprocal count: the first rising crossing after the start, then
// COUNT_CYCLES more, polled at a sixteenth of the nominal period. The
// polling bounds the wait; the crossing times carry the precision.
task automatic count_ph0(output real freq_hz, output string fault);
  integer first, polls, n;
  real poll_ns;
  poll_ns = 1e9 / f_target / 16.0;
  polls = $rtoi($ceil(COUNT_WINDOW * (COUNT_CYCLES + 1) * 16.0));
  first = rises;
  for (n = 0; n < polls && rises < first + COUNT_CYCLES + 1; n = n + 1) #(poll_ns);
  if (rises == first) begin
    freq_hz = 0.0 / 0.0;
    fault = "no ph0 crossing within the count window";
  end else if (rises < first + COUNT_CYCLES + 1) begin
    freq_hz = 0.0 / 0.0;
    fault = $sformatf("%0d of %0d ph0 crossings within the count window", rises - first, COUNT_CYCLES + 1);
  end else begin
    freq_hz = reciprocal_frequency(rise_time[first % RISE_SLOTS], rise_time[(first + COUNT_CYCLES) % RISE_SLOTS],
                                   COUNT_CYCLES);
    fault = "";
  end
endtask

// One read: the count runs from COUNT_DELAY_NS, the detector outputs are
// averaged over one nominal period from wait_ns on. reading_fault says why
// a read is not one, and is empty otherwise.
task automatic read_pins(input real wait_ns);
  real sum [0:3];
  real freq_hz;
  string count_fault, fault;
  integer n, k;
  for (k = 0; k < 4; k = k + 1) sum[k] = 0.0;
  fork
    begin
      #(COUNT_DELAY_NS);
      count_ph0(freq_hz, count_fault);
    end
    begin
      #(wait_ns);
      for (n = 0; n < DETECTOR_SAMPLES; n = n + 1) begin
        sum[0] = sum[0] + det01;
        sum[1] = sum[1] + det12;
        sum[2] = sum[2] + det23;
        sum[3] = sum[3] + det30;
        if (n < DETECTOR_SAMPLES - 1) #(1e9 / f_target / (DETECTOR_SAMPLES - 1));
      end
    end
  join
  for (k = 0; k < 4; k = k + 1) reading_det[k] = sum[k] / DETECTOR_SAMPLES;
  for (k = 0; k < 4; k = k + 1)
    reading_spacing[k] = spacing_from_detectors(reading_det[0], reading_det[1], reading_det[2], reading_det[3], k);
  reading_freq_hz = freq_hz;

  // checks, the first fault found
  reading_fault = "";
  for (k = 0; k < 4; k = k + 1) begin
    fault = detector_fault(reading_det[k], vdd);
    if (reading_fault == "" && fault != "")
      reading_fault = $sformatf("%s of %g V is %s", detector_name(k), reading_det[k], fault);
  end
  if (reading_fault == "") reading_fault = sum_fault(reading_det[0], reading_det[1], reading_det[2], reading_det[3], vdd);
  if (reading_fault == "") reading_fault = count_fault;
endtask
