.subckt saff_dither vdd vss fref_in fref_dly d0 d1 d2 d3 d4 d5 d6 d7 d8

* three stages in series
Xs0 vdd vss fref_in s0 d0 d1 d2 dither_stage
Xs1 vdd vss s0 s1 d3 d4 d5 dither_stage
Xs2 vdd vss s1 s2 d6 d7 d8 dither_stage

* output buffer
Nop1 ob s2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ same as a stage input, so the last stage sees the load of the others
Non1 ob s2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nop2 fref_dly ob vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ as frefi's driver, fanout near 3 into the 20-fin clock gate input
Non2 fref_dly ob vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}

* wire
Cs0 s0 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cob ob vss {cwire}
.ends saff_dither

* The switched load sits on a node that is low while the reference is low and rises on the
* sampling edge, so an off unit's floating net is pushed up on that edge and its switch stays off.
.subckt dither_stage vdd vss in out b0 b1 b2

* delay node
Npa mid in vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ a tdc line stage, so the fixed part follows the tap delay
Nna mid in vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Npb out mid vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ its pull-up charges the switched load on the sampling edge
Nnb out mid vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}

* bit drivers, fins follow the bit weight
Npi0 n0 b0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ local buffer, so the logic's wire carries no load current
Nni0 n0 b0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Npc0 c0 n0 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ one fin a unit holds c0 against the varactor's channel charge
Nnc0 c0 n0 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Npi1 n1 b1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nni1 n1 b1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Npc1 c1 n1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nnc1 c1 n1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Npi2 n2 b2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nni2 n2 b2 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Npc2 c2 n2 vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}
Nnc2 c2 n2 vss vss nmos_lvt l=20n nfin=4 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(4)}

* switched load, 1, 2 and 4 equal units so the levels stay even
Xu0 out c0 vdd vss dither_unit
Xu1a out c1 vdd vss dither_unit
Xu1b out c1 vdd vss dither_unit
Xu2a out c2 vdd vss dither_unit
Xu2b out c2 vdd vss dither_unit
Xu2c out c2 vdd vss dither_unit
Xu2d out c2 vdd vss dither_unit

* wire
Cmid mid vss {cwire}
Cout out vss {cwire}
Cn0 n0 vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cc0 c0 vss {cwire}
Cc1 c1 vss {cwire}
Cc2 c2 vss {cwire}
.ends dither_stage

* A unit is a varactor and a switched capacitor on one control. Against the tap delay the
* varactor's share shrinks from fast to slow and the capacitor's grows, and in this mix a stage
* stays within 6 % of one tdc step at every corner and at 0 and 100 C.
.subckt dither_unit node ctl vdd vss
Nvar ctl node ctl vdd pmos_lvt l=20n nfin=3 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(3)} $ inverted while node is low and ctl is high; with the capacitor about 1/8 of a step
Cunit node top {0.11f*cscale} $ its ratio to the varactor sets the tracking, chosen over the corners and 0 and 100 C
Ntop top ctl vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ rvt for low leakage on the floating net, as in the dco units
Ctop top vss {cwire}
.ends dither_unit
