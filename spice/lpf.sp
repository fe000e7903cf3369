.subckt lpf vctrl vlo vmid vhi force_lo force_mid force_hi c1_hold c1_pre vdd vss

* ZERO AND POLE
xr1 vctrl r1b vss sky130_fd_pr__res_high_po_0p35 l=44.21 $ 44.95 kOhm plus the hold gate makes R1, same type as the bias reference, so Icp*R1 tracks
xc1a c1t vss sky130_fd_pr__cap_mim_m3_1 w=112.76 l=112.76 $ C1 in four plates of 25.5 pF, 102 pF in all
xc1b c1t vss sky130_fd_pr__cap_mim_m3_1 w=112.76 l=112.76 $ C1
xc1c c1t vss sky130_fd_pr__cap_mim_m3_1 w=112.76 l=112.76 $ C1
xc1d c1t vss sky130_fd_pr__cap_mim_m3_1 w=112.76 l=112.76 $ C1
* C2 is 7.9 pF including the varactor's load on vctrl. Once that load is known, shrink this plate by it.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=56.1 l=56.1 $ C2 of 6.3 pF, the varactor adds about 1.6 pF to make the 7.9 pF

* C1 GATES
* c1_hold opens the gate between R1 and C1, so only C2 is forced during trim and C1 keeps its charge.
* c1_pre connects C1 to vmid through its own gate.
xnh r1b c1_holdb c1t vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 0.3 to 0.7 kOhm with xph over the control range
xph r1b c1_hold c1t vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ covers the top of the control range
xnp c1t c1_pre vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ precharge has microseconds to settle
xpp c1t c1_preb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ precharge has microseconds to settle

* FORCE GATES
xnfl vctrl force_lo vlo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ time constant with C2 under 25 ns at vhi, leaks pA when off
xpfl vctrl force_lob vlo vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xnfl
xnfm vctrl force_mid vmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as xnfl
xpfm vctrl force_midb vmid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xnfl
xnfh vctrl force_hi vhi vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as xnfl
xpfh vctrl force_hib vhi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xnfl

* CONTROL INVERTERS
xpi1 force_lob force_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni1 force_lob force_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi2 force_midb force_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni2 force_midb force_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi3 force_hib force_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni3 force_hib force_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi4 c1_holdb c1_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni4 c1_holdb c1_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi5 c1_preb c1_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni5 c1_preb c1_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size

* WIRES
cw1 vctrl vss 10f $ wire estimate, control line across the filter
cw2 c1t vss 5f $ wire estimate
cw3 r1b vss 2f $ wire estimate
.ends lpf
