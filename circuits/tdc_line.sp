.subckt tdc_line vdd vss ckv_b tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 tap32

* input stage, two inversions so tap0 follows ckv_b
Nip0 in ckv_b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ same size as a line stage, a light load for the dco buffer
Nin0 in ckv_b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nip1 tap0 in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ same as a line stage so tap0 edges match the line
Nin1 tap0 in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}

* line
Np1 tap1 tap0 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ two fins keep the wire share of the tap load under a fifth
Nn1 tap1 tap0 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ pmos and nmos equal, their drives are close in this kit
Np2 tap2 tap1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn2 tap2 tap1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np3 tap3 tap2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn3 tap3 tap2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np4 tap4 tap3 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn4 tap4 tap3 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np5 tap5 tap4 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn5 tap5 tap4 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np6 tap6 tap5 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn6 tap6 tap5 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np7 tap7 tap6 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn7 tap7 tap6 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np8 tap8 tap7 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn8 tap8 tap7 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np9 tap9 tap8 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn9 tap9 tap8 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np10 tap10 tap9 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn10 tap10 tap9 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np11 tap11 tap10 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn11 tap11 tap10 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np12 tap12 tap11 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn12 tap12 tap11 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np13 tap13 tap12 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn13 tap13 tap12 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np14 tap14 tap13 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn14 tap14 tap13 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np15 tap15 tap14 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn15 tap15 tap14 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np16 tap16 tap15 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn16 tap16 tap15 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np17 tap17 tap16 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn17 tap17 tap16 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np18 tap18 tap17 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn18 tap18 tap17 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np19 tap19 tap18 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn19 tap19 tap18 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np20 tap20 tap19 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn20 tap20 tap19 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np21 tap21 tap20 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn21 tap21 tap20 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np22 tap22 tap21 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn22 tap22 tap21 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np23 tap23 tap22 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn23 tap23 tap22 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np24 tap24 tap23 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn24 tap24 tap23 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np25 tap25 tap24 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn25 tap25 tap24 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np26 tap26 tap25 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn26 tap26 tap25 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np27 tap27 tap26 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn27 tap27 tap26 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np28 tap28 tap27 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn28 tap28 tap27 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np29 tap29 tap28 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn29 tap29 tap28 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np30 tap30 tap29 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn30 tap30 tap29 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np31 tap31 tap30 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn31 tap31 tap30 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np32 tap32 tap31 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nn32 tap32 tap31 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Np33 end tap32 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ end stage, so tap32 sees a next stage like the others
Nn33 end tap32 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}

* tap loads
Nlp0 load0 tap0 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ larger at both ends, where a tap has one saff input, not two
Nln0 load0 tap0 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nlp1 load1 tap1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ idle inverter sets the step near 6 ps at the fast corner
Nln1 load1 tap1 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp2 load2 tap2 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln2 load2 tap2 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp3 load3 tap3 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln3 load3 tap3 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp4 load4 tap4 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln4 load4 tap4 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp5 load5 tap5 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln5 load5 tap5 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp6 load6 tap6 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln6 load6 tap6 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp7 load7 tap7 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln7 load7 tap7 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp8 load8 tap8 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln8 load8 tap8 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp9 load9 tap9 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln9 load9 tap9 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp10 load10 tap10 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln10 load10 tap10 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp11 load11 tap11 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln11 load11 tap11 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp12 load12 tap12 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln12 load12 tap12 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp13 load13 tap13 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln13 load13 tap13 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp14 load14 tap14 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln14 load14 tap14 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp15 load15 tap15 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln15 load15 tap15 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp16 load16 tap16 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln16 load16 tap16 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp17 load17 tap17 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln17 load17 tap17 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp18 load18 tap18 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln18 load18 tap18 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp19 load19 tap19 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln19 load19 tap19 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp20 load20 tap20 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln20 load20 tap20 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp21 load21 tap21 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln21 load21 tap21 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp22 load22 tap22 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln22 load22 tap22 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp23 load23 tap23 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln23 load23 tap23 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp24 load24 tap24 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln24 load24 tap24 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp25 load25 tap25 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln25 load25 tap25 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp26 load26 tap26 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln26 load26 tap26 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp27 load27 tap27 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln27 load27 tap27 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp28 load28 tap28 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln28 load28 tap28 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp29 load29 tap29 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln29 load29 tap29 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp30 load30 tap30 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln30 load30 tap30 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp31 load31 tap31 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nln31 load31 tap31 vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Nlp32 load32 tap32 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nln32 load32 tap32 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}

* wire
Cin in vss {cwire}
Cend end vss {cwire}
Cload0 load0 vss {cwire}
Cload1 load1 vss {cwire}
Cload2 load2 vss {cwire}
Cload3 load3 vss {cwire}
Cload4 load4 vss {cwire}
Cload5 load5 vss {cwire}
Cload6 load6 vss {cwire}
Cload7 load7 vss {cwire}
Cload8 load8 vss {cwire}
Cload9 load9 vss {cwire}
Cload10 load10 vss {cwire}
Cload11 load11 vss {cwire}
Cload12 load12 vss {cwire}
Cload13 load13 vss {cwire}
Cload14 load14 vss {cwire}
Cload15 load15 vss {cwire}
Cload16 load16 vss {cwire}
Cload17 load17 vss {cwire}
Cload18 load18 vss {cwire}
Cload19 load19 vss {cwire}
Cload20 load20 vss {cwire}
Cload21 load21 vss {cwire}
Cload22 load22 vss {cwire}
Cload23 load23 vss {cwire}
Cload24 load24 vss {cwire}
Cload25 load25 vss {cwire}
Cload26 load26 vss {cwire}
Cload27 load27 vss {cwire}
Cload28 load28 vss {cwire}
Cload29 load29 vss {cwire}
Cload30 load30 vss {cwire}
Cload31 load31 vss {cwire}
Cload32 load32 vss {cwire}
.ends tdc_line
