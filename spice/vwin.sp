.subckt vwin vctrl vlo vhi en vlow vhigh vdd vss

* BIAS
xpe enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpb0 nq enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ two long channels in series set about 0.5 uA
xpb1 nb enb nq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a flag needs no better reference
xnb0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nmos bias master
xnb1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copies the bias into the pmos master
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pmos bias master

* LOW COMPARATOR
* The pmos pair has its vlo device three times wider, so the currents balance with vctrl 55 mV below
* vlo at typical. The offset grows with temperature, 46 mV at fast and 58 mV at slow.
xplt lt pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, twice the bias
xpla la vctrl lt vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ one unit on vctrl, wide for weak inversion
xplb lb vlo lt vdd sky130_fd_pr__pfet_01v8 w=18 l=0.5 as=5.22 ad=5.22 ps=36.6 pd=36.6 $ three times wider on vlo sets the offset
xnla la lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xnlb lb lb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xnlc lc la vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage, the same unit as the mirror so it trips at balance
xplc lc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage load
xpln1 ln1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of lc and enb
xpln2 vlow lc ln1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of lc and enb
xnln1 vlow lc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of lc and enb
xnln2 vlow enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of lc and enb

* HIGH COMPARATOR
* The nmos pair has its vhi device 2.4 times wider, so the currents balance with vctrl 50 mV above
* vhi at typical (45 mV at fast, 57 mV at slow). It sits deeper in weak inversion than the pmos pair,
* so it needs a smaller ratio. Low-threshold loads keep the pair in saturation near vhi at slow.
xnht ht nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail, twice the bias
xnha ha vctrl ht vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit on vctrl
xnhb hb vhi ht vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 as=1.39 ad=1.39 ps=10.2 pd=10.2 $ 2.4 times wider on vhi sets the offset
xpha ha hb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xphb hb hb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load
xphc hc ha vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage, the same unit as the mirror so it trips at balance
xnhc hc nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gain stage load
xphi hd hc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ inverts the flag
xnhi hd hc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ inverts the flag
xphn1 hn1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of hd and enb
xphn2 vhigh hd hn1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nor of hd and enb
xnhn1 vhigh hd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of hd and enb
xnhn2 vhigh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ nor of hd and enb

* WIRES
cw1 vlow vss 2f $ wire estimate, route to the logic
cw2 vhigh vss 2f $ wire estimate, route to the logic
.ends vwin
