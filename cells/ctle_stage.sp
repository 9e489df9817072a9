* ctle_stage: source-degenerated CML stage, one of the two in the CTLE
.subckt ctle_stage inp inn outp outn code0 code1 code2 code3 mute pd nbias vdd vss mm=0
* ---- control inverters (static lines) ----
Nmin muteb mute vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}   $ mute inverter, static
Nmip muteb mute vdd vdd pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Npin pdb pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}       $ pd inverter, static
Npip pdb pd vdd vdd pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
* ---- input: series switches, mute shunt, CM keepers ----
Nsp inp mute gp vdd pmos_slvt nfin=60 delvtrand={mm*agauss(0,0.03/sqrt(60),1)}     $ about 150 ohm at 0.5 V: its channel noise was the largest at 30 fins
Nsn inn mute gn vdd pmos_slvt nfin=60 delvtrand={mm*agauss(0,0.03/sqrt(60),1)}
Nsh gp muteb gn vdd pmos_slvt nfin=16 delvtrand={mm*agauss(0,0.03/sqrt(16),1)}    $ about 550 ohm: leaves 0.5 % of the data across 2 x 50 kohm when muted
Rbp inp gp {50k*res_scale}     $ keeps the gates at the pins' CM when muted; shorted by Nsp in use
Rbn inn gn {50k*res_scale}
* ---- pair and loads ----
N1 outn gp sp vss nmos_slvt nfin=60 delvtrand={mm*agauss(0,0.03/sqrt(60),1)}      $ 5 uA a fin: gm/Id about 13/V, source 0.2 V above vss
N2 outp gn sn vss nmos_slvt nfin=60 delvtrand={mm*agauss(0,0.03/sqrt(60),1)}
RLn vdd outn {650*res_scale}   $ 0.2 V drop at 310 uA a side; with the samplers, output pole near 15 GHz
RLp vdd outp {650*res_scale}
* ---- degeneration ----
Rs sp sn {1000*res_scale}      $ gm*Rs/2 about 2: high-frequency to DC ratio about 3 (9.5 dB) a stage
C0p sp vss {75f*cap_scale}     $ code 0: zero near 4 GHz (with the switches' and tails' own capacitance)
C0n sn vss {75f*cap_scale}
C1p sp k0p {15f*cap_scale}     $ binary steps of 15 fF a side; each switch's Ron x C is about 16 ps
C1n sn k0n {15f*cap_scale}
Nk0p k0p code0 vss vss nmos_lvt nfin=5 delvtrand={mm*agauss(0,0.03/sqrt(5),1)}
Nk0n k0n code0 vss vss nmos_lvt nfin=5 delvtrand={mm*agauss(0,0.03/sqrt(5),1)}
C2p sp k1p {30f*cap_scale}
C2n sn k1n {30f*cap_scale}
Nk1p k1p code1 vss vss nmos_lvt nfin=10 delvtrand={mm*agauss(0,0.03/sqrt(10),1)}
Nk1n k1n code1 vss vss nmos_lvt nfin=10 delvtrand={mm*agauss(0,0.03/sqrt(10),1)}
C3p sp k2p {60f*cap_scale}
C3n sn k2n {60f*cap_scale}
Nk2p k2p code2 vss vss nmos_lvt nfin=20 delvtrand={mm*agauss(0,0.03/sqrt(20),1)}
Nk2n k2n code2 vss vss nmos_lvt nfin=20 delvtrand={mm*agauss(0,0.03/sqrt(20),1)}
C4p sp k3p {120f*cap_scale}
C4n sn k3n {120f*cap_scale}
Nk3p k3p code3 vss vss nmos_lvt nfin=40 delvtrand={mm*agauss(0,0.03/sqrt(40),1)}
Nk3n k3n code3 vss vss nmos_lvt nfin=40 delvtrand={mm*agauss(0,0.03/sqrt(40),1)}
* ---- tails: fixed part on nbias, trimmed part on the CM loop ----
Nt1 sp ng vss vss nmos_lvt nfin=21 delvtrand={mm*agauss(0,0.03/sqrt(21),1)}       $ 210 uA: 70 % of the tail, mirrored by fin count
Nt2 sn ng vss vss nmos_lvt nfin=21 delvtrand={mm*agauss(0,0.03/sqrt(21),1)}
Nc1 sp ncm vss vss nmos_lvt nfin=10 delvtrand={mm*agauss(0,0.03/sqrt(10),1)}      $ CM trim: about 100 uA, range 0 to 250 uA
Nc2 sn ncm vss vss nmos_lvt nfin=10 delvtrand={mm*agauss(0,0.03/sqrt(10),1)}
* nbias to the local tail gate; grounded in idle
Ntgn nbias pdb ng vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}     $ no DC through it: minimum size
Ntgp nbias pd ng vdd pmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
Ngpd ng pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}
* ---- common-mode loop ----
Rcp outp cms {20k*res_scale}   $ CM sense: 3 % of the differential load
Rcn outn cms {20k*res_scale}
Nvh vh pd vdd vdd pmos_lvt nfin=24 delvtrand={mm*agauss(0,0.03/sqrt(24),1)}        $ cuts the divider in idle; 1 mV drop (6 mV at 4 fins)
Rv1 vh vref {60k*res_scale}    $ vref = 0.714 vdd: 0.50 V at typical, 3.3 uA
Rv2 vref vss {150k*res_scale}
Na1 xa cms ot vss nmos_rvt nfin=96 delvtrand={mm*agauss(0,0.03/sqrt(96),1)}       $ OTA: CM up -> ncm up -> more tail
Na2 ncm vref ot vss nmos_rvt nfin=96 delvtrand={mm*agauss(0,0.03/sqrt(96),1)}     $ 96 fins with the mirror's: 5.9 mV sigma of output CM; rvt keeps ot low enough for Na2 at slow_hot
Nat ot ng vss vss nmos_lvt nfin=2 delvtrand={mm*agauss(0,0.03/sqrt(2),1)}         $ 20 uA OTA tail; its mismatch moves the loop's speed, not the CM
Npa1 xa xa vdd vdd pmos_rvt nfin=96 delvtrand={mm*agauss(0,0.03/sqrt(96),1)}      $ in weak inversion its gm is 0.93 of the pair's, so it is as wide
Npa2 ncm xa vdd vdd pmos_rvt nfin=96 delvtrand={mm*agauss(0,0.03/sqrt(96),1)}     $ rvt puts xa near ncm: systematic CM error within 3.5 mV
Ncpd ncm pd vss vss nmos_lvt nfin=1 delvtrand={mm*agauss(0,0.03/sqrt(1),1)}       $ trim tail off in idle
Ccm ncm vss {5f*cap_scale}     $ with the OTA drains (about 20 fF at 96 fins) the dominant pole; 10 fF made the wake slower
* ---- wire load ----
Cw01 outp vss {cwire}
Cw02 outn vss {cwire}
Cw03 gp vss {cwire}
Cw04 gn vss {cwire}
Cw05 sp vss {cwire}
Cw06 sn vss {cwire}
Cw07 k0p vss {cwire}
Cw08 k0n vss {cwire}
Cw09 k1p vss {cwire}
Cw10 k1n vss {cwire}
Cw11 k2p vss {cwire}
Cw12 k2n vss {cwire}
Cw13 k3p vss {cwire}
Cw14 k3n vss {cwire}
Cw15 ng vss {cwire}
Cw16 ncm vss {cwire}
Cw17 cms vss {cwire}
Cw18 vh vss {cwire}
Cw19 vref vss {cwire}
Cw20 xa vss {cwire}
Cw21 ot vss {cwire}
Cw22 muteb vss {cwire}
Cw23 pdb vss {cwire}
.ends ctle_stage
