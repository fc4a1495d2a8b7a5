`timescale 1ns / 1ps

// one vector each way, since vlnggen reorders the ports of a verilator build
module lilcap_trim_cosim (
    input  logic [12:0] inputs,
    output logic [18:0] outputs
);

  lilcap_trim trim (
      .clk     (inputs[12]),
      .rst_n   (inputs[11]),
      .trim    (inputs[10]),
      .comp    (inputs[9]),
      .code_in (inputs[8:0]),
      .code    (outputs[18:10]),
      .code_out(outputs[9:1]),
      .done    (outputs[0])
  );

endmodule
