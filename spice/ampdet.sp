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
xcp outp gp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.29 pF, passes 88 % of the swing to the rectifier gate; the tank sees about 25 fF in series with the gate
xcn outn gn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as xcp
xrp gp vmid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 110 kOhm, 32 ns with the coupling cap against a 2.5 ns cycle
xrn gn vmid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 110 kOhm, as xrp

* RECTIFIER AND REPLICA
* The rectifier's source follows the higher gate's peaks less the weak-inversion loss of its short
* conduction. The replica sits on vamp, 0.036 vdd above vmid, so the two sources cross near 280 mV
* of differential peak amplitude at tt. Matching sets every size below. One tail code is about
* 22 mV of swing, and the devices are sized for a trip-point sigma under a third of that.
xr1 vdd gp pk vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 um2 for matching, about 30 fF of gate on the tank side, weak inversion at 1 uA
xr2 vdd gn pk vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xr1
xr3 vdd vamp rp vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 mult=4 m=4 $ four rectifier units on twice the current, the rectifier's density at rest, off the tank
xsk pk nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=2 m=2 $ rectifier load, two bias units of the master's shape, 32 um2 for matching
xsr rp nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=4 m=4 $ replica load, four of the same units
xck pk vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.58 pF, droops 4 mV a cycle at 1 uA
xcr rp vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ matches xck

* COMPARATOR
* A pmos pair of 80 um2 a side and a 64 um2 mirror keep the input offset near a millivolt. The
* tail is 4 uA so that the larger nodes still settle within the ramp's 1 us step.
xpt ct pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ tail, eight times the bias
xpa ca pk ct vdd sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ 80 um2 for matching
xpb cb rp ct vdd sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ matches xpa
xna ca cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=4 m=4 $ mirror load, 64 um2 for matching
xnb cb cb vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=4 m=4 $ mirror load, as xna
xnc cc ca vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage, small so that ca slews fast; its offset is divided by the first stage's gain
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
