`timescale 1ns/1ps

// Common trim code from 0000 to 1111 on every bank: the model's frequency at each.
module hyaquad_sweep_tb;
  reg en = 1'b0;
  reg det_en = 1'b0;
  reg [3:0] common = 4'd0;
  real ph0, ph1, ph2, ph3;
  real det01, det12, det23, det30;
  integer code;
  integer failures = 0;

  hyaquad #(
`include "hyaquad_params.svh"
  ) dut (
    .en(en), .det_en(det_en),
    .trim0_0(common[0]), .trim0_1(common[1]), .trim0_2(common[2]), .trim0_3(common[3]),
    .trim1_0(common[0]), .trim1_1(common[1]), .trim1_2(common[2]), .trim1_3(common[3]),
    .trim2_0(common[0]), .trim2_1(common[1]), .trim2_2(common[2]), .trim2_3(common[3]),
    .trim3_0(common[0]), .trim3_1(common[1]), .trim3_2(common[2]), .trim3_3(common[3]),
    .ph0(ph0), .ph1(ph1), .ph2(ph2), .ph3(ph3),
    .det01(det01), .det12(det12), .det23(det23), .det30(det30)
  );

  initial begin
    for (code = 0; code < 16; code = code + 1) begin
      common = code;
      // the model takes a new code on its next step
      #(4 * dut.STEP);
      if (!(dut.freq_hz > 0.0)) failures = failures + 1;
      $display("freq_mhz_%0d = %.9g", code, dut.freq_hz * 1e-6);
    end
    if (failures == 0) $display("hyaquad_sweep_tb: PASS");
    else $display("hyaquad_sweep_tb: FAIL");
    $finish;
  end
endmodule
