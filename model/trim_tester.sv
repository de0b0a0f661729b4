`timescale 1ns/1ps

// Production trim of hyaquad as the tester runs it, from the pins alone:
// start the ring, read the detector and the count of ph0, and step the four
// banks until the spacings and the frequency sit within their aims. Each
// step solves a sensitivity matrix that starts at the nominal figures and is
// refitted from every step's measured effect.
module trim_tester #(
  parameter real F_TARGET = 7e6,
  parameter real SPACING_AIM = 0.5,
  parameter real SPACING_LIMIT = 2.0,
  parameter real FREQ_AIM = 0.5,
  parameter real FREQ_LIMIT = 2.0,
  // bank k in bits 4k + 3 .. 4k, overridden by +codes
  parameter [15:0] START_CODES = 16'h8888,
  parameter integer MAX_READS = 40,
  parameter real READ_US = 4.0,
  parameter real START_US = 10.0,
  parameter real VDD = 1.2,
  // nominal LSB of one bank: its own spacing falls by SPACING_PER_LSB, the
  // other three rise by a third of that, the frequency falls
  parameter real SPACING_PER_LSB = 0.9,
  parameter real FREQ_PCT_PER_LSB = 0.125,
  // reads without a better one before the search ends
  parameter integer PATIENCE = 4
);
  localparam integer LOWEST = 0;
  localparam integer HIGHEST = 15;
  // errors: the four spacings in degrees, then the frequency in percent
  localparam integer ERRORS = 5;

  real vdd = VDD;
  real f_target = F_TARGET;
  integer max_reads = MAX_READS;

  reg en = 1'b0;
  reg det_en = 1'b0;
  reg [15:0] code = START_CODES;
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

  `include "tester_readings.svh"

  // sensitivity per LSB, errors by banks
  real sensitivity [0:ERRORS - 1][0:3];
  real weight [0:ERRORS - 1];

  // reads so far
  integer read_code [0:MAX_READS - 1][0:3];
  real read_error [0:MAX_READS - 1][0:ERRORS - 1];
  integer reads = 0;
  integer steps = 0;
  integer best = 0;
  integer since_better = 0;
  real damping = 1.0;

  // the plan from the best read
  real plan_target [0:3];
  bit plan_fixed [0:3];
  integer plan_end [0:3];
  bit plan_solved;
  bit plan_outside;

  // normal equations of the solve
  real normal [0:3][0:3];
  real right [0:3];
  real solution [0:3];

  integer chosen [0:3];

  function automatic string binary(input integer value);
    binary = $sformatf("%04b", value[3:0]);
  endfunction

  function automatic string codes_text(input integer c0, input integer c1, input integer c2, input integer c3);
    codes_text = {binary(c0), " ", binary(c1), " ", binary(c2), " ", binary(c3)};
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  // worst error in units of its aim: 1 or less is within the aims
  function automatic real scaled_worst(input real e0, input real e1, input real e2, input real e3, input real ef);
    real worst;
    worst = magnitude(ef) / FREQ_AIM;
    if (magnitude(e0) / SPACING_AIM > worst) worst = magnitude(e0) / SPACING_AIM;
    if (magnitude(e1) / SPACING_AIM > worst) worst = magnitude(e1) / SPACING_AIM;
    if (magnitude(e2) / SPACING_AIM > worst) worst = magnitude(e2) / SPACING_AIM;
    if (magnitude(e3) / SPACING_AIM > worst) worst = magnitude(e3) / SPACING_AIM;
    scaled_worst = worst;
  endfunction

  function automatic real read_worst(input integer r);
    read_worst = scaled_worst(read_error[r][0], read_error[r][1], read_error[r][2], read_error[r][3], read_error[r][4]);
  endfunction

  // the best read's errors moved along the sensitivity to codes c
  function automatic real predicted_worst(input integer c0, input integer c1, input integer c2, input integer c3);
    real e [0:ERRORS - 1];
    integer i;
    for (i = 0; i < ERRORS; i = i + 1)
      e[i] = read_error[best][i] + sensitivity[i][0] * (c0 - read_code[best][0])
           + sensitivity[i][1] * (c1 - read_code[best][1]) + sensitivity[i][2] * (c2 - read_code[best][2])
           + sensitivity[i][3] * (c3 - read_code[best][3]);
    predicted_worst = scaled_worst(e[0], e[1], e[2], e[3], e[4]);
  endfunction

  function automatic bit was_read(input integer c0, input integer c1, input integer c2, input integer c3);
    integer r;
    was_read = 0;
    for (r = 0; r < reads; r = r + 1)
      if (read_code[r][0] == c0 && read_code[r][1] == c1 && read_code[r][2] == c2 && read_code[r][3] == c3)
        was_read = 1;
  endfunction

  function automatic integer lsb_distance(input integer a, input integer b);
    lsb_distance = a > b ? a - b : b - a;
  endfunction

  function automatic integer round(input real value);
    round = $rtoi($floor(value + 0.5));
  endfunction

  task automatic fail(input string why);
    $display("trim_tester: %s", why);
    $display("trim_tester: FAIL");
    $fatal(1, "trim_tester: %s", why);
  endtask

  task automatic set_nominal_sensitivity;
    integer i, k;
    for (k = 0; k < 4; k = k + 1) begin
      for (i = 0; i < 4; i = i + 1)
        sensitivity[i][k] = (i == k) ? -SPACING_PER_LSB : SPACING_PER_LSB / 3.0;
      sensitivity[4][k] = -FREQ_PCT_PER_LSB;
    end
    for (i = 0; i < 4; i = i + 1) weight[i] = 1.0 / SPACING_AIM;
    weight[4] = 1.0 / FREQ_AIM;
  endtask

  task automatic apply(input integer c0, input integer c1, input integer c2, input integer c3);
    code = {c3[3:0], c2[3:0], c1[3:0], c0[3:0]};
  endtask

  // A read of the present codes, kept as read number reads.
  task automatic read_codes(input integer c0, input integer c1, input integer c2, input integer c3);
    integer k;
    read_pins(READ_US * 1e3);
    if (reading_fault != "") fail($sformatf("read %0d: %s", reads + 1, reading_fault));
    read_code[reads][0] = c0;
    read_code[reads][1] = c1;
    read_code[reads][2] = c2;
    read_code[reads][3] = c3;
    for (k = 0; k < 4; k = k + 1) read_error[reads][k] = reading_spacing[k] - 90.0;
    read_error[reads][4] = 100.0 * (reading_freq_hz - f_target) / f_target;
    $display("read %0d: codes %s det %.6f %.6f %.6f %.6f V spacing %.4f %.4f %.4f %.4f deg freq %.7f MHz",
             reads + 1, codes_text(c0, c1, c2, c3), reading_det[0], reading_det[1], reading_det[2], reading_det[3],
             reading_spacing[0], reading_spacing[1], reading_spacing[2], reading_spacing[3],
             reading_freq_hz * 1e-6);
    reads = reads + 1;
  endtask

  // Weighted least squares of the errors on the free banks through the
  // normal equations, n of them, eliminated with partial pivoting.
  task automatic solve_free(input real e0, input real e1, input real e2, input real e3, input real ef,
                            output bit solved);
    real e [0:ERRORS - 1];
    integer column [0:3];
    integer n, i, j, k, pivot;
    real factor, swap, scale;
    e[0] = e0; e[1] = e1; e[2] = e2; e[3] = e3; e[4] = ef;
    n = 0;
    for (k = 0; k < 4; k = k + 1)
      if (!plan_fixed[k]) begin
        column[n] = k;
        n = n + 1;
      end
    solved = n > 0;
    for (i = 0; i < n; i = i + 1) begin
      right[i] = 0.0;
      for (k = 0; k < ERRORS; k = k + 1)
        right[i] = right[i] - weight[k] * weight[k] * sensitivity[k][column[i]] * e[k];
      for (j = 0; j < n; j = j + 1) begin
        normal[i][j] = 0.0;
        for (k = 0; k < ERRORS; k = k + 1)
          normal[i][j] = normal[i][j] + weight[k] * weight[k] * sensitivity[k][column[i]] * sensitivity[k][column[j]];
      end
    end
    scale = 0.0;
    for (i = 0; i < n; i = i + 1) if (normal[i][i] > scale) scale = normal[i][i];
    for (i = 0; i < n && solved; i = i + 1) begin
      pivot = i;
      for (j = i + 1; j < n; j = j + 1) if (magnitude(normal[j][i]) > magnitude(normal[pivot][i])) pivot = j;
      if (!(magnitude(normal[pivot][i]) > 1e-9 * scale)) solved = 0;
      else begin
        for (j = 0; j < n; j = j + 1) begin
          swap = normal[i][j]; normal[i][j] = normal[pivot][j]; normal[pivot][j] = swap;
        end
        swap = right[i]; right[i] = right[pivot]; right[pivot] = swap;
        for (j = i + 1; j < n; j = j + 1) begin
          factor = normal[j][i] / normal[i][i];
          for (k = i; k < n; k = k + 1) normal[j][k] = normal[j][k] - factor * normal[i][k];
          right[j] = right[j] - factor * right[i];
        end
      end
    end
    for (k = 0; k < 4; k = k + 1) solution[k] = 0.0;
    if (solved)
      for (i = n - 1; i >= 0; i = i - 1) begin
        factor = right[i];
        for (j = i + 1; j < n; j = j + 1) factor = factor - normal[i][j] * solution[column[j]];
        solution[column[i]] = factor / normal[i][i];
      end
  endtask

  // Codes to aim at from the best read. A bank whose code would leave
  // 0000..1111 is a miss: it is said, it goes to the end of its range, and
  // the other banks are solved again around it.
  task automatic plan;
    real e [0:ERRORS - 1];
    integer i, k, pass, needed;
    bit moved;
    for (i = 0; i < ERRORS; i = i + 1) e[i] = read_error[best][i];
    for (k = 0; k < 4; k = k + 1) plan_fixed[k] = 0;
    plan_outside = 0;
    moved = 1;
    for (pass = 0; pass < 4 && moved; pass = pass + 1) begin
      solve_free(e[0], e[1], e[2], e[3], e[4], plan_solved);
      moved = 0;
      for (k = 0; k < 4 && plan_solved; k = k + 1)
        if (!plan_fixed[k]) begin
          needed = round(read_code[best][k] + solution[k]);
          if (needed < LOWEST || needed > HIGHEST) begin
            plan_fixed[k] = 1;
            plan_end[k] = needed < LOWEST ? LOWEST : HIGHEST;
            plan_outside = 1;
            moved = 1;
            $display("miss: bank %0d needs code %0d, outside 0000..1111: not applied, bank %0d goes to %s",
                     k, needed, k, binary(plan_end[k]));
            for (i = 0; i < ERRORS; i = i + 1)
              e[i] = e[i] + sensitivity[i][k] * (plan_end[k] - read_code[best][k]);
          end
        end
    end
    for (k = 0; k < 4; k = k + 1)
      plan_target[k] = plan_fixed[k] ? plan_end[k] : read_code[best][k] + damping * solution[k];
  endtask

  // Unread codes of lowest predicted error, nearest the present codes on a
  // tie: first the corners of the lattice around the plan, then, while the
  // search is still patient, every code within one LSB of the best.
  task automatic choose(output bit found);
    integer low [0:3];
    integer high [0:3];
    integer c [0:3];
    integer k, m, best_distance;
    real lowest;
    found = 0;
    lowest = 0.0;
    best_distance = 0;
    for (k = 0; k < 4; k = k + 1) begin
      low[k] = $rtoi($floor(plan_target[k]));
      high[k] = $rtoi($ceil(plan_target[k]));
      if (low[k] < LOWEST) low[k] = LOWEST;
      if (high[k] > HIGHEST) high[k] = HIGHEST;
      if (low[k] > HIGHEST) low[k] = HIGHEST;
      if (high[k] < LOWEST) high[k] = LOWEST;
    end
    if (plan_solved)
      for (m = 0; m < 16; m = m + 1) begin
        for (k = 0; k < 4; k = k + 1) c[k] = m[k] ? high[k] : low[k];
        consider(c[0], c[1], c[2], c[3], found, lowest, best_distance);
      end
    if (!found || !(lowest < read_worst(best))) begin
      if (since_better >= PATIENCE) found = 0;
      else begin
        found = 0;
        for (m = 0; m < 81; m = m + 1) begin
          c[0] = read_code[best][0] + m % 3 - 1;
          c[1] = read_code[best][1] + (m / 3) % 3 - 1;
          c[2] = read_code[best][2] + (m / 9) % 3 - 1;
          c[3] = read_code[best][3] + (m / 27) % 3 - 1;
          if (c[0] >= LOWEST && c[0] <= HIGHEST && c[1] >= LOWEST && c[1] <= HIGHEST
              && c[2] >= LOWEST && c[2] <= HIGHEST && c[3] >= LOWEST && c[3] <= HIGHEST)
            consider(c[0], c[1], c[2], c[3], found, lowest, best_distance);
        end
      end
    end
  endtask

  task automatic consider(input integer c0, input integer c1, input integer c2, input integer c3,
                          inout bit found, inout real lowest, inout integer best_distance);
    real error;
    integer distance;
    if (!was_read(c0, c1, c2, c3)) begin
      error = predicted_worst(c0, c1, c2, c3);
      distance = lsb_distance(c0, read_code[reads - 1][0]) + lsb_distance(c1, read_code[reads - 1][1])
               + lsb_distance(c2, read_code[reads - 1][2]) + lsb_distance(c3, read_code[reads - 1][3]);
      if (!found || error < lowest || (error == lowest && distance < best_distance)) begin
        found = 1;
        lowest = error;
        best_distance = distance;
        chosen[0] = c0;
        chosen[1] = c1;
        chosen[2] = c2;
        chosen[3] = c3;
      end
    end
  endtask

  // Refit from the last read against the best one (a Broyden update): the
  // sensitivity along the step becomes the measured one, and is kept only
  // while each bank still lowers its own spacing and the frequency.
  task automatic refit(input integer from, input integer to);
    real step [0:3];
    real trial [0:ERRORS - 1][0:3];
    real length, residual;
    integer i, k;
    bit sound;
    length = 0.0;
    for (k = 0; k < 4; k = k + 1) begin
      step[k] = read_code[to][k] - read_code[from][k];
      length = length + step[k] * step[k];
    end
    for (i = 0; i < ERRORS; i = i + 1) begin
      residual = read_error[to][i] - read_error[from][i];
      for (k = 0; k < 4; k = k + 1) residual = residual - sensitivity[i][k] * step[k];
      for (k = 0; k < 4; k = k + 1) trial[i][k] = sensitivity[i][k] + residual * step[k] / length;
    end
    sound = 1;
    for (k = 0; k < 4; k = k + 1) if (!(trial[k][k] < 0.0 && trial[4][k] < 0.0)) sound = 0;
    if (sound) begin
      for (i = 0; i < ERRORS; i = i + 1)
        for (k = 0; k < 4; k = k + 1) sensitivity[i][k] = trial[i][k];
    end else $display("refit from read %0d not kept: a bank would raise its own spacing or the frequency", to + 1);
  endtask

  initial begin : trim
    string text;
    integer start [0:3];
    integer k, count, iteration, last;
    bit found, landed, outside, finished;
    real worst_spacing;

    void'($value$plusargs("f_target=%f", f_target));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("max_reads=%d", max_reads));
    if (max_reads < 1 || max_reads > MAX_READS) fail($sformatf("max_reads %0d outside 1..%0d", max_reads, MAX_READS));
    if (!$value$plusargs("codes=%s", text))
      text = $sformatf("%0d,%0d,%0d,%0d", START_CODES[3:0], START_CODES[7:4], START_CODES[11:8], START_CODES[15:12]);
    count = $sscanf(text, "%d,%d,%d,%d", start[0], start[1], start[2], start[3]);
    if (count != 4) fail($sformatf("+codes=%s is not four codes", text));
    for (k = 0; k < 4; k = k + 1)
      if (start[k] < LOWEST || start[k] > HIGHEST) fail($sformatf("start code %0d outside 0..15", start[k]));
    set_nominal_sensitivity;

    // start-up
    apply(start[0], start[1], start[2], start[3]);
    en = 1'b1;
    #(START_US * 1e3);
    det_en = 1'b1;
    read_codes(start[0], start[1], start[2], start[3]);
    best = 0;

    // trim
    finished = 1'b0;
    for (iteration = 0; iteration < MAX_READS && !finished; iteration = iteration + 1) begin
      landed = read_worst(best) <= 1.0;
      if (!landed) plan;
      if (!landed && reads < max_reads) choose(found);
      else found = 1'b0;
      if (!found) finished = 1'b1;
      else begin
        last = reads - 1;
        steps = steps + 1;
        $display("step %0d: codes %s -> %s", steps,
                 codes_text(read_code[last][0], read_code[last][1], read_code[last][2], read_code[last][3]),
                 codes_text(chosen[0], chosen[1], chosen[2], chosen[3]));
        apply(chosen[0], chosen[1], chosen[2], chosen[3]);
        read_codes(chosen[0], chosen[1], chosen[2], chosen[3]);
        refit(best, reads - 1);
        if (read_worst(reads - 1) < read_worst(best)) begin
          best = reads - 1;
          damping = 1.0;
          since_better = 0;
        end else begin
          damping = 0.5 * damping;
          since_better = since_better + 1;
          $display("read %0d is no better than read %0d: back to its codes, step halved", reads, best + 1);
        end
      end
    end

    // back to the best codes
    last = reads - 1;
    if (last != best) begin
      steps = steps + 1;
      $display("step %0d: codes %s -> %s", steps,
               codes_text(read_code[last][0], read_code[last][1], read_code[last][2], read_code[last][3]),
               codes_text(read_code[best][0], read_code[best][1], read_code[best][2], read_code[best][3]));
      apply(read_code[best][0], read_code[best][1], read_code[best][2], read_code[best][3]);
    end

    // figures
    worst_spacing = 0.0;
    for (k = 0; k < 4; k = k + 1)
      if (magnitude(read_error[best][k]) > worst_spacing) worst_spacing = magnitude(read_error[best][k]);
    outside = !landed && plan_outside;
    $display("codes = %s", codes_text(read_code[best][0], read_code[best][1], read_code[best][2], read_code[best][3]));
    $display("reads = %0d", reads);
    $display("steps = %0d", steps);
    $display("worst_spacing_err_deg = %.4f", worst_spacing);
    $display("freq_err_pct = %.4f", read_error[best][4]);
    $display("missed = %0d", outside || worst_spacing > SPACING_LIMIT || magnitude(read_error[best][4]) > FREQ_LIMIT);
    $display("test_time_us = %.1f", START_US + reads * READ_US);
    $display("trim_tester: PASS");
    $finish;
  end
endmodule
