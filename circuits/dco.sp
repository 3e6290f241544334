.subckt dco vdd vss en coarse0 coarse1 coarse2 coarse3 coarse4 medium0 medium1 medium2 medium3
+ medium4 medium5 medium6 medium7 medium8 medium9 medium10 medium11 medium12 medium13 medium14
+ medium15 medium16 medium17 medium18 medium19 medium20 medium21 medium22 medium23 medium24 medium25
+ medium26 medium27 medium28 medium29 medium30 medium31 medium32 medium33 medium34 medium35 medium36
+ medium37 medium38 medium39 medium40 medium41 medium42 medium43 medium44 medium45 medium46 medium47
+ medium48 medium49 medium50 medium51 medium52 medium53 medium54 medium55 medium56 medium57 medium58
+ medium59 medium60 medium61 medium62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23
+ fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31 ckv_a ckv_b ckv_c

* ring, stage a is a nand so that en low parks it at a=1 b=0 c=1
Npa a c vdd vdd pmos_lvt l=40n nfin=48 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(48)} $ twice minimum length for flicker, width sets ring power
Npe a en vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ holds a high while stopped
Nna a c sa vss nmos_lvt l=40n nfin=96 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(96)} $ stacked pair doubled to match one 48-fin pull-down
Nne sa en vss vss nmos_lvt l=40n nfin=96 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(96)} $ stop device, cuts the only path to vss
Npb b a vdd vdd pmos_lvt l=40n nfin=48 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(48)} $ as stage a
Nnb b a vss vss nmos_lvt l=40n nfin=48 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(48)} $ as stage a
Npc c b vdd vdd pmos_lvt l=40n nfin=48 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(48)} $ as stage a
Nnc c b vss vss nmos_lvt l=40n nfin=48 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(48)} $ as stage a
Csa sa vss {cwire}
Cwa a vss {cwire}
Cwb b vss {cwire}
Cwc c vss {cwire}

* fixed load
Cfa a vss {27f*cscale} $ puts the top band near 5.5 GHz at the slow corner
Cfb b vss {27f*cscale}
Cfc c vss {27f*cscale}

* coarse bank, bit i split equally over the three nodes
Xc0a a coarse0 vss dco_unit cunit=2.42f fins=5 $ 2.42 fF a unit a node, fins scaled with the cap for 3 ps
Xc0b b coarse0 vss dco_unit cunit=2.42f fins=5
Xc0c c coarse0 vss dco_unit cunit=2.42f fins=5
Xc1a a coarse1 vss dco_unit cunit=4.84f fins=10
Xc1b b coarse1 vss dco_unit cunit=4.84f fins=10
Xc1c c coarse1 vss dco_unit cunit=4.84f fins=10
Xc2a a coarse2 vss dco_unit cunit=9.68f fins=20
Xc2b b coarse2 vss dco_unit cunit=9.68f fins=20
Xc2c c coarse2 vss dco_unit cunit=9.68f fins=20
Xc3a a coarse3 vss dco_unit cunit=19.36f fins=40
Xc3b b coarse3 vss dco_unit cunit=19.36f fins=40
Xc3c c coarse3 vss dco_unit cunit=19.36f fins=40
Xc4a a coarse4 vss dco_unit cunit=38.72f fins=80
Xc4b b coarse4 vss dco_unit cunit=38.72f fins=80
Xc4c c coarse4 vss dco_unit cunit=38.72f fins=80

* medium bank, thermometer, round robin
Xm0 a medium0 vss dco_unit cunit=2.62f fins=5 $ about 14 fine steps, sized so medium and fine track 0 to 100 C at the fast corner
Xm1 b medium1 vss dco_unit cunit=2.62f fins=5
Xm2 c medium2 vss dco_unit cunit=2.62f fins=5
Xm3 a medium3 vss dco_unit cunit=2.62f fins=5
Xm4 b medium4 vss dco_unit cunit=2.62f fins=5
Xm5 c medium5 vss dco_unit cunit=2.62f fins=5
Xm6 a medium6 vss dco_unit cunit=2.62f fins=5
Xm7 b medium7 vss dco_unit cunit=2.62f fins=5
Xm8 c medium8 vss dco_unit cunit=2.62f fins=5
Xm9 a medium9 vss dco_unit cunit=2.62f fins=5
Xm10 b medium10 vss dco_unit cunit=2.62f fins=5
Xm11 c medium11 vss dco_unit cunit=2.62f fins=5
Xm12 a medium12 vss dco_unit cunit=2.62f fins=5
Xm13 b medium13 vss dco_unit cunit=2.62f fins=5
Xm14 c medium14 vss dco_unit cunit=2.62f fins=5
Xm15 a medium15 vss dco_unit cunit=2.62f fins=5
Xm16 b medium16 vss dco_unit cunit=2.62f fins=5
Xm17 c medium17 vss dco_unit cunit=2.62f fins=5
Xm18 a medium18 vss dco_unit cunit=2.62f fins=5
Xm19 b medium19 vss dco_unit cunit=2.62f fins=5
Xm20 c medium20 vss dco_unit cunit=2.62f fins=5
Xm21 a medium21 vss dco_unit cunit=2.62f fins=5
Xm22 b medium22 vss dco_unit cunit=2.62f fins=5
Xm23 c medium23 vss dco_unit cunit=2.62f fins=5
Xm24 a medium24 vss dco_unit cunit=2.62f fins=5
Xm25 b medium25 vss dco_unit cunit=2.62f fins=5
Xm26 c medium26 vss dco_unit cunit=2.62f fins=5
Xm27 a medium27 vss dco_unit cunit=2.62f fins=5
Xm28 b medium28 vss dco_unit cunit=2.62f fins=5
Xm29 c medium29 vss dco_unit cunit=2.62f fins=5
Xm30 a medium30 vss dco_unit cunit=2.62f fins=5
Xm31 b medium31 vss dco_unit cunit=2.62f fins=5
Xm32 c medium32 vss dco_unit cunit=2.62f fins=5
Xm33 a medium33 vss dco_unit cunit=2.62f fins=5
Xm34 b medium34 vss dco_unit cunit=2.62f fins=5
Xm35 c medium35 vss dco_unit cunit=2.62f fins=5
Xm36 a medium36 vss dco_unit cunit=2.62f fins=5
Xm37 b medium37 vss dco_unit cunit=2.62f fins=5
Xm38 c medium38 vss dco_unit cunit=2.62f fins=5
Xm39 a medium39 vss dco_unit cunit=2.62f fins=5
Xm40 b medium40 vss dco_unit cunit=2.62f fins=5
Xm41 c medium41 vss dco_unit cunit=2.62f fins=5
Xm42 a medium42 vss dco_unit cunit=2.62f fins=5
Xm43 b medium43 vss dco_unit cunit=2.62f fins=5
Xm44 c medium44 vss dco_unit cunit=2.62f fins=5
Xm45 a medium45 vss dco_unit cunit=2.62f fins=5
Xm46 b medium46 vss dco_unit cunit=2.62f fins=5
Xm47 c medium47 vss dco_unit cunit=2.62f fins=5
Xm48 a medium48 vss dco_unit cunit=2.62f fins=5
Xm49 b medium49 vss dco_unit cunit=2.62f fins=5
Xm50 c medium50 vss dco_unit cunit=2.62f fins=5
Xm51 a medium51 vss dco_unit cunit=2.62f fins=5
Xm52 b medium52 vss dco_unit cunit=2.62f fins=5
Xm53 c medium53 vss dco_unit cunit=2.62f fins=5
Xm54 a medium54 vss dco_unit cunit=2.62f fins=5
Xm55 b medium55 vss dco_unit cunit=2.62f fins=5
Xm56 c medium56 vss dco_unit cunit=2.62f fins=5
Xm57 a medium57 vss dco_unit cunit=2.62f fins=5
Xm58 b medium58 vss dco_unit cunit=2.62f fins=5
Xm59 c medium59 vss dco_unit cunit=2.62f fins=5
Xm60 a medium60 vss dco_unit cunit=2.62f fins=5
Xm61 b medium61 vss dco_unit cunit=2.62f fins=5
Xm62 c medium62 vss dco_unit cunit=2.62f fins=5

* fine bank, thermometer, round robin
Xf0 a fine0 vss dco_unit cunit=0.267f fins=1 $ in series with the 0.16 fF middle net it switches about 0.17 fF
Xf1 b fine1 vss dco_unit cunit=0.267f fins=1
Xf2 c fine2 vss dco_unit cunit=0.267f fins=1
Xf3 a fine3 vss dco_unit cunit=0.267f fins=1
Xf4 b fine4 vss dco_unit cunit=0.267f fins=1
Xf5 c fine5 vss dco_unit cunit=0.267f fins=1
Xf6 a fine6 vss dco_unit cunit=0.267f fins=1
Xf7 b fine7 vss dco_unit cunit=0.267f fins=1
Xf8 c fine8 vss dco_unit cunit=0.267f fins=1
Xf9 a fine9 vss dco_unit cunit=0.267f fins=1
Xf10 b fine10 vss dco_unit cunit=0.267f fins=1
Xf11 c fine11 vss dco_unit cunit=0.267f fins=1
Xf12 a fine12 vss dco_unit cunit=0.267f fins=1
Xf13 b fine13 vss dco_unit cunit=0.267f fins=1
Xf14 c fine14 vss dco_unit cunit=0.267f fins=1
Xf15 a fine15 vss dco_unit cunit=0.267f fins=1
Xf16 b fine16 vss dco_unit cunit=0.267f fins=1
Xf17 c fine17 vss dco_unit cunit=0.267f fins=1
Xf18 a fine18 vss dco_unit cunit=0.267f fins=1
Xf19 b fine19 vss dco_unit cunit=0.267f fins=1
Xf20 c fine20 vss dco_unit cunit=0.267f fins=1
Xf21 a fine21 vss dco_unit cunit=0.267f fins=1
Xf22 b fine22 vss dco_unit cunit=0.267f fins=1
Xf23 c fine23 vss dco_unit cunit=0.267f fins=1
Xf24 a fine24 vss dco_unit cunit=0.267f fins=1
Xf25 b fine25 vss dco_unit cunit=0.267f fins=1
Xf26 c fine26 vss dco_unit cunit=0.267f fins=1
Xf27 a fine27 vss dco_unit cunit=0.267f fins=1
Xf28 b fine28 vss dco_unit cunit=0.267f fins=1
Xf29 c fine29 vss dco_unit cunit=0.267f fins=1
Xf30 a fine30 vss dco_unit cunit=0.267f fins=1
Xf31 b fine31 vss dco_unit cunit=0.267f fins=1

* node buffers, one per node so the ring sees equal loads
Nbpa ckv_a a vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)} $ light next to the 48-fin ring stages
Nbna ckv_a a vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nbpb ob b vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nbnb ob b vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nbpc oc c vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nbnc oc c vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Cwob ob vss {cwire}
Cwoc oc vss {cwire}

* split for the tdc, counter and retimer
Nspb ckv_b ob vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ drives the tdc line input
Nsnb ckv_b ob vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}
Nspc ckv_c ob vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ equal to ckv_b so the two edges line up
Nsnc ckv_c ob vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}

* dummy split on node c, matching the load on the other buffers
Ndp1 d1 oc vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}
Ndn1 d1 oc vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}
Ndp2 d2 oc vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}
Ndn2 d2 oc vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}
Cwd1 d1 vss {cwire}
Cwd2 d2 vss {cwire}
.ends dco

* an off unit's middle net floats, held only by cwire and the switch
.subckt dco_unit node bit vss cunit=1f fins=1
Cunit node mid {cunit*cscale}
Cmid mid vss {cwire}
Nsw mid bit vss vss nmos_rvt l=20n nfin={fins} delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(fins)} $ rvt for low leakage on the floating net
.ends dco_unit
