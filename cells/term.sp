* term: 50 ohm line termination, each side to the centre tap vcm
.subckt term inp inn vcm pd vdd vss
Rtp inp vcm {50*res_scale}        $ 50 ohm a side; the corners' +-15 % spread is the resistor's own
Rtn inn vcm {50*res_scale}
Ccm vcm vss {2p*cap_scale}        $ common-mode termination: 25 ohm x 2 pF = 50 ps, well below the data band
Rlu vdd vcm {8.58k*res_scale}     $ leg, top: 8.58k + 21.42k = 30 kohm vdd to vss, 25.5 kohm at fast_cold
Rld vcm vss {21.42k*res_scale}    $ leg, bottom: vcm = 0.714 vdd = 0.50 V at typical
Cwcm vcm vss {cwire}
Cwip inp vss {cwire}
Cwin inn vss {cwire}
.ends term
