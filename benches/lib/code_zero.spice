* CODE_IN held at 0
vci0 code_in0 0 0
vci1 code_in1 0 0
vci2 code_in2 0 0
vci3 code_in3 0 0
vci4 code_in4 0 0
vci5 code_in5 0 0
vci6 code_in6 0 0
vci7 code_in7 0 0
vci8 code_in8 0 0
