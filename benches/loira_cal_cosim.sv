`timescale 1ps/1ps
// Flattens the start-up logic's ports into one input and one output vector for d_cosim.
module loira_cal_cosim (
    input  logic [2:0]  inputs,   // clk rst_n cmp
    output logic [25:0] outputs   // sel frc1 frc0 clamp s00 s11 s01 swp cclk trim[4:0] done endstop first[4:0] second[4:0]
);
  // transistor runs are noiseless, so one comparison a bit is enough
  loira_cal #(.TRIALS(1)) logic_under_test (
      .clk(inputs[2]),
      .rst_n(inputs[1]),
      .cmp(inputs[0]),
      .sel(outputs[25]),
      .frc1(outputs[24]),
      .frc0(outputs[23]),
      .clamp(outputs[22]),
      .s00(outputs[21]),
      .s11(outputs[20]),
      .s01(outputs[19]),
      .swp(outputs[18]),
      .cclk(outputs[17]),
      .trim(outputs[16:12]),
      .done(outputs[11]),
      .endstop(outputs[10]),
      .code_first(outputs[9:5]),
      .code_second(outputs[4:0])
  );
endmodule
