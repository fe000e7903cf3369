.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 iref vctrl vdd vss

* REFERENCE
* iref is a current of 5 uA that the bias cell sources into this pin (V/R on res_high_po). The pin
* sits near 0.78 V on a cascoded nmos diode of four units, so one unit is 1.25 uA and code 16 gives 20 uA.
* The reference legs carry replicas of the code and steering switches and of the cascode at the
* same current density as every pump leg, so the units' drain voltages match at every code.
xn0 nrm iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ four units, long channel for matching
xn0k nrk vdd nrm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ code switch replica
xn0s nrs vdd nrk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica, as bit 2
xn0c iref vcn nrs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica, as bit 2
xn1 npm iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ copies iref into the pmos reference
xn1k npk vdd npm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ code switch replica
xn1s nps vdd npk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica, as bit 2
xn1c pb vcn nps vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica, as bit 2
xp1c pb vcp prs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ cascode replica, as bit 2
xp1s prs vss prk vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ steering switch replica, as bit 2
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

* CASCODE GATES
* An off bit's cascodes are held hard off (gate at vdd or vss), so the charge that its steering
* switches still kick at every pulse cannot spill into vctrl. With the gates left on the shared
* bias, that charge moved the static phase error at slow and vhi + 50 mV from 19 to 142 ps.
* Each dn edge swings the nmos cascode sources by about 0.3 V and kicks gn through their gate
* capacitance. The pmos pass gates have only vcn (about 1 V) of gate drive, and at minimum width at
* ss and -20 C gn took over 1 ns to recover, so the down current was still 40 % low at the end of
* the reset pulse and the lock offset at vmid sat at -129 ps. Ten times the width recovers gn within
* about 300 ps.
xgp0 gp0 icp0 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ passes vcp near 0.25 V, carries no dc
xgpu0 gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's pmos cascodes off
xgn0 gn0 icpb0 vcn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ passes vcn near 1 V with little drive, so wide
xgnd0 gn0 icpb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's nmos cascodes off
xgp1 gp1 icp1 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ passes vcp near 0.25 V, carries no dc
xgpu1 gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's pmos cascodes off
xgn1 gn1 icpb1 vcn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ passes vcn near 1 V with little drive, so wide
xgnd1 gn1 icpb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's nmos cascodes off
xgp2 gp2 icp2 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ passes vcp near 0.25 V, carries no dc
xgpu2 gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's pmos cascodes off
xgn2 gn2 icpb2 vcn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ passes vcn near 1 V with little drive, so wide
xgnd2 gn2 icpb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's nmos cascodes off
xgp3 gp3 icp3 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ passes vcp near 0.25 V, carries no dc
xgpu3 gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's pmos cascodes off
xgn3 gn3 icpb3 vcn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ passes vcn near 1 V with little drive, so wide
xgnd3 gn3 icpb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's nmos cascodes off
xgp4 gp4 icp4 vcp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ passes vcp near 0.25 V, carries no dc
xgpu4 gp4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's pmos cascodes off
xgn4 gn4 icpb4 vcn vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 as=1.22 ad=1.22 ps=8.98 pd=8.98 $ passes vcn near 1 V with little drive, so wide
xgnd4 gn4 icpb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds an off bit's nmos cascodes off

* OFF-BIT CLAMPS
* An off bit's source node and output-side steering node are tied to the rail, so no node floats
* while a bit is off. Without them, au and ad of an off bit floated whenever up and dn were low, and
* the operating point of the pfdcp bench needed source stepping at fast and failed outright in one
* of its runs.
xhu0 su0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xha0 au0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhd0 sd0 icpb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhb0 ad0 icpb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhu1 su1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xha1 au1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhd1 sd1 icpb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhb1 ad1 icpb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhu2 su2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xha2 au2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhd2 sd2 icpb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhb2 ad2 icpb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhu3 su3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xha3 au3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhd3 sd3 icpb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhb3 ad3 icpb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhu4 su4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xha4 au4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhd4 sd4 icpb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on
xhb4 ad4 icpb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, off while the bit is on

* UP SOURCE
* Binary legs of pmos units, each behind its own code switch, one source node su0 to su4 a bit.
xpl0 pl0 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit, 1.25 uA
xpl1 pl1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2 $ two units
xpl2 pl2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4 $ four units
xpl3 pl3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=8 m=8 $ eight units
xpl4 pl4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=16 m=16 $ sixteen units
xps0 su0 icpb0 pl0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one switch a unit keeps the drop equal
xps1 su1 icpb1 pl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ one switch a unit
xps2 su2 icpb2 pl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ one switch a unit
xps3 su3 icpb3 pl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=8 m=8 $ one switch a unit
xps4 su4 icpb4 pl4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=16 m=16 $ one switch a unit

* DOWN SINK
xnl0 nl0 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ one unit, 1.25 uA
xnl1 nl1 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=2 m=2 $ two units
xnl2 nl2 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=4 m=4 $ four units
xnl3 nl3 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=8 m=8 $ eight units
xnl4 nl4 iref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.15 ad=0.15 ps=1.58 pd=1.58 mult=16 m=16 $ sixteen units
xns0 sd0 icp0 nl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ one switch a unit keeps the drop equal
xns1 sd1 icp1 nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ one switch a unit
xns2 sd2 icp2 nl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ one switch a unit
xns3 sd3 icp3 nl3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=8 m=8 $ one switch a unit
xns4 sd4 icp4 nl4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=16 m=16 $ one switch a unit

* STEERING
* Every code bit has its own steering pair and cascodes at the reference legs' current density, so
* each unit sees the replica's drain voltage whatever the code. A pair shared by all bits would move
* the source nodes by 280 mV from code 4 to 31 (its gate-source voltage and drop follow the total
* current), and the units' output resistance would then read code 31 8 % low.
* The switches sit between the sources and the cascodes, so the cascodes shield vctrl from the
* switch edges. Bit 2 carries the reference legs' 5 uA through one pair and one cascode, exactly as
* the replica does. Bits 1 and 0 use longer devices to keep that density. The narrow and long nmos
* cascodes of bits 1 and 0 hold their sources about 40 mV higher than bit 2 does (DC, fast), so
* those bits sink 1 to 3 % more, and code 7 down reads 1.4 % high at fast.
* Five pairs load up, upb, dn and dnb about three times as much as one shared pair did, and upb then
* rises later against dn at the end of a pulse. Pairs at twice the density for bits 3 and 4 halve
* that skew but read code 4 1.3 % high, so the density stays equal.
xpo4 au4 upb su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ 5 uA a device, 50 mV drop
xpd4 du4 up su4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ equal to xpo4 so su4 does not move
xpco4 vctrl gp4 au4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ 5 uA a device, as the replica
xpcd4 vdump gp4 du4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ equal to xpco4
xpo3 au3 upb su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ 5 uA a device
xpd3 du3 up su3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ equal to xpo3
xpco3 vctrl gp3 au3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=2 m=2 $ 5 uA a device
xpcd3 vdump gp3 du3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=2 m=2 $ equal to xpco3
xpo2 au2 upb su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 5 uA, as the replica
xpd2 du2 up su2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xpo2
xpco2 vctrl gp2 au2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 5 uA, as the replica
xpcd2 vdump gp2 du2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ equal to xpco2
xpo1 au1 upb su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half the width over length for 2.5 uA
xpd1 du1 up su1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xpo1
xpco1 vctrl gp1 au1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half width for 2.5 uA
xpcd1 vdump gp1 du1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xpco1
xpo0 au0 upb su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a quarter of the width over length for 1.25 uA
xpd0 du0 up su0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xpo0
xpco0 vctrl gp0 au0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a quarter of the width over length for 1.25 uA
xpcd0 vdump gp0 du0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xpco0
xno4 ad4 dn sd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ 5 uA a device
xnd4 dd4 dnb sd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=4 m=4 $ equal to xno4 so sd4 does not move
xnco4 vctrl gn4 ad4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ 5 uA a device, as the replica
xncd4 vdump gn4 dd4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=4 m=4 $ equal to xnco4
xno3 ad3 dn sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ 5 uA a device
xnd3 dd3 dnb sd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 mult=2 m=2 $ equal to xno3
xnco3 vctrl gn3 ad3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=2 m=2 $ 5 uA a device
xncd3 vdump gn3 dd3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 mult=2 m=2 $ equal to xnco3
xno2 ad2 dn sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 5 uA, as the replica
xnd2 dd2 dnb sd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xno2
xnco2 vctrl gn2 ad2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 5 uA, as the replica
xncd2 vdump gn2 dd2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ equal to xnco2
xno1 ad1 dn sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half the width over length for 2.5 uA
xnd1 dd1 dnb sd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xno1
xnco1 vctrl gn1 ad1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ half width for 2.5 uA
xncd1 vdump gn1 dd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xnco1
xno0 ad0 dn sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a quarter of the width over length for 1.25 uA
xnd0 dd0 dnb sd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xno0
xnco0 vctrl gn0 ad0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ a quarter of the width over length for 1.25 uA
xncd0 vdump gn0 dd0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ equal to xnco0

* DUMP NODE
* Both dump branches end on vdump, held near the middle of the control range by a diode stack.
* A dump to a rail would set the cascode sources at another level than vctrl does, and that step
* costs charge at every pulse.
xpx vdump vdump vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ with xnx sets vdump near 0.8 V at 1.5 uA
xnx vdump vdump vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ with xpx sets vdump near 0.8 V at 1.5 uA
xcx vdump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF absorbs the 20 uA steps while a pulse lasts

* WIRES
cw1 vctrl vss 6f $ wire estimate, pump output and the ten cascode drains to the filter
cw2 su4 vss 1f $ wire estimate
cw3 sd4 vss 1f $ wire estimate
cw5 su3 vss 0.7f $ wire estimate
cw6 sd3 vss 0.7f $ wire estimate
cw7 su2 vss 0.5f $ wire estimate
cw8 sd2 vss 0.5f $ wire estimate
cw9 su1 vss 0.5f $ wire estimate
cw10 sd1 vss 0.5f $ wire estimate
cw11 su0 vss 0.5f $ wire estimate
cw12 sd0 vss 0.5f $ wire estimate
cw4 iref vss 3f $ wire estimate, bias line from the bias cell
.ends cp
