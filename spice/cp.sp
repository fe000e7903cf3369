.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd vss

* REFERENCE
* iref is a current of 5 uA that the bias cell sources into this pin (V/R on res_high_po). The pin
* sits near 0.78 V on a cascoded nmos diode of four units, so one unit is 1.25 uA and code 16 gives 20 uA.
* The reference legs carry replicas of the code and steering switches and of the cascode at the
* same current density as the pump legs at code 16, so their drain voltages match.
xn0 nrm iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ four units, long channel for matching
xn0k nrk vdd nrm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ code switch replica
xn0s nrs vdd nrk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica at a quarter
xn0c iref vcn nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica at a quarter
xn1 npm iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ copies iref into the pmos reference
xn1k npk vdd npm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ code switch replica
xn1s nps vdd npk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica at a quarter
xn1c pb vcn nps vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica at a quarter
xp1c pb vcp prs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica at a quarter
xp1s prs vss prk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica at a quarter
xp1k prk vss prm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ code switch replica
xp1 prm pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ four pmos units, long channel for matching

* CASCODE BIAS
xp2 vcn pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit of bias current
xn2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak diode puts the nmos legs near 0.2 V
xn3 vcp iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ one unit of bias current
xp3 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak diode leaves the pmos legs 0.3 V of headroom
* vcn comes from the pmos mirror, and both mirror references run through cascodes on vcn, so the
* loop can also rest with vcn low and iref pushed up to vdd. xsu pulls vcn up only in such a state
* and stays off in operation, where the iref pin sits about 0.25 V below vcn.
xsu vdd iref vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ start-up, off in operation
xcd1 vcp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds vcp against the cascode source steps
xcd2 vcn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds vcn against the cascode source steps
xcd3 pb vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the pmos mirror gate
xcd4 iref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds the nmos mirror gate

* CODE INVERTERS
xpi0 icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni0 icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi1 icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni1 icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi2 icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni2 icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi3 icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni3 icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpi4 icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xni4 icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size

* UP SOURCE
* Binary legs of pmos units, each behind its own code switch, summed at su.
xpl0 pl0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit, 1.25 uA
xpl1 pl1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ two units
xpl2 pl2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ four units
xpl3 pl3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8 $ eight units
xpl4 pl4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=16 m=16 $ sixteen units
xps0 su icpb0 pl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one switch a unit keeps the drop equal
xps1 su icpb1 pl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ one switch a unit
xps2 su icpb2 pl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ one switch a unit
xps3 su icpb3 pl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=8 m=8 $ one switch a unit
xps4 su icpb4 pl4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=16 m=16 $ one switch a unit

* DOWN SINK
xnl0 nl0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ one unit, 1.25 uA
xnl1 nl1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=2 m=2 $ two units
xnl2 nl2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ four units
xnl3 nl3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=8 m=8 $ eight units
xnl4 nl4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=16 m=16 $ sixteen units
xns0 sd icp0 nl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one switch a unit keeps the drop equal
xns1 sd icp1 nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ one switch a unit
xns2 sd icp2 nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ one switch a unit
xns3 sd icp3 nl3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=8 m=8 $ one switch a unit
xns4 sd icp4 nl4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=16 m=16 $ one switch a unit

* STEERING
* The switches sit between the sources and the cascodes, so the cascodes shield vctrl from the
* switch edges. Small cascodes keep the charge that their source nodes borrow at each turn-on
* below 1 fC, which keeps the charge linear down to the reset pulse width.
xpo au upb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ minimum units keep the turn-on charge small, 50 mV drop at code 16
xpd du up su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ equal to xpo so su does not move
xpco vctrl vcp au vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ holds current within 2 % up to vdd - 0.45 V
xpcd vdump vcp du vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ equal to xpco
xno ad dn sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ minimum units
xnd dd dnb sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ equal to xno so sd does not move
xnco vctrl vcn ad vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ holds current within 2 % down to 0.45 V
xncd vdump vcn dd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ equal to xnco

* DUMP NODE
* Both dump branches end on vdump, held near the middle of the control range by a diode stack.
* A dump to a rail would set the cascode sources at another level than vctrl does, and that step
* costs charge at every pulse.
xpx vdump vdump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ with xnx sets vdump near 0.8 V at 1.5 uA
xnx vdump vdump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ with xpx sets vdump near 0.8 V at 1.5 uA
xcx vdump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF absorbs the 20 uA steps while a pulse lasts

* WIRES
cw1 vctrl vss 5f $ wire estimate, pump output to the filter
cw2 su vss 1f $ wire estimate
cw3 sd vss 1f $ wire estimate
cw4 iref vss 3f $ wire estimate, bias line from the bias cell
.ends cp
