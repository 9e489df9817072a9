* c2mos: CML to CMOS converter for the 8 GHz clocks
.subckt c2mos inp inn out outb pd vdd vss
Npdbp pdb pd vdd vdd pmos_lvt nfin=1          $ pd inverter, static line
Npdbn pdb pd vss vss nmos_lvt nfin=1
Cw_pdb pdb vss {cwire}
* ---- bias: replica of the stage-1 inverter at its own trip point ----------------------------
Nrp vm vm vdd vdd pmos_lvt nfin=1             $ half of a stage-1 inverter: same ratio, same Vm
Nrn vm vm ft vss nmos_lvt nfin=1
Cvm vm vss {20f*cap_scale}                    $ quiet bias: the two chains' leaks cancel here
Cw_vm vm vss {cwire}
* ---- stage 1: AC coupling onto the replica's trip point -------------------------------------
Cca inp a {10f*cap_scale}                     $ 10 fF against ~0.5 fF at a: 95 % of the swing
Ccb inn b {10f*cap_scale}
Rba vm a {20k*res_scale}                      $ R x Cc = 0.2 ns: settles in ~1 ns; 0.5 % loss at 8 GHz
Rbb vm b {20k*res_scale}
N1ap a1 a vdd vdd pmos_lvt nfin=2             $ ~10 uA standing at Vm, gain ~6 into stage 2
N1an a1 a ft vss nmos_lvt nfin=2
N1bp b1 b vdd vdd pmos_lvt nfin=2
N1bn b1 b ft vss nmos_lvt nfin=2
Nft ft pdb vss vss nmos_lvt nfin=8            $ shared footer (pd): ~2x the stage-1 nmos total
N1au a1 pdb vdd vdd pmos_lvt nfin=1           $ pd: park stage-1 outputs at vdd
N1bu b1 pdb vdd vdd pmos_lvt nfin=1
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_ft ft vss {cwire}
* ---- stage 2: to the rails, cross-coupled --------------------------------------------------
N2ap a2 a1 vdd vdd pmos_lvt nfin=2
N2an a2 a1 vss vss nmos_lvt nfin=2
N2bp b2 b1 vdd vdd pmos_lvt nfin=2
N2bn b2 b1 vss vss nmos_lvt nfin=2
Nx2ap a2 b2 hx vdd pmos_lvt nfin=1            $ weak cross-couple (half the driver): aligns the
Nx2an a2 b2 vss vss nmos_lvt nfin=1           $ two crossings without latching
Nx2bp b2 a2 hx vdd pmos_lvt nfin=1
Nx2bn b2 a2 vss vss nmos_lvt nfin=1
Nhx hx pd vdd vdd pmos_lvt nfin=4             $ pd: a2 = b2 = 0, so the cross pull-ups would fight
Cw_hx hx vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
* ---- stage 3 ------------------------------------------------------------------------------
N3ap a3 a2 vdd vdd pmos_lvt nfin=2
N3an a3 a2 vss vss nmos_lvt nfin=2
N3bp b3 b2 vdd vdd pmos_lvt nfin=2
N3bn b3 b2 vss vss nmos_lvt nfin=2
Nx3ap a3 b3 vdd vdd pmos_lvt nfin=1
Nx3an a3 b3 fx vss nmos_lvt nfin=1
Nx3bp b3 a3 vdd vdd pmos_lvt nfin=1
Nx3bn b3 a3 fx vss nmos_lvt nfin=1
Nfx fx pdb vss vss nmos_lvt nfin=4            $ pd: a3 = b3 = vdd, so the cross pull-downs would fight
Cw_fx fx vss {cwire}
Cw_a3 a3 vss {cwire}
Cw_b3 b3 vss {cwire}
* ---- stage 4: output drivers (into a clkbuf input) ----------------------------------------
N4ap out a3 vdd vdd pmos_lvt nfin=3
N4an out a3 vss vss nmos_lvt nfin=3
N4bp outb b3 vdd vdd pmos_lvt nfin=3
N4bn outb b3 vss vss nmos_lvt nfin=3
Cw_out out vss {cwire}
Cw_outb outb vss {cwire}
.ends c2mos
