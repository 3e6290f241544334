.subckt tdc vdd vss ckv_b fref_tdc q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18
+ q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31

Xline vdd vss ckv_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 tap32 tdc_line

Xsaff0 vdd vss fref_tdc tap0 tap1 q0 saff
Xsaff1 vdd vss fref_tdc tap1 tap2 q1 saff
Xsaff2 vdd vss fref_tdc tap2 tap3 q2 saff
Xsaff3 vdd vss fref_tdc tap3 tap4 q3 saff
Xsaff4 vdd vss fref_tdc tap4 tap5 q4 saff
Xsaff5 vdd vss fref_tdc tap5 tap6 q5 saff
Xsaff6 vdd vss fref_tdc tap6 tap7 q6 saff
Xsaff7 vdd vss fref_tdc tap7 tap8 q7 saff
Xsaff8 vdd vss fref_tdc tap8 tap9 q8 saff
Xsaff9 vdd vss fref_tdc tap9 tap10 q9 saff
Xsaff10 vdd vss fref_tdc tap10 tap11 q10 saff
Xsaff11 vdd vss fref_tdc tap11 tap12 q11 saff
Xsaff12 vdd vss fref_tdc tap12 tap13 q12 saff
Xsaff13 vdd vss fref_tdc tap13 tap14 q13 saff
Xsaff14 vdd vss fref_tdc tap14 tap15 q14 saff
Xsaff15 vdd vss fref_tdc tap15 tap16 q15 saff
Xsaff16 vdd vss fref_tdc tap16 tap17 q16 saff
Xsaff17 vdd vss fref_tdc tap17 tap18 q17 saff
Xsaff18 vdd vss fref_tdc tap18 tap19 q18 saff
Xsaff19 vdd vss fref_tdc tap19 tap20 q19 saff
Xsaff20 vdd vss fref_tdc tap20 tap21 q20 saff
Xsaff21 vdd vss fref_tdc tap21 tap22 q21 saff
Xsaff22 vdd vss fref_tdc tap22 tap23 q22 saff
Xsaff23 vdd vss fref_tdc tap23 tap24 q23 saff
Xsaff24 vdd vss fref_tdc tap24 tap25 q24 saff
Xsaff25 vdd vss fref_tdc tap25 tap26 q25 saff
Xsaff26 vdd vss fref_tdc tap26 tap27 q26 saff
Xsaff27 vdd vss fref_tdc tap27 tap28 q27 saff
Xsaff28 vdd vss fref_tdc tap28 tap29 q28 saff
Xsaff29 vdd vss fref_tdc tap29 tap30 q29 saff
Xsaff30 vdd vss fref_tdc tap30 tap31 q30 saff
Xsaff31 vdd vss fref_tdc tap31 tap32 q31 saff

Ctap0 tap0 vss {cwire}
Ctap1 tap1 vss {cwire}
Ctap2 tap2 vss {cwire}
Ctap3 tap3 vss {cwire}
Ctap4 tap4 vss {cwire}
Ctap5 tap5 vss {cwire}
Ctap6 tap6 vss {cwire}
Ctap7 tap7 vss {cwire}
Ctap8 tap8 vss {cwire}
Ctap9 tap9 vss {cwire}
Ctap10 tap10 vss {cwire}
Ctap11 tap11 vss {cwire}
Ctap12 tap12 vss {cwire}
Ctap13 tap13 vss {cwire}
Ctap14 tap14 vss {cwire}
Ctap15 tap15 vss {cwire}
Ctap16 tap16 vss {cwire}
Ctap17 tap17 vss {cwire}
Ctap18 tap18 vss {cwire}
Ctap19 tap19 vss {cwire}
Ctap20 tap20 vss {cwire}
Ctap21 tap21 vss {cwire}
Ctap22 tap22 vss {cwire}
Ctap23 tap23 vss {cwire}
Ctap24 tap24 vss {cwire}
Ctap25 tap25 vss {cwire}
Ctap26 tap26 vss {cwire}
Ctap27 tap27 vss {cwire}
Ctap28 tap28 vss {cwire}
Ctap29 tap29 vss {cwire}
Ctap30 tap30 vss {cwire}
Ctap31 tap31 vss {cwire}
Ctap32 tap32 vss {cwire}
.ends tdc
