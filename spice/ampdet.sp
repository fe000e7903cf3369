.subckt ampdet outp outn vmid vamp en amp_ok vdd vss

* BIAS
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpb0 nq enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ two long channels in series set about 0.5 uA
xpb1 nb enb nq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a flag needs no better reference
xnb0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nmos bias master
xnb1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copies the bias into the pmos master
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pmos bias master

* COUPLING
* The rectifier gates rest on vmid, so the detector does not depend on the tank's common mode.
xcp outp gp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, about ten times the gate load
xcn outn gn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, about ten times the gate load
xrp gp vmid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 110 kOhm, 14 ns with the coupling cap against a 2.5 ns cycle
xrn gn vmid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 110 kOhm, as xrp

* RECTIFIER AND REPLICA
* The rectifier's source follows the higher gate's peaks less the weak-inversion loss of its short
* conduction, about 70 mV. The replica sits on vamp, 0.04 vdd above vmid, so the two sources
* cross at 290 to 360 mV of differential peak amplitude over the corners.
xr1 vdd gp pk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ weak inversion at 0.5 uA
xr2 vdd gn pk vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xr1
xr3 vdd vamp rp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=2 m=2 $ two units, the rectifier's density at rest
xsk pk nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ rectifier load, one bias unit
xsr rp nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ replica load, one bias unit
xck pk vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, droops 1.7 mV a cycle and follows a falling swing within 0.5 us
xcr rp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ matches xck

* COMPARATOR
xpt ct pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, twice the bias
xpa ca pk ct vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ wide for weak inversion
xpb cb rp ct vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ matches xpa
xna ca cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xnb cb cb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xnc cc ca vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage, the same unit as the mirror so it trips at balance
xpc cc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage load

* OUTPUT
* cc is high while pk is above rp. amp_ok is the nor of its inverse and enb.
xpi cd cc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni cd cc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpo1 on1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of cd and enb
xpo2 amp_ok cd on1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of cd and enb
xno1 amp_ok cd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of cd and enb
xno2 amp_ok enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of cd and enb

* WIRES
cw1 gp vss 2f $ wire estimate
cw2 gn vss 2f $ wire estimate
cw3 amp_ok vss 2f $ wire estimate, route to the logic
.ends ampdet
