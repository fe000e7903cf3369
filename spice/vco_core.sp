.subckt vco_core outp outn vtail vdd vss

* CROSS-COUPLED PAIRS
* Low-threshold devices leave the tail about 0.65 V at 1 mA. Standard devices of the same
* size leave it under 0.3 V, where it falls into triode and starves the core.
xn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 120 um, near weak inversion for gm/I
xn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xn1
xp1 outp outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=64 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 320 um at the lvt minimum length, for start-up margin
xp2 outn outp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=64 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xp1

* TAIL
xtail tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 m=18 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 18 units of the vtail reference, about 1 mA from 60 uA
xctail tail vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, shunts the tail's second-harmonic noise

* WIRE LOADS
cwp outp vss 20f $ wire estimate, tank bus
cwn outn vss 20f $ wire estimate, tank bus
cwt tail vss 10f $ wire estimate
.ends vco_core
