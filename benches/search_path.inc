* Divider and comparator of a mismatch sample, the comparator reading a staircase copy of Vref.
* Every deck that includes this must place it before its other instances: ngspice draws mismatch
* in instance order, and the decks of one sample must draw the same search path.

.param period=3.571u settle_clocks=3 stair_step=0.05m stair_steps=32
.func clock(k) = {(settle_clocks + k)*period}
.func stair(k) = {(k - (stair_steps - 1)/2)*stair_step}

Vdd vdd 0 {vdd}

* 2 uA sink standing for the bandgap output
Iref vdd bias_ref 2u
XMref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* controller outputs through their drivers' resistance
Vcode0 code0_src 0 0
Rcode0 code0_src code0 1k
Vcode1 code1_src 0 0
Rcode1 code1_src code1 1k
Vcode2 code2_src 0 0
Rcode2 code2_src code2 1k
Vcode3 code3_src 0 0
Rcode3 code3_src code3 1k
Vcode4 code4_src 0 0
Rcode4 code4_src code4 1k
Vcode5 code5_src 0 0
Rcode5 code5_src code5 1k
Vcode6 code6_src 0 0
Rcode6 code6_src code6 1k
Vcode7 code7_src 0 0
Rcode7 code7_src code7 1k
Vsearch search_src 0 {vdd}
Rsearch search_src search 1k
Vguard guard_src 0 0
Rguard guard_src guard 1k
Vsearch_dac search_dac_src 0 {vdd}
Rsearch_dac search_dac_src search_dac 1k
Vwide wide_src 0 {wide*vdd}
Rwide wide_src wide_q 1k

* clock, high (latch in reset) at the operating point
Vclk clk_src 0 PULSE({vdd} 0 {period/2} 2n 2n {period/2-2n} {period})
Rclk clk_src clk 1k
Cclk clk 0 10f

* search path, the staircase one step a clock from the settle clocks on
Xdiv vdd 0 search vdiv fanref_divider
Cvdiv vdiv 0 20f
Vbalance balance 0 {vdd/2}
Vstair stair balance PWL(0 0
+ {clock(0)} 0 {clock(0)+2n} {stair(0)} {clock(1)} {stair(0)} {clock(1)+2n} {stair(1)} {clock(2)} {stair(1)} {clock(2)+2n} {stair(2)} {clock(3)} {stair(2)} {clock(3)+2n} {stair(3)}
+ {clock(4)} {stair(3)} {clock(4)+2n} {stair(4)} {clock(5)} {stair(4)} {clock(5)+2n} {stair(5)} {clock(6)} {stair(5)} {clock(6)+2n} {stair(6)} {clock(7)} {stair(6)} {clock(7)+2n} {stair(7)}
+ {clock(8)} {stair(7)} {clock(8)+2n} {stair(8)} {clock(9)} {stair(8)} {clock(9)+2n} {stair(9)} {clock(10)} {stair(9)} {clock(10)+2n} {stair(10)} {clock(11)} {stair(10)} {clock(11)+2n} {stair(11)}
+ {clock(12)} {stair(11)} {clock(12)+2n} {stair(12)} {clock(13)} {stair(12)} {clock(13)+2n} {stair(13)} {clock(14)} {stair(13)} {clock(14)+2n} {stair(14)} {clock(15)} {stair(14)} {clock(15)+2n} {stair(15)}
+ {clock(16)} {stair(15)} {clock(16)+2n} {stair(16)} {clock(17)} {stair(16)} {clock(17)+2n} {stair(17)} {clock(18)} {stair(17)} {clock(18)+2n} {stair(18)} {clock(19)} {stair(18)} {clock(19)+2n} {stair(19)}
+ {clock(20)} {stair(19)} {clock(20)+2n} {stair(20)} {clock(21)} {stair(20)} {clock(21)+2n} {stair(21)} {clock(22)} {stair(21)} {clock(22)+2n} {stair(22)} {clock(23)} {stair(22)} {clock(23)+2n} {stair(23)}
+ {clock(24)} {stair(23)} {clock(24)+2n} {stair(24)} {clock(25)} {stair(24)} {clock(25)+2n} {stair(25)} {clock(26)} {stair(25)} {clock(26)+2n} {stair(26)} {clock(27)} {stair(26)} {clock(27)+2n} {stair(27)}
+ {clock(28)} {stair(27)} {clock(28)+2n} {stair(28)} {clock(29)} {stair(28)} {clock(29)+2n} {stair(29)} {clock(30)} {stair(29)} {clock(30)+2n} {stair(30)} {clock(31)} {stair(30)} {clock(31)+2n} {stair(31)})
Cstair stair 0 100p
Rsense stair cmp_ref 1k
Xcmp vdd 0 vdiv cmp_ref clk search guard ibias below fanref_comparator
Cbelow below 0 10f
