.subckt retimer vdd vss fref_b ckv_c en bypass ckr

* flop clocks
Nrn_p rn ckv_c vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ small load on the dco node buffer
Nrn_n rn ckv_c vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ small load on the dco node buffer
Nrp_p rp rn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives four clocked devices
Nrp_n rp rn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives four clocked devices
Nclr_p clr en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ static clear, not timed
Nclr_n clr en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ static clear, not timed

* master, open while ckv_c is high
Nmt_n fref_b rp m1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum input gate
Nmt_p fref_b rn m1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum input gate
Nm2_pa m2 m1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ nand with en, drives the slave gate
Nm2_pb m2 en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ nand with en, clears the master
Nm2_na m2 m1 mx vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nm2_nb mx en vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nmf_p1 mf1 m2 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_p2 m1 rp mf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_n2 m1 rn mf2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nmf_n1 mf2 m2 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum

* slave, open while ckv_c is low
Nst_n m2 rn s1 vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ opens one inverter after the falling edge
Nst_p m2 rp s1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ opens one inverter after the falling edge
Nrt_pa rx s1 vdd vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the timed rising edge
Nrt_pb rt clr rx vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the timed rising edge
Nrt_na rt s1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ falling edge is not timed
Nrt_nb rt clr vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ clear only
Nsf_p1 sf1 rt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_p2 s1 rn sf1 vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_n2 s1 rp sf2 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum
Nsf_n1 sf2 rt vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, minimum

* select latch, set by bypass and cleared only while fref_b and rt are both low
Nsl_pbyp sp1 bypass vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ stack of two or three
Nsl_psel selb sel sp1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ stack of two or three
Nsl_pa sp2 fref_b sp1 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ stack of two or three
Nsl_pb selb rt sp2 vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ stack of two or three
Nsl_nbyp selb bypass vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ takes the bypass at once
Nsl_nsel selb sel sn1 vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ holding path, minimum
Nsl_na sn1 fref_b vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ holding path, minimum
Nsl_nb sn1 rt vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ holding path, minimum
Nsel_p sel selb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives two gates
Nsel_n sel selb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ drives two gates

* mux, with the consensus term so ckr stays high when sel moves while both inputs are high
Nua_pa ua sel vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ bypass path, not timed
Nua_pb ua fref_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ bypass path, not timed
Nua_na ua sel ux vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nua_nb ux fref_b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nub_pa ub selb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ retimed path
Nub_pb ub rt vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ retimed path
Nub_na ub rt uy vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the timed falling edge
Nub_nb uy selb vss vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ series pair on the timed falling edge
Nuc_pa uc fref_b vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ consensus term, not timed
Nuc_pb uc rt vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ consensus term, not timed
Nuc_na uc rt uz vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair
Nuc_nb uz fref_b vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ series pair

* output nand drives the hold register and the clock tree
Nck_pa ckr ua vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ one pull-up drives the whole load
Nck_pb ckr ub vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ one pull-up drives the whole load
Nck_pc ckr uc vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ one pull-up drives the whole load
Nck_na ckr ua ck1 vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ stack of three, falling edge not timed
Nck_nb ck1 ub ck2 vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ stack of three, falling edge not timed
Nck_nc ck2 uc vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ stack of three, falling edge not timed

Crn rn vss {cwire}
Crp rp vss {cwire}
Cclr clr vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cmx mx vss {cwire}
Cmf1 mf1 vss {cwire}
Cmf2 mf2 vss {cwire}
Cs1 s1 vss {cwire}
Crx rx vss {cwire}
Crt rt vss {cwire}
Csf1 sf1 vss {cwire}
Csf2 sf2 vss {cwire}
Csp1 sp1 vss {cwire}
Csp2 sp2 vss {cwire}
Csn1 sn1 vss {cwire}
Cselb selb vss {cwire}
Csel sel vss {cwire}
Cua ua vss {cwire}
Cux ux vss {cwire}
Cub ub vss {cwire}
Cuy uy vss {cwire}
Cuc uc vss {cwire}
Cuz uz vss {cwire}
Cck1 ck1 vss {cwire}
Cck2 ck2 vss {cwire}

.ends retimer
