* demux12: 1:2 cell of the tree deserialiser in static C2MOS
.subckt demux12 d ck q0 q1 vdd vss nf=2
* --- local clock: 2*nf fins drive 5*nf + 5 fins of clocked devices on each phase
Nc1p ckn ck  vdd vdd pmos_lvt nfin={2*nf}   $ the pin's only load
Nc1n ckn ck  vss vss nmos_lvt nfin={2*nf}
Nc2p ckp ckn vdd vdd pmos_lvt nfin={2*nf}
Nc2n ckp ckn vss vss nmos_lvt nfin={2*nf}
* --- la: path 1, master of the rising-edge flop (transparent while ck=0)
Nlaip1 lapi d vdd vdd pmos_lvt nfin={nf}   $ forward clocked inverter, data device
Nlaip2 sa ckp lapi vdd pmos_lvt nfin={nf}   $ clock device next to the storage node
Nlain2 sa ckn lani vss nmos_lvt nfin={nf}
Nlain1 lani d vss vss nmos_lvt nfin={nf}
Nlafp fa sa vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next latch
Nlafn fa sa vss vss nmos_lvt nfin={nf}
Nlakp1 lapk fa vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nlakp2 sa ckn lapk vdd pmos_lvt nfin=1
Nlakn2 sa ckp lank vss nmos_lvt nfin=1
Nlakn1 lank fa vss vss nmos_lvt nfin=1
* --- lb: path 1, slave (transparent while ck=1): q1 = d sampled at ck rising
Nlbip1 lbpi fa vdd vdd pmos_lvt nfin={nf}   $ forward clocked inverter, data device
Nlbip2 sb ckn lbpi vdd pmos_lvt nfin={nf}   $ clock device next to the storage node
Nlbin2 sb ckp lbni vss nmos_lvt nfin={nf}
Nlbin1 lbni fa vss vss nmos_lvt nfin={nf}
Nlbfp q1 sb vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next latch
Nlbfn q1 sb vss vss nmos_lvt nfin={nf}
Nlbkp1 lbpk q1 vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nlbkp2 sb ckp lbpk vdd pmos_lvt nfin=1
Nlbkn2 sb ckn lbnk vss nmos_lvt nfin=1
Nlbkn1 lbnk q1 vss vss nmos_lvt nfin=1
* --- lc: path 0, latch that captures d at ck falling (transparent while ck=1)
Nlcip1 lcpi d vdd vdd pmos_lvt nfin={nf}   $ forward clocked inverter, data device
Nlcip2 sc ckn lcpi vdd pmos_lvt nfin={nf}   $ clock device next to the storage node
Nlcin2 sc ckp lcni vss nmos_lvt nfin={nf}
Nlcin1 lcni d vss vss nmos_lvt nfin={nf}
Nlcfp fc sc vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next latch
Nlcfn fc sc vss vss nmos_lvt nfin={nf}
Nlckp1 lcpk fc vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nlckp2 sc ckp lcpk vdd pmos_lvt nfin=1
Nlckn2 sc ckn lcnk vss nmos_lvt nfin=1
Nlckn1 lcnk fc vss vss nmos_lvt nfin=1
* --- ld: path 0, master of the retiming flop (transparent while ck=0)
Nldip1 ldpi fc vdd vdd pmos_lvt nfin={nf}   $ forward clocked inverter, data device
Nldip2 sd ckp ldpi vdd pmos_lvt nfin={nf}   $ clock device next to the storage node
Nldin2 sd ckn ldni vss nmos_lvt nfin={nf}
Nldin1 ldni fc vss vss nmos_lvt nfin={nf}
Nldfp fd sd vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next latch
Nldfn fd sd vss vss nmos_lvt nfin={nf}
Nldkp1 ldpk fd vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nldkp2 sd ckn ldpk vdd pmos_lvt nfin=1
Nldkn2 sd ckp ldnk vss nmos_lvt nfin=1
Nldkn1 ldnk fd vss vss nmos_lvt nfin=1
* --- le: path 0, slave (transparent while ck=1): q0 = d sampled at the previous ck falling
Nleip1 lepi fd vdd vdd pmos_lvt nfin={nf}   $ forward clocked inverter, data device
Nleip2 se ckn lepi vdd pmos_lvt nfin={nf}   $ clock device next to the storage node
Nlein2 se ckp leni vss nmos_lvt nfin={nf}
Nlein1 leni fd vss vss nmos_lvt nfin={nf}
Nlefp q0 se vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next latch
Nlefn q0 se vss vss nmos_lvt nfin={nf}
Nlekp1 lepk q0 vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nlekp2 se ckp lepk vdd pmos_lvt nfin=1
Nlekn2 se ckn lenk vss nmos_lvt nfin=1
Nlekn1 lenk q0 vss vss nmos_lvt nfin=1

* --- wire load on every internal net and output
Cw1 ckn vss {cwire}
Cw2 ckp vss {cwire}
Cw3 lapi vss {cwire}
Cw4 lani vss {cwire}
Cw5 lapk vss {cwire}
Cw6 lank vss {cwire}
Cw7 lbpi vss {cwire}
Cw8 lbni vss {cwire}
Cw9 lbpk vss {cwire}
Cw10 lbnk vss {cwire}
Cw11 lcpi vss {cwire}
Cw12 lcni vss {cwire}
Cw13 lcpk vss {cwire}
Cw14 lcnk vss {cwire}
Cw15 ldpi vss {cwire}
Cw16 ldni vss {cwire}
Cw17 ldpk vss {cwire}
Cw18 ldnk vss {cwire}
Cw19 lepi vss {cwire}
Cw20 leni vss {cwire}
Cw21 lepk vss {cwire}
Cw22 lenk vss {cwire}
Cw23 sa vss {cwire}
Cw24 fa vss {cwire}
Cw25 sb vss {cwire}
Cw26 sc vss {cwire}
Cw27 fc vss {cwire}
Cw28 sd vss {cwire}
Cw29 fd vss {cwire}
Cw30 se vss {cwire}
Cw31 q0 vss {cwire}
Cw32 q1 vss {cwire}
.ends demux12
