.subckt saff vdd vss clk d db q

* sense amplifier
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ carries the input pair and both bleeds
Nind xp d tail vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ 20 mV pair sigma, about 0.2 ps at the tap crossing slope
Nindb xn db tail vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nlatn1 sb rb xp vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ two fins resolve within 70 ps at the slow corner
Nlatn2 rb sb xn vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nlatp1 sb rb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ matches the nmos, so sb and rb regenerate evenly
Nlatp2 rb sb vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Npre1 sb clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ precharge has half a reference period, one fin is ample
Npre2 rb clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Npre3 xp clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ precharging xp and xn too clears the last decision
Npre4 xn clk vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}

* low common-mode path
* A falling tap crosses the next, rising tap near 0.13 V, where the nmos pair is off. The
* bleeds discharge xp and xn and the pmos pair steers them. Without this path those saffs
* decide 0.75 of a step late and the tdc bins pair up.
Nbleedp xp vdd tail vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ set on the tdc sweep: low and high crossings within 0.2 step
Nbleedn xn vdd tail vss nmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)}
Npind xp d phead vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ a wider or rvt pmos pair widened the gap on the sweep
Npindb xn db phead vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}

* The pmos pair would feed about 40 uA into the bleeds for as long as clk is high, so its
* header opens once sb or rb has fallen.
Nhead phead done vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ twice the pair's width, little drop while deciding
Ndp1 done sb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum nand, a light load on sb and rb
Ndp2 done rb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Ndn1 done sb dmid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Ndn2 dmid rb vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}

* sr latch, holds q while sb and rb are precharged
Nsp1 qi sb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum nand gates, a light load on sb and rb
Nsp2 qi qib vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nsn1 qi sb smid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nsn2 smid qib vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nrp1 qib rb vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nrp2 qib qi vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nrn1 qib rb rmid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nrn2 rmid qi vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}

* output
Nop q qib vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ two fins drive the logic input and its wire
Non q qib vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}

* wire
Ctail tail vss {cwire}
Cxp xp vss {cwire}
Cxn xn vss {cwire}
Csb sb vss {cwire}
Crb rb vss {cwire}
Cqi qi vss {cwire}
Cqib qib vss {cwire}
Csmid smid vss {cwire}
Crmid rmid vss {cwire}
Cphead phead vss {cwire}
Cdone done vss {cwire}
Cdmid dmid vss {cwire}
.ends saff
