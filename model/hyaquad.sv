`timescale 1ns/1ps

// Real-number model of the four-stage LC ring and its quadrature detector.
// The common frequency and the four spacings come from the ring's phase
// condition on a linear model of each stage; the phases are clipped sines
// about mid-rail, stepped in time by an always loop that Icarus runs.
module hyaquad #(
  parameter real VDD = 1.2,
  // board inductors and their series resistances (Q = 30 at 7 MHz)
  parameter real L0 = 33e-6, parameter real L1 = 33e-6, parameter real L2 = 33e-6, parameter real L3 = 33e-6,
  parameter real RL0 = 48.38, parameter real RL1 = 48.38, parameter real RL2 = 48.38, parameter real RL3 = 48.38,
  // node capacitance at code 0000 in the running ring
  parameter real C0_0 = 13.05e-12, parameter real C0_1 = 13.05e-12,
  parameter real C0_2 = 13.05e-12, parameter real C0_3 = 13.05e-12,
  // bank steps, DCk_b for bit b of bank k
  parameter real DC0_0 = 150e-15, parameter real DC0_1 = 300e-15, parameter real DC0_2 = 600e-15, parameter real DC0_3 = 1.2e-12,
  parameter real DC1_0 = 150e-15, parameter real DC1_1 = 300e-15, parameter real DC1_2 = 600e-15, parameter real DC1_3 = 1.2e-12,
  parameter real DC2_0 = 150e-15, parameter real DC2_1 = 300e-15, parameter real DC2_2 = 600e-15, parameter real DC2_3 = 1.2e-12,
  parameter real DC3_0 = 150e-15, parameter real DC3_1 = 300e-15, parameter real DC3_2 = 600e-15, parameter real DC3_3 = 1.2e-12,
  // node conductance in the running ring: load and clamps
  parameter real G0 = 534e-6, parameter real G1 = 534e-6, parameter real G2 = 534e-6, parameter real G3 = 534e-6,
  // driver delay beyond the inversion, input to drain fundamental
  parameter real TAU0 = 3.4e-9, parameter real TAU1 = 3.4e-9, parameter real TAU2 = 3.4e-9, parameter real TAU3 = 3.4e-9,
  // drain fundamental over the ideal square wave's 2 VDD / pi
  parameter real KDRV = 0.96,
  // clamp levels above VDD and below 0
  parameter real VHI = 0.22, parameter real VLO = 0.25,
  parameter real RLOAD = 5000,
  // drivers and bias, whole ring
  parameter real PINT = 280e-6,
  parameter real TSTART = 1.1e-6, parameter real TGROW = 0.15e-6,
  parameter real DOFF01 = 0.0, parameter real DOFF12 = 0.0, parameter real DOFF23 = 0.0, parameter real DOFF30 = 0.0,
  parameter real DTAU1 = 0.3e-6, parameter real DTAU2 = 0.3e-6,
  // loop step, ns
  parameter real STEP = 0.25
) (
  input wire en,
  input wire det_en,
  input wire trim0_0, trim0_1, trim0_2, trim0_3,
  input wire trim1_0, trim1_1, trim1_2, trim1_3,
  input wire trim2_0, trim2_1, trim2_2, trim2_3,
  input wire trim3_0, trim3_1, trim3_2, trim3_3,
  output real ph0, ph1, ph2, ph3,
  output real det01, det12, det23, det30
);

  localparam real PI = 3.14159265358979323846;
  localparam integer HALVINGS = 60;
  // samples of one period in the load power integral
  localparam integer POINTS = 720;
  // The slicers see the ring while its envelope is above 1% of full swing.
  localparam real SLICE = 0.01;
  localparam real DT = STEP * 1e-9;
  localparam real GROWTH = $exp(-DT / TGROW);
  localparam real FIRST_STEP = 1.0 - $exp(-DT / DTAU1);
  localparam real SECOND_STEP = 1.0 - $exp(-DT / DTAU2);

  // figures read by the testbench
  real freq_hz;
  real spacing_deg [0:3];
  real amplitude_v [0:3];
  real swing_high_pct, swing_low_pct;
  real eff_pct, load_w, supply_w, inductor_w, node_w, clamp_w, returned_w;
  real startup_us;

  // stage values by index
  real inductance [0:3];
  real resistance [0:3];
  real base_capacitance [0:3];
  real bit_step [0:15];
  real conductance [0:3];
  real delay [0:3];
  real offset [0:3];

  // state at the present code
  real capacitance [0:3];
  real unclipped [0:3];
  real angle [0:3];
  real omega;
  reg [15:0] code_computed;

  // time loop state
  real theta;
  real envelope;
  real enabled_at;
  real last_time;
  real first_section [0:3];
  real second_section [0:3];

  wire [15:0] code = {trim3_3, trim3_2, trim3_1, trim3_0, trim2_3, trim2_2, trim2_1, trim2_0,
                      trim1_3, trim1_2, trim1_1, trim1_0, trim0_3, trim0_2, trim0_1, trim0_0};

  // D = 1 + (RL_k + j w L_k)(G_k + j w C_k), so that H_LC,k = 1 / D
  function automatic real denominator_real(input integer k, input real w);
    denominator_real = 1.0 + resistance[k] * conductance[k] - w * w * inductance[k] * capacitance[k];
  endfunction

  function automatic real denominator_imag(input integer k, input real w);
    denominator_imag = w * (resistance[k] * capacitance[k] + inductance[k] * conductance[k]);
  endfunction

  // arg H_LC,k in (-pi, 0)
  function automatic real network_arg(input integer k, input real w);
    network_arg = -$atan2(denominator_imag(k, w), denominator_real(k, w));
  endfunction

  // |H_LC,k|
  function automatic real network_gain(input integer k, input real w);
    network_gain = 1.0 / $hypot(denominator_real(k, w), denominator_imag(k, w));
  endfunction

  // phi_k = pi - w TAU_k + arg H_LC,k, from ph[k+1] to ph[k]
  function automatic real stage_phase(input integer k, input real w);
    stage_phase = PI - w * delay[k] + network_arg(k, w);
  endfunction

  function automatic real ring_phase(input real w);
    integer k;
    ring_phase = 0.0;
    for (k = 0; k < 4; k = k + 1) ring_phase = ring_phase + stage_phase(k, w);
  endfunction

  // the clamps: deviation from VDD/2 held between -(VDD/2 + VLO) and VDD/2 + VHI
  function automatic real clamp(input real deviation);
    if (deviation > VDD / 2.0 + VHI) clamp = VDD / 2.0 + VHI;
    else if (deviation < -(VDD / 2.0 + VLO)) clamp = -(VDD / 2.0 + VLO);
    else clamp = deviation;
  endfunction

  // Fundamental of a sine of amplitude a clipped at +level in one half
  // period: half that of a sine clipped symmetrically at +-level.
  function automatic real half_fundamental(input real a, input real level);
    real ratio;
    if (a <= level) half_fundamental = 0.5 * a;
    else begin
      ratio = level / a;
      half_fundamental = a / PI * ($asin(ratio) + ratio * $sqrt(1.0 - ratio * ratio));
    end
  endfunction

  function automatic real clipped_fundamental(input real a);
    clipped_fundamental = half_fundamental(a, VDD / 2.0 + VHI) + half_fundamental(a, VDD / 2.0 + VLO);
  endfunction

  // Unclipped amplitude whose clipped fundamental is the given one. Beyond
  // the fundamental of the clamped square wave there is none; the
  // bisection then ends at its upper bound, a near-square wave.
  function automatic real unclipped_amplitude(input real fundamental);
    real low, high, middle;
    integer n;
    low = fundamental;
    high = 1e3 * fundamental;
    for (n = 0; n < HALVINGS; n = n + 1) begin
      middle = 0.5 * (low + high);
      if (clipped_fundamental(middle) < fundamental) low = middle;
      else high = middle;
    end
    unclipped_amplitude = 0.5 * (low + high);
  endfunction

  task automatic solve_ring;
    real mean_inductance, mean_capacitance, w_lc, low, high, middle;
    integer k, n;
    // C_k = C0_k + sum_b trimk_b DCk_b
    for (k = 0; k < 4; k = k + 1) begin
      capacitance[k] = base_capacitance[k];
      for (n = 0; n < 4; n = n + 1)
        if (code[4 * k + n] === 1'b1) capacitance[k] = capacitance[k] + bit_step[4 * k + n];
    end
    mean_inductance = 0.0;
    mean_capacitance = 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      mean_inductance = mean_inductance + inductance[k] / 4.0;
      mean_capacitance = mean_capacitance + capacitance[k] / 4.0;
    end
    w_lc = 1.0 / $sqrt(mean_inductance * mean_capacitance);
    // ring condition phi_0 + phi_1 + phi_2 + phi_3 = 2 pi, the sum falling with w
    low = w_lc / 3.0;
    high = 1.5 * w_lc;
    if (!(ring_phase(low) > 2.0 * PI && ring_phase(high) < 2.0 * PI)) begin
      $display("hyaquad: no root of the ring condition between w_lc/3 and 1.5 w_lc");
      omega = $sqrt(-1.0);
    end else begin
      for (n = 0; n < HALVINGS; n = n + 1) begin
        middle = 0.5 * (low + high);
        if (ring_phase(middle) > 2.0 * PI) low = middle;
        else high = middle;
      end
      omega = 0.5 * (low + high);
    end
    freq_hz = omega / (2.0 * PI);
  endtask

  task automatic recompute;
    real drain, sum, deviation, high_level, low_level, admittance_squared;
    integer k, n;
    code_computed = code;
    solve_ring;
    // spacing k, the lag of ph[k+1] behind ph[k], is phi_k
    for (k = 0; k < 4; k = k + 1) spacing_deg[k] = stage_phase(k, omega) * 180.0 / PI;
    // phase angles: ph0 at 0, ph[k+1] = ph[k] - spacing k
    angle[0] = 0.0;
    for (k = 0; k < 3; k = k + 1) angle[k + 1] = angle[k] - stage_phase(k, omega);
    // drain fundamental Vd = KDRV 2 VDD / pi, phase fundamental A_k = |H_LC,k| Vd
    drain = KDRV * 2.0 * VDD / PI;
    load_w = 0.0;
    node_w = 0.0;
    inductor_w = 0.0;
    swing_high_pct = -1e30;
    swing_low_pct = 1e30;
    for (k = 0; k < 4; k = k + 1) begin
      amplitude_v[k] = network_gain(k, omega) * drain;
      unclipped[k] = unclipped_amplitude(amplitude_v[k]);
      // load power mean((ph_k - VDD/2)^2) / RLOAD over one period
      sum = 0.0;
      for (n = 0; n < POINTS; n = n + 1) begin
        deviation = clamp(unclipped[k] * $sin(2.0 * PI * (n + 0.5) / POINTS));
        sum = sum + deviation * deviation;
      end
      load_w = load_w + sum / POINTS / RLOAD;
      // node power 0.5 G_k A_k^2, inductor power 0.5 |A_k Y_k|^2 RL_k
      admittance_squared = conductance[k] * conductance[k] + omega * omega * capacitance[k] * capacitance[k];
      node_w = node_w + 0.5 * conductance[k] * amplitude_v[k] * amplitude_v[k];
      inductor_w = inductor_w + 0.5 * amplitude_v[k] * amplitude_v[k] * admittance_squared * resistance[k];
      // swing: highest and lowest level, worst over the phases
      high_level = VDD / 2.0 + unclipped[k];
      if (high_level > VDD + VHI) high_level = VDD + VHI;
      low_level = VDD / 2.0 - unclipped[k];
      if (low_level < -VLO) low_level = -VLO;
      if (100.0 * high_level / VDD > swing_high_pct) swing_high_pct = 100.0 * high_level / VDD;
      if (100.0 * low_level / VDD < swing_low_pct) swing_low_pct = 100.0 * low_level / VDD;
    end
    // The clamps take the node power beyond the load's fundamental share and
    // hand VDD / (VDD + VHI + VLO) of it back to the rails: the rest is lost
    // in their channels while the phase sits past a rail.
    clamp_w = node_w;
    for (k = 0; k < 4; k = k + 1) clamp_w = clamp_w - 0.5 * amplitude_v[k] * amplitude_v[k] / RLOAD;
    returned_w = clamp_w * VDD / (VDD + VHI + VLO);
    // supply: drain power into the board, less what the clamps return, and the drivers' and bias' own
    supply_w = node_w + inductor_w - returned_w + PINT;
    eff_pct = 100.0 * load_w / supply_w;
  endtask

  initial begin : start_state
    integer k;
    inductance[0] = L0; inductance[1] = L1; inductance[2] = L2; inductance[3] = L3;
    resistance[0] = RL0; resistance[1] = RL1; resistance[2] = RL2; resistance[3] = RL3;
    base_capacitance[0] = C0_0; base_capacitance[1] = C0_1; base_capacitance[2] = C0_2; base_capacitance[3] = C0_3;
    bit_step[0] = DC0_0; bit_step[1] = DC0_1; bit_step[2] = DC0_2; bit_step[3] = DC0_3;
    bit_step[4] = DC1_0; bit_step[5] = DC1_1; bit_step[6] = DC1_2; bit_step[7] = DC1_3;
    bit_step[8] = DC2_0; bit_step[9] = DC2_1; bit_step[10] = DC2_2; bit_step[11] = DC2_3;
    bit_step[12] = DC3_0; bit_step[13] = DC3_1; bit_step[14] = DC3_2; bit_step[15] = DC3_3;
    conductance[0] = G0; conductance[1] = G1; conductance[2] = G2; conductance[3] = G3;
    delay[0] = TAU0; delay[1] = TAU1; delay[2] = TAU2; delay[3] = TAU3;
    offset[0] = DOFF01; offset[1] = DOFF12; offset[2] = DOFF23; offset[3] = DOFF30;
    // en rising to an envelope of 0.9
    startup_us = (TSTART + TGROW * $ln(10.0)) * 1e6;
    recompute;
    theta = 0.0;
    envelope = 0.0;
    enabled_at = 0.0;
    last_time = 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      first_section[k] = 0.0;
      second_section[k] = 0.0;
    end
    ph0 = VDD / 2.0; ph1 = VDD / 2.0; ph2 = VDD / 2.0; ph3 = VDD / 2.0;
    det01 = 0.0; det12 = 0.0; det23 = 0.0; det30 = 0.0;
  end

  always @(posedge en) enabled_at = $realtime * 1e-9;

  always begin : ring_loop
    real now, start, x;
    integer k;
    #(STEP);
    now = $realtime * 1e-9;
    // The code is read every step, so a trim change takes effect one step later.
    if (code !== code_computed) recompute;

    // Envelope: 1 - exp(-(t - t_en - TSTART)/TGROW) after the start, decaying
    // with TGROW otherwise (also between en rising and the start).
    start = enabled_at + TSTART;
    if (en === 1'b1 && now > start) begin
      if (last_time >= start) envelope = 1.0 - (1.0 - envelope) * GROWTH;
      else envelope = 1.0 - (1.0 - envelope) * $exp(-(now - start) / TGROW);
    end else envelope = envelope * GROWTH;
    last_time = now;

    // phase accumulates w dt, so a code change bends the waveform without a jump
    theta = theta + omega * DT;
    theta = theta - 2.0 * PI * $floor(theta / (2.0 * PI));
    ph0 = VDD / 2.0 + clamp(envelope * unclipped[0] * $sin(theta + angle[0]));
    ph1 = VDD / 2.0 + clamp(envelope * unclipped[1] * $sin(theta + angle[1]));
    ph2 = VDD / 2.0 + clamp(envelope * unclipped[2] * $sin(theta + angle[2]));
    ph3 = VDD / 2.0 + clamp(envelope * unclipped[3] * $sin(theta + angle[3]));

    // detector: XOR average x_k = VDD spacing_k / 180 + DOFF, then two sections
    for (k = 0; k < 4; k = k + 1) begin
      if (det_en === 1'b1) begin
        x = (envelope >= SLICE) ? VDD * spacing_deg[k] / 180.0 + offset[k] : 0.0;
        first_section[k] = first_section[k] + (x - first_section[k]) * FIRST_STEP;
        second_section[k] = second_section[k] + (first_section[k] - second_section[k]) * SECOND_STEP;
      end else begin
        first_section[k] = 0.0;
        second_section[k] = 0.0;
      end
    end
    det01 = second_section[0];
    det12 = second_section[1];
    det23 = second_section[2];
    det30 = second_section[3];
  end

endmodule
