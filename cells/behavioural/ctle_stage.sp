* ctle_stage, behavioural: H(s) = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)), soft-limited, CM 0.5 V.
* The zero-pole pair is a passive lead network; code (0..15) moves the zero, which sets the peaking
* from 6 dB (code 0) to 12 dB (code 15). mute=1 forces the differential input to zero.
.subckt ctle_stage inp inn outp outn code0 code1 code2 code3 mute pd nbias vdd vss mm=0
Bcode kc vss v = (v(code0)>0.35) + 2*(v(code1)>0.35) + 4*(v(code2)>0.35) + 8*(v(code3)>0.35)
Bin a vss v = (v(mute) > 0.35 || v(pd) > 0.35) ? 0 : v(inp,inn)
* lead network: R1 || C1 in series, R2 to ground; zero 1/(R1 C1), pole (R1+R2)/(R1 R2 C1)
Bl1 a b i = v(a,b)/(1k*(1 + 2*v(kc)/15)) 
C1 a b 20f
R2 b vss 1k
* gain to restore DC and the second pole near 14 GHz
Bg c vss v = 1.4*v(b)*(1 + 2*v(kc)/15 + 1)
Rp c d 1k
Cp d vss 11f
Blim o vss v = 0.25*tanh(v(d)/0.25)
Bp outp vss v = 0.5 + v(o)/2
Bm outn vss v = 0.5 - v(o)/2
.ends ctle_stage
