// rowel_timing with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module rowel_timing_cosim (
    input  logic [4:0] inputs,
    output logic [2:0] outputs
);

  rowel_timing timing (
      .INT(inputs[4]),
      .CLK(inputs[3]),
      .RST_P(inputs[2]),
      .NDR(inputs[1]),
      .TEST(inputs[0]),
      .INTRST(outputs[2]),
      .SH(outputs[1]),
      .INJ(outputs[0])
  );

endmodule
