* div2: static CMOS divide-by-two, toggles on ck rising; rstb=0 parks it at q=0.
*
* ck ckb : complementary CMOS clock pair (ckb = not ck); a master-slave toggle flop of C2MOS latches.
*          C2MOS clocked gates are race-free under the ck/ckb overlap of a one-gate skew (only the
*          pull-downs or only the pull-ups of master and slave conduct together), so the next stage
*          may take this stage's q/qb directly as its ck/ckb.
* q qb   : outputs, q = not qb; both toggle about 2 gate delays after ck rises (qb about one
*          inverter ahead of q). Chain use: stage 1 ck=CKIb, ckb=CKI; stage n+1 ck=q(n), ckb=qb(n).
* rstb   : active-low reset, static CMOS. rstb=0 forces mn=1 (both master gates are NANDs with
*          rstb), hence sb=0, qbi=1, q=0, qb=1 with the clock running or stopped in either state.
*          On release the master already holds "next q = 1", so q rises on the first ck rising edge
*          that follows a ck-low phase after the release (all four chained stages rise together on
*          that edge of stage 1's clock: the divided clocks restart in a known phase).
*
* Loop (3 inversions): qbi -> [master clocked NAND, ck low] -> mn -> [slave clocked inverter,
* ck high] -> sb -> [NAND with rstb] -> qbi.  Keepers make both latches static.
*
* Sizes: lvt devices. The forward path (clocked NAND, slave clocked inverter, NAND) has 2 fins a
* device: at slow_hot ck->q is 29-38 ps and ck->qb 20-23 ps, and stage 1 still divides 16 GHz
* (twice the 8 GHz it sees); more fins would only add CKI/CKIb load and power. Keepers are 1 fin
* (they hold against leakage and must not slow the forward gates). The output inverters have 3 fins:
* each drives the next stage's ck or ckb pin (4 gates, about 0.25 fF) and a clock buffer's input.
* rstb must rise at least 30 ps before a ck rising edge for that edge to give the first q rise
* (20 ps is too late and the next edge gives it), at slow_hot and slow_cold.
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
.ends div2
