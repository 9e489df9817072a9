* demux12: the 1:2 cell of the tree deserialiser: two flip-flops and a latch (after the 1:2
* demultiplexer of "A Low Power 2.5 Gbps 1:32 Deserializer in SiGe BiCMOS Technology", Tobajas et al.,
* Section IV.A, Fig. 7), in static C2MOS.
*
* d   : serial input, CMOS, one bit every half period of ck.
* ck  : CMOS clock; both edges capture d. The pin sees one inverter (2*nf fins a side).
* q1  : d sampled at ck rising, through a rising-edge flop (latches la, lb): the LATER bit.
* q0  : d sampled at the previous ck falling, through a latch (lc) and a rising-edge flop (ld, le):
*       the EARLIER bit. q0 and q1 change together, one C2MOS stage plus one inverter after ck rises
*       (matched paths: lb and le have the same structure and load).
*       In time order, a stream d = ..., b(2k), b(2k+1), ... leaves as q0 = b(2k), q1 = b(2k+1).
*
* Size parameter nf (fins of every forward device): one cell name serves both stages of the tree,
* each sized to its rate (per-stage scaling, the same paper, Section IV.E):
*   nf=2 for the four 4 GHz cells (8 Gb/s in), nf=1 for the eight 2 GHz cells (4 Gb/s in).
* Keepers are 1 fin at both sizes: they only hold the latch through the opaque phase.
* At nf=1 the cell's own setup need at slow_hot is 21 ps (rising) / 28 ps (falling capture) against
* about 120 ps of distance in the 4 GHz -> 2 GHz handoff; nf=2 needs 13 / 16 ps against the 76-78 ps
* of the align -> 4 GHz handoff; the hold need is negative at both sizes (demux_aperture bench).
*
* Bit order through the tree of the lane (align streams a0..a3 at 8 Gb/s, index n = CKI cycle):
*   first stage  A(k)   = demux12 nf=2, d = a(k),     ck = 4 GHz clock (div2 #1 qb, buffered)
*   second stage B(k,p) = demux12 nf=1, d = A(k).q(p), ck = 2 GHz clock (div2 #2 qb, buffered)
*   A(k).q0 = a(k)[2m],      A(k).q1 = a(k)[2m+1]
*   B(k,0).q0 = a(k)[4j],    B(k,1).q0 = a(k)[4j+1],  B(k,0).q1 = a(k)[4j+2],  B(k,1).q1 = a(k)[4j+3]
*   so in each 2 GHz cycle j the four outputs of stream k, read B(k,0).q0, B(k,1).q0, B(k,0).q1,
*   B(k,1).q1, are four consecutive bits of a(k), earliest first; with a0 = D0 and a2 = D1 the data
*   word of the cycle is a0[4j], a2[4j], a0[4j+1], a2[4j+1], ..., a2[4j+3] (16 Gb/s order).
*   The cycle boundary (which n is 4j) is set by the dividers' restart phase after rstb. The order is
*   checked bit for bit, at every corner, by benches/blocks/demux_tree.py.
*
* Clocks: ckn = not ck, ckp = not ckn, made here so the pin load is one small inverter. A latch
* "transparent while ck=1" has its forward clocked inverter on (ckp nmos, ckn pmos) and keeper on
* (ckn nmos, ckp pmos) swapped; the one-inverter skew between ckn and ckp is the overlap that C2MOS
* tolerates (only pull-downs, or only pull-ups, of two cascaded stages conduct during it).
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
