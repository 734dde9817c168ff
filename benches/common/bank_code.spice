* bank code from .param code: each CODE pin at its bit's VDDL level through 1 kohm
* (one parameter to a line, because alterparam misses some of those that share a line)
.param code_bit0={code - 2*floor(code/2)}
.param code_bit1={floor(code/2) - 2*floor(code/4)}
.param code_bit2={floor(code/4) - 2*floor(code/8)}
.param code_bit3={floor(code/8) - 2*floor(code/16)}
.param code_bit4={floor(code/16) - 2*floor(code/32)}
.param code_bit5={floor(code/32) - 2*floor(code/64)}
.param code_bit6={floor(code/64) - 2*floor(code/128)}
.param code_bit7={floor(code/128) - 2*floor(code/256)}
Vcode0 code0_src 0 {vddl*code_bit0}
Vcode1 code1_src 0 {vddl*code_bit1}
Vcode2 code2_src 0 {vddl*code_bit2}
Vcode3 code3_src 0 {vddl*code_bit3}
Vcode4 code4_src 0 {vddl*code_bit4}
Vcode5 code5_src 0 {vddl*code_bit5}
Vcode6 code6_src 0 {vddl*code_bit6}
Vcode7 code7_src 0 {vddl*code_bit7}
Rcode0 code0_src code0 1k
Rcode1 code1_src code1 1k
Rcode2 code2_src code2 1k
Rcode3 code3_src code3 1k
Rcode4 code4_src code4 1k
Rcode5 code5_src code5 1k
Rcode6 code6_src code6 1k
Rcode7 code7_src code7 1k
