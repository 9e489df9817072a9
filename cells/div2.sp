* div2: static CMOS divide-by-two on ck rising
.subckt div2 ck ckb q qb rstb vdd vss
* --- master: clocked NAND(qbi, rstb), enabled while ck=0 (pmos gate ck, nmos gate ckb)
Nm1p  mpa  qbi  vdd  vdd pmos_lvt nfin=2   $ parallel pull-up on qbi: forward path
Nm2p  mpa  rstb vdd  vdd pmos_lvt nfin=1   $ parallel pull-up on rstb: only for reset, no speed need
Nm3p  mn   ck   mpa  vdd pmos_lvt nfin=2   $ clock device next to the output: fast ck-to-mn
Nm3n  mn   ckb  mna  vss nmos_lvt nfin=2   $ clock device next to the output
Nm1n  mna  qbi  mnb  vss nmos_lvt nfin=2   $ forward path, 3-high stack with rstb below
Nm2n  mnb  rstb vss  vss nmos_lvt nfin=2   $ stays on in operation: sized as the stack
* --- master storage inverter and keeper: clocked NAND(m, rstb), enabled while ck=1
Nmip  m    mn   vdd  vdd pmos_lvt nfin=1   $ m only feeds the keeper: minimum
Nmin  m    mn   vss  vss nmos_lvt nfin=1
Nk1p  mkp  m    vdd  vdd pmos_lvt nfin=1   $ keeper: holds mn while ck=1, minimum
Nk2p  mkp  rstb vdd  vdd pmos_lvt nfin=1   $ forces mn=1 during reset while ck=1
Nk3p  mn   ckb  mkp  vdd pmos_lvt nfin=1
Nk3n  mn   ck   mkn  vss nmos_lvt nfin=1
Nk1n  mkn  m    mkm  vss nmos_lvt nfin=1
Nk2n  mkm  rstb vss  vss nmos_lvt nfin=1
* --- slave: clocked inverter from mn, enabled while ck=1 (pmos gate ckb, nmos gate ck)
Ns1p  spa  mn   vdd  vdd pmos_lvt nfin=2   $ forward path
Ns2p  sb   ckb  spa  vdd pmos_lvt nfin=2
Ns2n  sb   ck   sna  vss nmos_lvt nfin=2
Ns1n  sna  mn   vss  vss nmos_lvt nfin=2
* --- qbi = NAND(sb, rstb): the slave's second node; rstb=0 forces qbi=1
Nx1p  qbi  sb   vdd  vdd pmos_lvt nfin=2   $ forward path
Nx2p  qbi  rstb vdd  vdd pmos_lvt nfin=1   $ reset only
Nx1n  qbi  sb   xna  vss nmos_lvt nfin=2   $ forward path, 2-high stack
Nx2n  xna  rstb vss  vss nmos_lvt nfin=2
* --- slave keeper: clocked inverter from qbi, enabled while ck=0
Nt1p  tpa  qbi  vdd  vdd pmos_lvt nfin=1   $ keeper: minimum
Nt2p  sb   ck   tpa  vdd pmos_lvt nfin=1
Nt2n  sb   ckb  tna  vss nmos_lvt nfin=1
Nt1n  tna  qbi  vss  vss nmos_lvt nfin=1
* --- reset of sb: sb=0 with rstb=0 even when ck=ckb=0, where slave and keeper both let go
Nrip  rst  rstb vdd  vdd pmos_lvt nfin=1   $ rstb inverter, static line
Nrin  rst  rstb vss  vss nmos_lvt nfin=1
Nrs   sb   rst  vss  vss nmos_lvt nfin=1   $ minimum: one junction on sb
* --- outputs: q = not qbi, qb = not sb; 3 fins to drive the next stage's clock pins
Noqp  q    qbi  vdd  vdd pmos_lvt nfin=3
Noqn  q    qbi  vss  vss nmos_lvt nfin=3
Nobp  qb   sb   vdd  vdd pmos_lvt nfin=3
Nobn  qb   sb   vss  vss nmos_lvt nfin=3
* --- wire load on every internal net and output
Cw1  mn   vss {cwire}
Cw2  m    vss {cwire}
Cw3  sb   vss {cwire}
Cw4  qbi  vss {cwire}
Cw5  mpa  vss {cwire}
Cw6  mna  vss {cwire}
Cw7  mnb  vss {cwire}
Cw8  mkp  vss {cwire}
Cw9  mkn  vss {cwire}
Cw10 mkm  vss {cwire}
Cw11 spa  vss {cwire}
Cw12 sna  vss {cwire}
Cw13 xna  vss {cwire}
Cw14 tpa  vss {cwire}
Cw15 tna  vss {cwire}
Cw16 q    vss {cwire}
Cw17 qb   vss {cwire}
Cw18 rst  vss {cwire}
.ends div2
