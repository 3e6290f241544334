.subckt refbuf vdd vss fref ref_en fref_b fref_tdc

* input
Nip0 frefn fref vdd vdd pmos_lvt l=20n nfin=2 $ light load for the reference source
Nin0 frefn fref vss vss nmos_lvt l=20n nfin=2
Nip1 frefi frefn vdd vdd pmos_lvt l=20n nfin=6 $ fanout near 3 into both nand gates
Nin1 frefi frefn vss vss nmos_lvt l=20n nfin=6

* enable latch, transparent while fref is low, so ref_en never cuts a clock pulse short
Nlp1 lp ref_en vdd vdd pmos_lvt l=20n nfin=1 $ minimum, ref_en is not timed
Nlp2 enx fref lp vdd pmos_lvt l=20n nfin=1
Nln2 enx frefn ln vss nmos_lvt l=20n nfin=1
Nln1 ln ref_en vss vss nmos_lvt l=20n nfin=1
Nkp1 kp enl vdd vdd pmos_lvt l=20n nfin=1 $ keeper, on while fref is high
Nkp2 enx frefn kp vdd pmos_lvt l=20n nfin=1
Nkn2 enx fref kn vss nmos_lvt l=20n nfin=1
Nkn1 kn enl vss vss nmos_lvt l=20n nfin=1
Nep enl enx vdd vdd pmos_lvt l=20n nfin=1
Nen enl enx vss vss nmos_lvt l=20n nfin=1

* tdc clock gate
Ngp1 gaten frefi vdd vdd pmos_lvt l=20n nfin=8 $ fanout of about 4 into the clock driver
Ngp2 gaten enl vdd vdd pmos_lvt l=20n nfin=8
Ngn1 gaten frefi gmid vss nmos_lvt l=20n nfin=12 $ stacked pair, wider to match the pmos
Ngn2 gmid enl vss vss nmos_lvt l=20n nfin=12
Ntp fref_tdc gaten vdd vdd pmos_lvt l=20n nfin=32 $ 32 saff clocks, 256 fins, edges of 7 to 12 ps
Ntn fref_tdc gaten vss vss nmos_lvt l=20n nfin=32

* retimer branch, a nand tied open so its edge leaves with the tdc clock
Nbp1 bufn frefi vdd vdd pmos_lvt l=20n nfin=1 $ fref_b falling edge is not timed
Nbp2 bufn vdd vdd vdd pmos_lvt l=20n nfin=1 $ open input, matches the gate's load and stack
Nbn1 bufn frefi bmid vss nmos_lvt l=20n nfin=1 $ one-fin stack slows the fref_b rising edge to meet fref_tdc
Nbn2 bmid vdd vss vss nmos_lvt l=20n nfin=1
Nfp fref_b bufn vdd vdd pmos_lvt l=20n nfin=2 $ fanout near 2 into the retimer inputs
Nfn fref_b bufn vss vss nmos_lvt l=20n nfin=2

* wire
Cfrefn frefn vss {cwire}
Cfrefi frefi vss {cwire}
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
.ends refbuf
