.subckt vco_bank outp outn band0 band1 band2 band3 vdd vss

* FIXED TANK CAPACITANCE
* Placed across the tank, where it counts twice against each side and takes a quarter of the area.
xfix outp outn sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8 m=4 $ 7.6 pF, centres the bands on 403 MHz

* SWITCHED PAIRS
* A set bit closes its switch and adds the pair. Caps and switches scale together by m, so every
* bit has the same Q. The off switch's drains are pulled up to the inverted bit, which keeps them
* above the gate under the tank swing and draws no current while the bit is set.

* BIT 0
xcp0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 $ 0.37 pF a side, about 3.8 MHz at 403 MHz
xcn0 outn b0 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 $ matches xcp0
xsw0 a0 band0 b0 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ about 48 ohm on, so the branch Q is about 45
xpa0 a0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xpb0 b0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xra0 a0 bandb0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, about 0.5 % of tank Q while the bit is clear
xrb0 b0 bandb0 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm
xip0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xin0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
cwa0 a0 vss 2f $ wire estimate
cwb0 b0 vss 2f $ wire estimate

* BIT 1
xcp1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=2 $ 2 units
xcn1 outn b1 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=2 $ matches xcp1
xsw1 a1 band1 b1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 2 units, same Q
xpa1 a1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xpb1 b1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xra1 a1 bandb1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, about 0.5 % of tank Q while the bit is clear
xrb1 b1 bandb1 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm
xip1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xin1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
cwa1 a1 vss 4f $ wire estimate
cwb1 b1 vss 4f $ wire estimate

* BIT 2
xcp2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=4 $ 4 units
xcn2 outn b2 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=4 $ matches xcp2
xsw2 a2 band2 b2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 4 units, same Q
xpa2 a2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xpb2 b2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xra2 a2 bandb2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, about 0.5 % of tank Q while the bit is clear
xrb2 b2 bandb2 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm
xip2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xin2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
cwa2 a2 vss 8f $ wire estimate
cwb2 b2 vss 8f $ wire estimate

* BIT 3
xcp3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=8 $ 8 units
xcn3 outn b3 sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4 m=8 $ matches xcp3
xsw3 a3 band3 b3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 m=8 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8 units, same Q
xpa3 a3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xpb3 b3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ grounds the drains of a set bit
xra3 a3 bandb3 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, about 0.5 % of tank Q while the bit is clear
xrb3 b3 bandb3 vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm
xip3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter
xin3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
cwa3 a3 vss 16f $ wire estimate
cwb3 b3 vss 16f $ wire estimate
.ends vco_bank
