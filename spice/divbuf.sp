.subckt divbuf outp outn clk vdd vss
* Only outp is used. The input loads it by about 3 fF, under 0.02 % of the tank.

* INPUT
xcin outp a sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, about 15 times the inverter's gate
xrfb a b vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, biases the inverter at its own trip point
xp1 b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum, its trip-point current is drawn all the time
xn1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* DRIVE
xp2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ restores the edges
xn2 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ restores the edges
xp3 clk c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.1 pd=3.1 $ drives the prescaler's clock input
xn3 clk c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86 $ drives the prescaler's clock input

* WIRE LOADS
cwa a vss 1f $ wire estimate
cwb b vss 1f $ wire estimate
cwc c vss 1f $ wire estimate
.ends divbuf
