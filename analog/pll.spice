* ossa-spread top level

* Reference side of the loop: bias, PFD, slot lines, sampler, pump and filter
.subckt pll_core ref div vctl q8 q3 refq wide ibc
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd vss

xbias ibp ibs ibc ibd vdd vss bias

xpfd ref div ibd up dn vdd vss pfd

xslots up dn ref swap trim_a trim_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 ibs
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 tap8 tap3 tap0 refq wide vdd vss slots

xsampler tap8 tap3 tap0 q8 q3 vdd vss sampler

xcp a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 refq s0 s1 swap ppm pr
+ code0 code1 code2 code3 code4 code5 off ibp vctl vhold hold vdd vss cp

xlpf vctl vdd vss lpf

* routing
cw1 ref vss 20f
cw2 div vss 10f
cw3 vctl vss 15f
cw5 refq vss 10f
cw6 up vss 5f
cw7 dn vss 5f
cw8 a0 vss 5f
cw9 a1 vss 5f
cw10 a2 vss 5f
cw11 a3 vss 5f
cw12 a4 vss 5f
cw13 a5 vss 5f
cw14 a6 vss 5f
cw15 a7 vss 5f
cw16 b0 vss 5f
cw17 b1 vss 5f
cw18 b2 vss 5f
cw19 b3 vss 5f
cw20 b4 vss 5f
cw21 b5 vss 5f
cw22 b6 vss 5f
cw23 b7 vss 5f
cw24 tap8 vss 5f
cw25 tap3 vss 5f
cw26 tap0 vss 5f
.ends pll_core

* The whole macro: the core with the oscillator, dividers and output buffer
.subckt pll ref div clk outp outn vctl q8 q3 refq wide
+ band0 band1 band2 band3 m0 m1 m2 m3 m4
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd vss

xcore ref div vctl q8 q3 refq wide ibc
+ ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5 trim_a trim_b
+ s0 s1 swap ppm pr code0 code1 code2 code3 code4 code5 off hold vhold
+ vdd vss pll_core

xvco vctl band0 band1 band2 band3 clk vdd vss vco

xdiv2 clk clk2 vdd vss div2
xcounter clk2 m0 m1 m2 m3 m4 div vdd vss counter

xbuf clk outp outn ibc vdd vss cmlbuf

cw1 clk vss 10f
cw2 clk2 vss 5f
.ends pll
