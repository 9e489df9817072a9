* demux12: 1:2 cell of the tree deserialiser in transmission-gate latches
.subckt demux12 d ck q0 q1 vdd vss nf=2

* local clock: 2*nf fins drive 5*nf + 5 fins of clocked devices on each phase
Nc1p ckn ck  vdd vdd pmos_lvt nfin={2*nf}   $ the pin's only load
Nc1n ckn ck  vss vss nmos_lvt nfin={2*nf}
Nc2p ckp ckn vdd vdd pmos_lvt nfin={2*nf}
Nc2n ckp ckn vss vss nmos_lvt nfin={2*nf}

* la: path 1, master of the rising-edge flop (open while ck=0)
Nlatn sa ckn d vss nmos_lvt nfin={nf}   $ forward pass gate: nf sets the stage's speed
Nlatp sa ckp d vdd pmos_lvt nfin={nf}
Nlafp fa sa vdd vdd pmos_lvt nfin={nf}   $ storage inverter, drives the next pass gate
Nlafn fa sa vss vss nmos_lvt nfin={nf}
Nlakp1 lapk fa vdd vdd pmos_lvt nfin=1   $ keeper: holds against leakage only
Nlakp2 sa ckn lapk vdd pmos_lvt nfin=1
Nlakn2 sa ckp lank vss nmos_lvt nfin=1
Nlakn1 lank fa vss vss nmos_lvt nfin=1

* lb: path 1, slave (open while ck=1), q1 = d sampled at ck rising
Nlbtn sb ckp fa vss nmos_lvt nfin={nf}   $ pass gate, as la's
Nlbtp sb ckn fa vdd pmos_lvt nfin={nf}
Nlbfp q1 sb vdd vdd pmos_lvt nfin={nf}   $ output inverter, as le's
Nlbfn q1 sb vss vss nmos_lvt nfin={nf}
Nlbkp1 lbpk q1 vdd vdd pmos_lvt nfin=1   $ keeper, as la's
Nlbkp2 sb ckp lbpk vdd pmos_lvt nfin=1
Nlbkn2 sb ckn lbnk vss nmos_lvt nfin=1
Nlbkn1 lbnk q1 vss vss nmos_lvt nfin=1

* lc: path 0, captures d at ck falling (open while ck=1)
Nlctn sc ckp d vss nmos_lvt nfin={nf}   $ pass gate, as la's
Nlctp sc ckn d vdd pmos_lvt nfin={nf}
Nlcfp fc sc vdd vdd pmos_lvt nfin={nf}   $ storage inverter, as la's
Nlcfn fc sc vss vss nmos_lvt nfin={nf}
Nlckp1 lcpk fc vdd vdd pmos_lvt nfin=1   $ keeper, as la's
Nlckp2 sc ckp lcpk vdd pmos_lvt nfin=1
Nlckn2 sc ckn lcnk vss nmos_lvt nfin=1
Nlckn1 lcnk fc vss vss nmos_lvt nfin=1

* ld: path 0, master of the retiming flop (open while ck=0)
* Every other latch inverts once, so ld inverts twice to keep q0 = d. ld has half a period to settle,
* so its second inverter costs no timing, and its loop closes through a pass gate from that inverter.
Nldtn sd ckn fc vss nmos_lvt nfin={nf}   $ pass gate, as la's
Nldtp sd ckp fc vdd pmos_lvt nfin={nf}
Nldmp md sd vdd vdd pmos_lvt nfin=1   $ drives two gates only, with half a period to do it
Nldmn md sd vss vss nmos_lvt nfin=1
Nldfp fd md vdd vdd pmos_lvt nfin={nf}   $ drives le as fa drives lb
Nldfn fd md vss vss nmos_lvt nfin={nf}
Nldkn sd ckp fd vss nmos_lvt nfin=1   $ feedback gate: holds against leakage only
Nldkp sd ckn fd vdd pmos_lvt nfin=1

* le: path 0, slave (open while ck=1), q0 = d sampled at the previous ck falling
Nletn se ckp fd vss nmos_lvt nfin={nf}   $ pass gate, as lb's
Nletp se ckn fd vdd pmos_lvt nfin={nf}
Nlefp q0 se vdd vdd pmos_lvt nfin={nf}   $ output inverter, as lb's
Nlefn q0 se vss vss nmos_lvt nfin={nf}
Nlekp1 lepk q0 vdd vdd pmos_lvt nfin=1   $ keeper, as la's
Nlekp2 se ckp lepk vdd pmos_lvt nfin=1
Nlekn2 se ckn lenk vss nmos_lvt nfin=1
Nlekn1 lenk q0 vss vss nmos_lvt nfin=1

* wire load
Cw1 ckn vss {cwire}
Cw2 ckp vss {cwire}
Cw3 sa vss {cwire}
Cw4 fa vss {cwire}
Cw5 lapk vss {cwire}
Cw6 lank vss {cwire}
Cw7 sb vss {cwire}
Cw8 lbpk vss {cwire}
Cw9 lbnk vss {cwire}
Cw10 sc vss {cwire}
Cw11 fc vss {cwire}
Cw12 lcpk vss {cwire}
Cw13 lcnk vss {cwire}
Cw14 sd vss {cwire}
Cw15 md vss {cwire}
Cw16 fd vss {cwire}
Cw17 se vss {cwire}
Cw18 lepk vss {cwire}
Cw19 lenk vss {cwire}
Cw20 q0 vss {cwire}
Cw21 q1 vss {cwire}
.ends demux12
