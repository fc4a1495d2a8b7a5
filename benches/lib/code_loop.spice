* the hub reads CODE_OUT and applies it on CODE_IN, with the edge time of the other logic inputs
ahubin [code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0]
+ [d_hub8 d_hub7 d_hub6 d_hub5 d_hub4 d_hub3 d_hub2 d_hub1 d_hub0] logic_in
ahubout [d_hub8 d_hub7 d_hub6 d_hub5 d_hub4 d_hub3 d_hub2 d_hub1 d_hub0]
+ [hub8 hub7 hub6 hub5 hub4 hub3 hub2 hub1 hub0] hub_out
.model hub_out dac_bridge(out_low=0 out_high={vddd} t_rise={edge} t_fall={edge})
rci0 hub0 code_in0 1k
rci1 hub1 code_in1 1k
rci2 hub2 code_in2 1k
rci3 hub3 code_in3 1k
rci4 hub4 code_in4 1k
rci5 hub5 code_in5 1k
rci6 hub6 code_in6 1k
rci7 hub7 code_in7 1k
rci8 hub8 code_in8 1k
