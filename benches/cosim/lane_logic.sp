* RTL OF THE LANE
* Nodes follow the lane_logic ports in order, each vector most significant bit first.
* The digital side is compiled by benches/cosim/Makefile into build/cosim/lane_logic.vvp.
.subckt lane_logic rstn clk250 code6 code5 code4 code3 code2 code1 code0 err7 err6 err5 err4
+ err3 err2 err1 err0 d7 d6 d5 d4 d3 d2 d1 d0 clk125 err_word15 err_word14 err_word13 err_word12
+ err_word11 err_word10 err_word9 err_word8 err_word7 err_word6 err_word5 err_word4 err_word3
+ err_word2 err_word1 err_word0 d_word15 d_word14 d_word13 d_word12 d_word11 d_word10 d_word9
+ d_word8 d_word7 d_word6 d_word5 d_word4 d_word3 d_word2 d_word1 d_word0 c127 c126 c125 c124
+ c123 c122 c121 c120 c119 c118 c117 c116 c115 c114 c113 c112 c111 c110 c109 c108 c107 c106 c105
+ c104 c103 c102 c101 c100 c99 c98 c97 c96 c95 c94 c93 c92 c91 c90 c89 c88 c87 c86 c85 c84 c83
+ c82 c81 c80 c79 c78 c77 c76 c75 c74 c73 c72 c71 c70 c69 c68 c67 c66 c65 c64 c63 c62 c61 c60
+ c59 c58 c57 c56 c55 c54 c53 c52 c51 c50 c49 c48 c47 c46 c45 c44 c43 c42 c41 c40 c39 c38 c37
+ c36 c35 c34 c33 c32 c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14
+ c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0

* INPUT BRIDGES
aadc [ rstn clk250 code6 code5 code4 code3 code2 code1 code0 err7 err6 err5 err4 err3 err2 err1
+ err0 d7 d6 d5 d4 d3 d2 d1 d0 ]
+ [ q_rstn q_clk250 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_err7 q_err6 q_err5
+ q_err4 q_err3 q_err2 q_err1 q_err0 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 ] lane_adc

* RTL
artl [ q_rstn q_clk250 q_code6 q_code5 q_code4 q_code3 q_code2 q_code1 q_code0 q_err7 q_err6
+ q_err5 q_err4 q_err3 q_err2 q_err1 q_err0 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 ]
+ [ q_clk125 q_err_word15 q_err_word14 q_err_word13 q_err_word12 q_err_word11 q_err_word10
+ q_err_word9 q_err_word8 q_err_word7 q_err_word6 q_err_word5 q_err_word4 q_err_word3
+ q_err_word2 q_err_word1 q_err_word0 q_d_word15 q_d_word14 q_d_word13 q_d_word12 q_d_word11
+ q_d_word10 q_d_word9 q_d_word8 q_d_word7 q_d_word6 q_d_word5 q_d_word4 q_d_word3 q_d_word2
+ q_d_word1 q_d_word0 q_c127 q_c126 q_c125 q_c124 q_c123 q_c122 q_c121 q_c120 q_c119 q_c118
+ q_c117 q_c116 q_c115 q_c114 q_c113 q_c112 q_c111 q_c110 q_c109 q_c108 q_c107 q_c106 q_c105
+ q_c104 q_c103 q_c102 q_c101 q_c100 q_c99 q_c98 q_c97 q_c96 q_c95 q_c94 q_c93 q_c92 q_c91 q_c90
+ q_c89 q_c88 q_c87 q_c86 q_c85 q_c84 q_c83 q_c82 q_c81 q_c80 q_c79 q_c78 q_c77 q_c76 q_c75
+ q_c74 q_c73 q_c72 q_c71 q_c70 q_c69 q_c68 q_c67 q_c66 q_c65 q_c64 q_c63 q_c62 q_c61 q_c60
+ q_c59 q_c58 q_c57 q_c56 q_c55 q_c54 q_c53 q_c52 q_c51 q_c50 q_c49 q_c48 q_c47 q_c46 q_c45
+ q_c44 q_c43 q_c42 q_c41 q_c40 q_c39 q_c38 q_c37 q_c36 q_c35 q_c34 q_c33 q_c32 q_c31 q_c30
+ q_c29 q_c28 q_c27 q_c26 q_c25 q_c24 q_c23 q_c22 q_c21 q_c20 q_c19 q_c18 q_c17 q_c16 q_c15
+ q_c14 q_c13 q_c12 q_c11 q_c10 q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 ] null lane_rtl

* OUTPUT BRIDGES
adac [ q_clk125 q_err_word15 q_err_word14 q_err_word13 q_err_word12 q_err_word11 q_err_word10
+ q_err_word9 q_err_word8 q_err_word7 q_err_word6 q_err_word5 q_err_word4 q_err_word3
+ q_err_word2 q_err_word1 q_err_word0 q_d_word15 q_d_word14 q_d_word13 q_d_word12 q_d_word11
+ q_d_word10 q_d_word9 q_d_word8 q_d_word7 q_d_word6 q_d_word5 q_d_word4 q_d_word3 q_d_word2
+ q_d_word1 q_d_word0 q_c127 q_c126 q_c125 q_c124 q_c123 q_c122 q_c121 q_c120 q_c119 q_c118
+ q_c117 q_c116 q_c115 q_c114 q_c113 q_c112 q_c111 q_c110 q_c109 q_c108 q_c107 q_c106 q_c105
+ q_c104 q_c103 q_c102 q_c101 q_c100 q_c99 q_c98 q_c97 q_c96 q_c95 q_c94 q_c93 q_c92 q_c91 q_c90
+ q_c89 q_c88 q_c87 q_c86 q_c85 q_c84 q_c83 q_c82 q_c81 q_c80 q_c79 q_c78 q_c77 q_c76 q_c75
+ q_c74 q_c73 q_c72 q_c71 q_c70 q_c69 q_c68 q_c67 q_c66 q_c65 q_c64 q_c63 q_c62 q_c61 q_c60
+ q_c59 q_c58 q_c57 q_c56 q_c55 q_c54 q_c53 q_c52 q_c51 q_c50 q_c49 q_c48 q_c47 q_c46 q_c45
+ q_c44 q_c43 q_c42 q_c41 q_c40 q_c39 q_c38 q_c37 q_c36 q_c35 q_c34 q_c33 q_c32 q_c31 q_c30
+ q_c29 q_c28 q_c27 q_c26 q_c25 q_c24 q_c23 q_c22 q_c21 q_c20 q_c19 q_c18 q_c17 q_c16 q_c15
+ q_c14 q_c13 q_c12 q_c11 q_c10 q_c9 q_c8 q_c7 q_c6 q_c5 q_c4 q_c3 q_c2 q_c1 q_c0 ]
+ [ clk125 err_word15 err_word14 err_word13 err_word12 err_word11 err_word10 err_word9 err_word8
+ err_word7 err_word6 err_word5 err_word4 err_word3 err_word2 err_word1 err_word0 d_word15
+ d_word14 d_word13 d_word12 d_word11 d_word10 d_word9 d_word8 d_word7 d_word6 d_word5 d_word4
+ d_word3 d_word2 d_word1 d_word0 c127 c126 c125 c124 c123 c122 c121 c120 c119 c118 c117 c116
+ c115 c114 c113 c112 c111 c110 c109 c108 c107 c106 c105 c104 c103 c102 c101 c100 c99 c98 c97
+ c96 c95 c94 c93 c92 c91 c90 c89 c88 c87 c86 c85 c84 c83 c82 c81 c80 c79 c78 c77 c76 c75 c74
+ c73 c72 c71 c70 c69 c68 c67 c66 c65 c64 c63 c62 c61 c60 c59 c58 c57 c56 c55 c54 c53 c52 c51
+ c50 c49 c48 c47 c46 c45 c44 c43 c42 c41 c40 c39 c38 c37 c36 c35 c34 c33 c32 c31 c30 c29 c28
+ c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3
+ c2 c1 c0 ] lane_dac

* The bridges and d_cosim default to 1 ns of delay each, which would shift every capture
* by a quarter of a byte, so all three are set to a picosecond.
.model lane_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model lane_rtl d_cosim(delay=1p simulation="ivlng" sim_args=["build/cosim/lane_logic.vvp"])
.model lane_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p)
.ends lane_logic
