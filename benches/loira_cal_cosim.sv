`timescale 1ps/1ps
// Flattens the start-up logic's ports into one input and two output vectors for d_cosim.
module loira_cal_cosim (
    input  logic [2:0]  inputs,    // clk rst_n cmp
    output logic [22:0] controls,  // sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk level[4:0] trim[4:0] done endstop level_top
    output logic [9:0]  passes     // first[4:0] second[4:0]
);
  // ngspice's Icarus bridge stalls at the first time point when one vector is wider
  // than 32 bits, so the pass codes have a vector of their own

  // transistor runs are noiseless, so one comparison a bit is enough
  loira_cal #(.TRIALS(1)) logic_under_test (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .cmp(inputs[0]),
      .sel(controls[22]),
      .frc1(controls[21]),
      .frc0(controls[20]),
      .clamp(controls[19]),
      .s00(controls[18]),
      .s11(controls[17]),
      .s01(controls[16]),
      .swp(controls[15]),
      .lvl(controls[14]),
      .cclk(controls[13]),
      .level(controls[12:8]),
      .trim(controls[7:3]),
      .done(controls[2]),
      .endstop(controls[1]),
      .level_top(controls[0]),
      .code_first(passes[9:5]),
      .code_second(passes[4:0])
  );
endmodule
