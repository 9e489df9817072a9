#!/usr/bin/env python3
"""Writes cells/pi_mixer.sp (16 unit cells and their switch trees) and cells/pi_latch.sp (the 32 line
latches that both mixers share).

    python3 tools/gen_pi_mixer.py cells [ntail=2 nsw=12 npair=16 rl=700 cl=40f cnb=50f]

The cells are the generator's output: change the sizes here and write them again."""
import os
import sys

P = dict(ntail=2, nsw=12, npair=16, rl="700", cl="40f", cnb="50f")
NOTICE = "(written by tools/gen_pi_mixer.py, do not edit)"


def mixer():
    out = []
    w = out.append
    lines = " ".join(f"l{k}" for k in range(32)) + " " + " ".join(f"lb{k}" for k in range(32))
    w(f"* pi_mixer: 6-bit current-mode phase interpolator at 8 GHz {NOTICE}")
    w(f".subckt pi_mixer ip in qp qn {lines} outp outn pd nbias vdd vss")
    w("")
    w("* power-down and the local bias line")
    w("Npdbp pdb pd vdd vdd pmos_lvt nfin=1       $ static line")
    w("Npdbn pdb pd vss vss nmos_lvt nfin=1")
    w("Ntgn nbias pdb nb vss nmos_lvt nfin=2      $ carries no DC current")
    w("Ntgp nbias pd nb vdd pmos_lvt nfin=2")
    w("Nnbo nb pd vss vss nmos_lvt nfin=1         $ parks the tail gates in pd")
    w(f"Cnb nb vss {{{P['cnb']}*cap_scale}}             $ holds nb against the tails' drain kick at 16 GHz")
    w("Cw_pdb pdb vss {cwire}")
    w("Cw_nb nb vss {cwire}")
    w("")
    w("* loads and the four shared pairs")
    w(f"Rlp vdd outp {{{P['rl']}*res_scale}}          $ 0.22 V drop at 16 units: pairs stay saturated")
    w(f"Rln vdd outn {{{P['rl']}*res_scale}}")
    w(f"Clp outp vss {{{P['cl']}*cap_scale}}            $ tau ~34 ps: I and Q edges overlap and interpolate")
    w(f"Cln outn vss {{{P['cl']}*cap_scale}}")
    w("Cw_outp outp vss {cwire}")
    w("Cw_outn outn vss {cwire}")
    np_ = P['npair']
    w(f"Npip outn ip sip vss nmos_slvt nfin={np_}     $ all 16 units at 20 uA a fin")
    w(f"Npin outp in sip vss nmos_slvt nfin={np_}")
    w(f"Npqp outn qp sqp vss nmos_slvt nfin={np_}")
    w(f"Npqn outp qn sqp vss nmos_slvt nfin={np_}")
    w(f"Nnip outp ip sin vss nmos_slvt nfin={np_}")
    w(f"Nnin outn in sin vss nmos_slvt nfin={np_}")
    w(f"Nnqp outp qp sqn vss nmos_slvt nfin={np_}")
    w(f"Nnqn outn qn sqn vss nmos_slvt nfin={np_}")
    w("")
    w("* bleeds: no pair source floats when no unit steers to it")
    for n, g in (("sip", "ip"), ("sqp", "qp"), ("sin", "in"), ("sqn", "qn")):
        note = "       $ 10 uA, equal on all four pairs" if g == "ip" else ""
        w(f"Nbl_{g} {n} nb vss vss nmos_lvt nfin=1{note}")
    for n in ("sip", "sqp", "sin", "sqn"):
        w(f"Cw_{n} {n} vss {{cwire}}")
    w("")
    w(f"* 16 unit cells: a tail of {P['ntail']} fins from nb and a two-level switch tree on the latched lines")
    for j in range(16):
        x, xb, y, yb = f"l{2*j}", f"lb{2*j}", f"l{2*j+1}", f"lb{2*j+1}"
        size = "    $ 20 uA" if j == 0 else ""
        sw = "  $ ~10 mV at 20 uA, two in series" if j == 0 else ""
        w(f"* unit {j}")
        w(f"Nt{j} t{j} nb vss vss nmos_lvt nfin={P['ntail']}{size}")
        w(f"Nwp{j} p{j} {xb} t{j} vss nmos_slvt nfin={P['nsw']}{sw}")
        w(f"Nwm{j} m{j} {x} t{j} vss nmos_slvt nfin={P['nsw']}")
        w(f"Nwpi{j} sip {yb} p{j} vss nmos_slvt nfin={P['nsw']}")
        w(f"Nwpq{j} sqp {y} p{j} vss nmos_slvt nfin={P['nsw']}")
        w(f"Nwni{j} sin {y} m{j} vss nmos_slvt nfin={P['nsw']}")
        w(f"Nwnq{j} sqn {yb} m{j} vss nmos_slvt nfin={P['nsw']}")
        for n in (f"t{j}", f"p{j}", f"m{j}"):
            w(f"Cw_{n} {n} vss {{cwire}}")
    w(".ends pi_mixer")
    return out


def latch():
    out = []
    w = out.append
    sel = " ".join(f"sel{k}" for k in range(32))
    lines = " ".join(f"l{k}" for k in range(32)) + " " + " ".join(f"lb{k}" for k in range(32))
    w(f"* pi_latch: the interpolator's 32 line latches, shared by both mixers {NOTICE}")
    w(f".subckt pi_latch ckc {sel} {lines} vdd vss")
    w("")
    w("* latch clock")
    w("Nckbp ckb ckc vdd vdd pmos_lvt nfin=2      $ 32 pass gates of 2 fins a phase")
    w("Nckbn ckb ckc vss vss nmos_lvt nfin=2")
    w("Nckp ck ckb vdd vdd pmos_lvt nfin=2")
    w("Nckn ck ckb vss vss nmos_lvt nfin=2")
    w("Cw_ckb ckb vss {cwire}")
    w("Cw_ck ck vss {cwire}")
    w("")
    w("* one latch a line: pass gate open while ckc is low, inverter, keeper")
    for k in range(32):
        s, sb = f"l{k}", f"lb{k}"
        first = k == 0
        w(f"Ntn{k} sel{k} ckb {s} vss nmos_lvt nfin=2" + ("       $ writes over the keeper at every corner" if first else ""))
        w(f"Ntp{k} sel{k} ck {s} vdd pmos_lvt nfin=2")
        w(f"Nip{k} {sb} {s} vdd vdd pmos_lvt nfin=1" + ("       $ drives static switch gates only" if first else ""))
        w(f"Nin{k} {sb} {s} vss vss nmos_lvt nfin=1")
        w(f"Nkp{k} {s} {sb} vdd vdd pmos_rvt nfin=1" + ("       $ weak: holds the line while ckc is high" if first else ""))
        w(f"Nkn{k} {s} {sb} vss vss nmos_rvt nfin=1")
        for n in (s, sb):
            w(f"Cw_{n} {n} vss {{cwire}}")
    w(".ends pi_latch")
    return out


def main(argv):
    if len(argv) < 2 or not os.path.isdir(argv[1]):
        sys.exit(__doc__)
    P.update(dict(a.split("=") for a in argv[2:]))
    for name, text in (("pi_mixer", mixer()), ("pi_latch", latch())):
        with open(os.path.join(argv[1], name + ".sp"), "w") as f:
            f.write("\n".join(text) + "\n")


if __name__ == "__main__":
    main(sys.argv)
