* the hub reads CODE_OUT and applies it on CODE_IN
rci0 code_out0 code_in0 1k
rci1 code_out1 code_in1 1k
rci2 code_out2 code_in2 1k
rci3 code_out3 code_in3 1k
rci4 code_out4 code_in4 1k
rci5 code_out5 code_in5 1k
rci6 code_out6 code_in6 1k
rci7 code_out7 code_in7 1k
rci8 code_out8 code_in8 1k
