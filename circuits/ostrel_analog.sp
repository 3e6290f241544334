.subckt ostrel_analog vdd vss fref ref_en en bypass coarse0 coarse1 coarse2 coarse3 coarse4
+ medium0 medium1 medium2 medium3 medium4 medium5 medium6 medium7 medium8 medium9 medium10
+ medium11 medium12 medium13 medium14 medium15 medium16 medium17 medium18 medium19 medium20
+ medium21 medium22 medium23 medium24 medium25 medium26 medium27 medium28 medium29 medium30
+ medium31 medium32 medium33 medium34 medium35 medium36 medium37 medium38 medium39 medium40
+ medium41 medium42 medium43 medium44 medium45 medium46 medium47 medium48 medium49 medium50
+ medium51 medium52 medium53 medium54 medium55 medium56 medium57 medium58 medium59 medium60
+ medium61 medium62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24
+ fine25 fine26 fine27 fine28 fine29 fine30 fine31 dither0 dither1 dither2 dither3 dither4
+ dither5 dither6 dither7 dither8 clk_out ckr count0 count1 count2 count3
+ count4 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23
+ q24 q25 q26 q27 q28 q29 q30 q31

* the dither sits here and not in refbuf, so that both stay leaf cells. The tdc clock gate and
* the retimer branch both take its output, which keeps fref_b with fref_tdc.
xrefbuf vdd vss fref ref_en fref_b fref_tdc frefi fref_dly refbuf
xdither vdd vss frefi fref_dly dither0 dither1 dither2 dither3 dither4 dither5 dither6 dither7
+ dither8 saff_dither
xdco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 medium0 medium1 medium2 medium3 medium4
+ medium5 medium6 medium7 medium8 medium9 medium10 medium11 medium12 medium13 medium14 medium15
+ medium16 medium17 medium18 medium19 medium20 medium21 medium22 medium23 medium24 medium25
+ medium26 medium27 medium28 medium29 medium30 medium31 medium32 medium33 medium34 medium35
+ medium36 medium37 medium38 medium39 medium40 medium41 medium42 medium43 medium44 medium45
+ medium46 medium47 medium48 medium49 medium50 medium51 medium52 medium53 medium54 medium55
+ medium56 medium57 medium58 medium59 medium60 medium61 medium62 fine0 fine1 fine2 fine3 fine4
+ fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18
+ fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ ckv_a ckv_b ckv_c dco
xclkbuf vdd vss ckv_a clk_out clkbuf
xtdc vdd vss ckv_b fref_tdc q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 tdc
xretimer vdd vss fref_b ckv_c en bypass ckr retimer
xcounter vdd vss ckv_c ckr count0 count1 count2 count3 count4 counter

cw_ckv_a ckv_a vss {cwire}
cw_ckv_b ckv_b vss {cwire}
cw_ckv_c ckv_c vss {cwire}
cw_fref_b fref_b vss {cwire}
cw_fref_tdc fref_tdc vss {cwire}
cw_fref_dly fref_dly vss {cwire}
.ends ostrel_analog
