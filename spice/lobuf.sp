.subckt lobuf outp outn lo_p lo_n vdd vss
* Three inversions a side, so lo_p is driven from outn and follows outp.

* LO_P, FROM OUTN
xcin_p outn a_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, about 20 times the inverter's gate
xrfb_p a_p b_p vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, biases the inverter at its trip point
xp1_p b_p a_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, it draws its trip-point current all the time
xn1_p b_p a_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ small, as xp1_p
xp2_p c_p b_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ taper of about 4
xn2_p c_p b_p vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.46 ad=0.46 ps=4.18 pd=4.18 $ taper of about 4
xp3_p lo_p c_p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 200 fF in about 0.2 ns
xn3_p lo_p c_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 200 fF in about 0.2 ns
cwa_p a_p vss 2f $ wire estimate
cwb_p b_p vss 2f $ wire estimate
cwc_p c_p vss 3f $ wire estimate
cwo_p lo_p vss 10f $ wire estimate, to the edge of the block

* LO_N, FROM OUTP
xcin_n outp a_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF, about 20 times the inverter's gate
xrfb_n a_n b_n vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, biases the inverter at its trip point
xp1_n b_n a_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, it draws its trip-point current all the time
xn1_n b_n a_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ small, as xp1_n
xp2_n c_n b_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ taper of about 4
xn2_n c_n b_n vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 as=0.46 ad=0.46 ps=4.18 pd=4.18 $ taper of about 4
xp3_n lo_n c_n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=3 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 200 fF in about 0.2 ns
xn3_n lo_n c_n vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 200 fF in about 0.2 ns
cwa_n a_n vss 2f $ wire estimate
cwb_n b_n vss 2f $ wire estimate
cwc_n c_n vss 3f $ wire estimate
cwo_n lo_n vss 10f $ wire estimate, to the edge of the block
.ends lobuf
