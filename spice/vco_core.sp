.subckt vco_core outp outn vtail tail0 tail1 tail2 tail3 vdd vss

* CROSS-COUPLED PAIRS
* Low-threshold devices leave the tail about 0.65 V at 1 mA. Standard devices of the same
* size leave it under 0.3 V, where it falls into triode and starves the core.
xn1 outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 120 um, near weak inversion for gm/I
xn2 outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xn1
xp1 outp outn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=64 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 320 um at the lvt minimum length, for start-up margin
xp2 outn outp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=64 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xp1

* TAIL
* 24 units of 3 um make the 72 um of the 18 reference-sized units, so code 15 keeps the former
* current and each step of the code is one unit, 4.2 % of it. Code 0 keeps the nine fixed units.
* The code switches the segment gates, never the drain path, so the tail keeps its headroom.
xtf tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 mult=9 m=9 $ fixed nine units, 37.5 % of code 15
xt0 tail sg0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ one unit for tail0
xt1 tail sg1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 mult=2 m=2 $ two units for tail1
xt2 tail sg2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 mult=4 m=4 $ four units for tail2
xt3 tail sg3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 as=0.87 ad=0.87 ps=6.58 pd=6.58 mult=8 m=8 $ eight units for tail3

* SEGMENT SWITCHES
* A pass gate's thermal noise reaches its segment's gate unfiltered, so the passes are wide.
xs0 sg0 tail0 vtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ about 400 Ohm, a small share of the tail's own noise
xs1 sg1 tail1 vtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xs0
xs2 sg2 tail2 vtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xs0
xs3 sg3 tail3 vtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xs0
xu0 sg0 tail0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off segment at vdd
xu1 sg1 tail1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off segment at vdd
xu2 sg2 tail2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off segment at vdd
xu3 sg3 tail3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off segment at vdd
xctail tail vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.81 pF, shunts the tail's second-harmonic noise

* WIRE LOADS
cwp outp vss 20f $ wire estimate, tank bus
cwn outn vss 20f $ wire estimate, tank bus
cwt tail vss 10f $ wire estimate
.ends vco_core
