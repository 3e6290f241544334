.subckt refbuf vdd vss fref ref_en fref_b fref_tdc frefi fref_dly

* input
Nip0 frefn fref vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ light load for the reference source
Nin0 frefn fref vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nip1 frefi frefn vdd vdd pmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)} $ as characterised ahead of the saff clock dither's first stage
Nin1 frefi frefn vss vss nmos_lvt l=20n nfin=6 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(6)}

* enable latch, transparent while fref_dly is low, so ref_en never cuts a clock pulse short.
* It is clocked after the dither, because fref falls up to 101 ps ahead of fref_dly and a latch
* opened by fref would let a new ref_en through while the gate's input is still high.
Ndp dlyn fref_dly vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum, drives the latch's two clock gates only
Ndn dlyn fref_dly vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nlp1 lp ref_en vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ minimum, ref_en is not timed
Nlp2 enx fref_dly lp vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nln2 enx dlyn ln vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nln1 ln ref_en vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nkp1 kp enl vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ keeper, on while fref_dly is high
Nkp2 enx dlyn kp vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nkn2 enx fref_dly kn vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nkn1 kn enl vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nep enl enx vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nen enl enx vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}

* tdc clock gate, from the saff clock dither's output
Ngp1 gaten fref_dly vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(8)} $ fanout of about 4 into the clock driver
Ngp2 gaten enl vdd vdd pmos_lvt l=20n nfin=8 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(8)}
Ngn1 gaten fref_dly gmid vss nmos_lvt l=20n nfin=12 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(12)} $ stacked pair, wider to match the pmos
Ngn2 gmid enl vss vss nmos_lvt l=20n nfin=12 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(12)}
Ntp fref_tdc gaten vdd vdd pmos_lvt l=20n nfin=32 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(32)} $ 32 saff clocks, 256 fins, edges of 7 to 12 ps
Ntn fref_tdc gaten vss vss nmos_lvt l=20n nfin=32 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(32)}

* retimer branch, taken from frefi so that fref_b does not move with the dither levels. Its
* delay puts the retimer's decision about 1.0 to 1.8 tdc steps before the level-0 saff clock
* edge, near the instant whose ring level saff 0 reads, so the held count and the first saff
* agree on every ring edge and the window keeps over 60 ps each side at fcw 16 to 20.
Nbp1 bufn frefi vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ fref_b falling edge is not timed
Nbp2 bufn vdd vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ open input, the frefi load that the dither bench copies
Nbn1 bufn frefi bmid vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ one-fin stack slows the timed fref_b rising edge, part of the branch delay
Nbn2 bmid vdd vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdp1a bd1p bufn vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ stacked one-fin inverter, about 19 ps at slow and 12 ps at fast
Nbdp1b bd1 bufn bd1p vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdn1a bd1 bufn bd1n vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdn1b bd1n bufn vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdlp1 bdl1 bd1 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ dummy gate load, so the delay scales with the tdc step
Nbdln1 bdl1 bd1 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nbdp2a bd2p bd1 vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)} $ second stacked inverter, same sizes
Nbdp2b bd2 bd1 bd2p vdd pmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdn2a bd2 bd1 bd2n vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdn2b bd2n bd1 vss vss nmos_lvt l=20n nfin=1 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(1)}
Nbdlp2 bdl2 bd2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ dummy gate load
Nbdln2 bdl2 bd2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}
Nfp fref_b bd2 vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)} $ fanout near 2 into the retimer inputs
Nfn fref_b bd2 vss vss nmos_lvt l=20n nfin=2 delvtrand={mismatch_vt*agauss(0,1,1)/sqrt(2)}

* wire
Cfrefn frefn vss {cwire}
Cfrefi frefi vss {cwire}
Cdlyn dlyn vss {cwire}
Clp lp vss {cwire}
Cln ln vss {cwire}
Ckp kp vss {cwire}
Ckn kn vss {cwire}
Cenx enx vss {cwire}
Cenl enl vss {cwire}
Cgaten gaten vss {cwire}
Cgmid gmid vss {cwire}
Cbufn bufn vss {cwire}
Cbmid bmid vss {cwire}
Cbd1 bd1 vss {cwire}
Cbd1p bd1p vss {cwire}
Cbd1n bd1n vss {cwire}
Cbdl1 bdl1 vss {cwire}
Cbd2 bd2 vss {cwire}
Cbd2p bd2p vss {cwire}
Cbd2n bd2n vss {cwire}
Cbdl2 bdl2 vss {cwire}
.ends refbuf
