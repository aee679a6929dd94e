// rowel_timing with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module rowel_timing_cosim (
    input  logic [4:0] inputs,
    output logic [4:0] outputs
);

  rowel_timing timing (
      .INT(inputs[4]),
      .CLK(inputs[3]),
      .RST_P(inputs[2]),
      .NDR(inputs[1]),
      .TEST(inputs[0]),
      .INTRST(outputs[4]),
      .SH(outputs[3]),
      .INJ(outputs[2]),
      .BOOST(outputs[1]),
      .HRST(outputs[0])
  );

endmodule
