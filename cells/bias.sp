* bias: the lane's tail bias, nbias from the bench's 20 uA reference
.subckt bias iref pd nbias vdd vss
* power-down control
Nipn pdb pd vss vss nmos_lvt nfin=1      $ pd inverter; drives static gates only
Nipp pdb pd vdd vdd pmos_lvt nfin=1
* reference diode, always on
Nr iref iref vss vss nmos_lvt nfin=2     $ 20 uA at 10 uA a fin: the same density as nbias
* mirror gate switch: a transmission gate carries no DC, so the mirror ratio is set by fins alone
Ntgn iref pdb ng vss nmos_lvt nfin=1     $ minimum: charges 12 fins of gate
Ntgp iref pd ng vdd pmos_lvt nfin=1
Ngpd ng pd vss vss nmos_lvt nfin=1       $ grounds the mirror gate in idle
* NMOS mirror x6 into the PMOS diode
Nm xp ng vss vss nmos_lvt nfin=12        $ 12 fins: 120 uA, six times the reference
Npd xp xp vdd vdd pmos_lvt nfin=40       $ PMOS diode at 3 uA a fin: Vsg near vdd - Vgs(Nr), so Nm sees the drain voltage of Nr
Npu xp pdb vdd vdd pmos_lvt nfin=1       $ pulls the PMOS gate to vdd in idle: the copy is off
* PMOS copy into the nbias diode
Npm nbias xp vdd vdd pmos_lvt nfin=40    $ 1:1 copy, 120 uA; its Vds equals that of Npd when nbias = vdd - Vsg
Nb nbias nbias vss vss nmos_lvt nfin=12  $ nbias diode: 12 fins at 10 uA a fin, gm about 1.1 mS
Nbpd nbias pd vss vss nmos_lvt nfin=2    $ grounds nbias in idle, so every tail is off even before its own pd
Cdec nbias vss {0.5p*cap_scale}          $ decoupling against tail kickback: 0.9k x 0.5p = 0.45 ns, wake in a few ns
Cw1 pdb vss {cwire}
Cw2 ng vss {cwire}
Cw3 xp vss {cwire}
Cw4 nbias vss {cwire}
Cw5 iref vss {cwire}
.ends bias
