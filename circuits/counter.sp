.subckt counter vdd vss ckv_c ckr count0 count1 count2 count3 count4

* clock buffer
Nckn_p ckn ckv_c vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ small load on the dco node buffer
Nckn_n ckn ckv_c vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ small load on the dco node buffer
Nck_p ck ckn vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ drives 20 clocked devices, fanout 3
Nck_n ck ckn vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ drives 20 clocked devices, fanout 3
Cckn ckn vss {cwire}
Cck ck vss {cwire}

* count flops
* there is no reset, because every state is a count and the logic uses only differences of counts;
* a ring stopped with ckv_c high loses the count, because the first two stages of each flop are dynamic
Xbit0 vdd vss ck ckn qn0 q0 qn0 counter_tspc
Xbit1 vdd vss ck ckn d1 q1 qn1 counter_tspc
Xbit2 vdd vss ck ckn d2 q2 qn2 counter_tspc
Xbit3 vdd vss ck ckn d3 q3 qn3 counter_tspc
Xbit4 vdd vss ck ckn d4 q4 qn4 counter_tspc

* carries
Xc2n vdd vss q0 q1 c2n counter_nand2
Xc2 vdd vss c2n c2 counter_inv
Xc3n vdd vss q0 q1 q2 c3n counter_nand3
Xc3 vdd vss c3n c3 counter_inv
Xh23 vdd vss q2 q3 h23n counter_nand2
Xc4 vdd vss c2n h23n c4 counter_nor2
Xc4n vdd vss c4 c4n counter_inv

* toggles
Xd1 vdd vss q1 q0 qn1 qn0 d1 counter_xor
Xd2 vdd vss q2 c2 qn2 c2n d2 counter_xor
Xd3 vdd vss q3 c3 qn3 c3n d3 counter_xor
Xd4 vdd vss q4 c4 qn4 c4n d4 counter_xor
Cd1 d1 vss {cwire}
Cd2 d2 vss {cwire}
Cd3 d3 vss {cwire}
Cd4 d4 vss {cwire}
Cq0 q0 vss {cwire}
Cq1 q1 vss {cwire}
Cq2 q2 vss {cwire}
Cq3 q3 vss {cwire}
Cq4 q4 vss {cwire}
Cqn0 qn0 vss {cwire}
Cqn1 qn1 vss {cwire}
Cqn2 qn2 vss {cwire}
Cqn3 qn3 vss {cwire}
Cqn4 qn4 vss {cwire}
Cc2n c2n vss {cwire}
Cc2 c2 vss {cwire}
Cc3n c3n vss {cwire}
Cc3 c3 vss {cwire}
Ch23n h23n vss {cwire}
Cc4 c4 vss {cwire}
Cc4n c4n vss {cwire}

* hold register clocks
Nhn_p hn ckr vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ drives 20 clocked devices and hp, fanout 4
Nhn_n hn ckr vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ drives 20 clocked devices and hp, fanout 4
Nhp_p hp hn vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ drives 20 clocked devices, fanout 3
Nhp_n hp hn vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ drives 20 clocked devices, fanout 3
Chn hn vss {cwire}
Chp hp vss {cwire}

* hold register, static because the logic reads it on the falling edge of ckr, 2 ns after capture
Xhold0 vdd vss hp hn q0 count0 counter_hold
Xhold1 vdd vss hp hn q1 count1 counter_hold
Xhold2 vdd vss hp hn q2 count2 counter_hold
Xhold3 vdd vss hp hn q3 count3 counter_hold
Xhold4 vdd vss hp hn q4 count4 counter_hold

.ends counter

.subckt counter_tspc vdd vss ck ckn d q qn
Np1 n1 d vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair, pulls x up within half a period
Np2 x ck n1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair, pulls x up within half a period
Nn1 x d vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ x only needs to fall before the edge
Np3 y ck vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ precharge has half a period
Nn2 y x n2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ fast discharge keeps the output dip short
Nn3 n2 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ fast discharge keeps the output dip short
Np4 qb y vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ output stage, sets clock to q
Nn4 qb y n3 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ output stage, sets clock to q
Nn5 n3 ck vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ output stage, sets clock to q
Nq_p q qb vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ fanout of six gates and the hold register
Nq_n q qb vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ fanout of six gates and the hold register
Nqn_p qn q vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives one or two gates
Nqn_n qn q vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives one or two gates
* qb would float while ck is low, so a clocked keeper holds it from q
Nk_p1 k1 q vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nk_p2 qb ck k1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nk_n2 qb ckn k2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nk_n1 k2 q vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Cn1 n1 vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cn2 n2 vss {cwire}
Cqb qb vss {cwire}
Cn3 n3 vss {cwire}
Ck1 k1 vss {cwire}
Ck2 k2 vss {cwire}
.ends counter_tspc

.subckt counter_hold vdd vss hp hn d q
Nmt_n d hn m1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ master input gate, minimum
Nmt_p d hp m1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ master input gate, minimum
Nm2_p m2 m1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives the slave gate only
Nm2_n m2 m1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives the slave gate only
Nmf_p1 mf1 m2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_p2 m1 hn mf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_n2 m1 hp mf2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_n1 mf2 m2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nst_n m2 hp s1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ slave input gate, minimum
Nst_p m2 hn s1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ slave input gate, minimum
Ns2_p s2 s1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ feeds the keeper only
Ns2_n s2 s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ feeds the keeper only
Nsf_p1 sf1 s2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_p2 s1 hp sf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_n2 s1 hn sf2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_n1 sf2 s2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nq_p q s1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives the logic input and its wire
Nq_n q s1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives the logic input and its wire
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cmf1 mf1 vss {cwire}
Cmf2 mf2 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Csf1 sf1 vss {cwire}
Csf2 sf2 vss {cwire}
.ends counter_hold

.subckt counter_inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives one xor
Nn y a vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ drives one xor
.ends counter_inv

.subckt counter_nand2 vdd vss a b y
Npa y a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ matches the series pull-down
Npb y b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ matches the series pull-down
Nna y a mid vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nnb mid b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Cmid mid vss {cwire}
.ends counter_nand2

.subckt counter_nand3 vdd vss a b c y
Npa y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ one pull-up of three
Npb y b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ one pull-up of three
Npc y c vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ one pull-up of three
Nna y a mid1 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ stack of three
Nnb mid1 b mid2 vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ stack of three
Nnc mid2 c vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ stack of three
Cmid1 mid1 vss {cwire}
Cmid2 mid2 vss {cwire}
.ends counter_nand3

.subckt counter_nor2 vdd vss a b y
Npa mid a vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the critical carry
Npb y b mid vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the critical carry
Nna y a vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ falling carry is not critical
Nnb y b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ falling carry is not critical
Cmid mid vss {cwire}
.ends counter_nor2

* y = (a and b) nor (an and bn), the xor of a and b
.subckt counter_xor vdd vss a b an bn y
Npa p1 a vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Npb p1 b vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Npan y an p1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Npbn y bn p1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nna y a n1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nnb n1 b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nnan y an n2 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nnbn n2 bn vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Cp1 p1 vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
.ends counter_xor
