`timescale 1ps/1ps
// Flattens the start-up logic's ports into one input and one output vector for d_cosim.
module loira_cal_cosim (
    input  logic [2:0]  inputs,   // clk rst_n cmp
    output logic [32:0] outputs   // sel frc1 frc0 clamp s00 s11 s01 swp lvl cclk level[4:0] trim[4:0] done endstop level_top first[4:0] second[4:0]
);
  // transistor runs are noiseless, so one comparison a bit is enough
  loira_cal #(.TRIALS(1)) logic_under_test (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .cmp(inputs[0]),
      .sel(outputs[32]),
      .frc1(outputs[31]),
      .frc0(outputs[30]),
      .clamp(outputs[29]),
      .s00(outputs[28]),
      .s11(outputs[27]),
      .s01(outputs[26]),
      .swp(outputs[25]),
      .lvl(outputs[24]),
      .cclk(outputs[23]),
      .level(outputs[22:18]),
      .trim(outputs[17:13]),
      .done(outputs[12]),
      .endstop(outputs[11]),
      .level_top(outputs[10]),
      .code_first(outputs[9:5]),
      .code_second(outputs[4:0])
  );
endmodule
