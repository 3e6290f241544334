.subckt clkbuf vdd vss ckv_a clk_out
Np1 n1 ckv_a vdd vdd pmos_lvt l=20n nfin=12 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(12)} $ same input load as the ckv_b and ckv_c split pair
Nn1 n1 ckv_a vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(12)}
Np2 n2 n1 vdd vdd pmos_lvt l=20n nfin=36 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(36)} $ taper of three
Nn2 n2 n1 vss vss nmos_lvt l=20n nfin=36 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(36)}
Np3 clk_out n2 vdd vdd pmos_lvt l=20n nfin=108 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(108)} $ 100 fF tree in under 25 ps, 20 to 80 %
Nn3 clk_out n2 vss vss nmos_lvt l=20n nfin=108 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(108)}
Cw1 n1 vss {cwire}
Cw2 n2 vss {cwire}
.ends clkbuf
