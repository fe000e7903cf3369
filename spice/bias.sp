.subckt bias en cal iref vtail vvar vlo vmid vhi vamp vdd vss

* CONTROL
xpe1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xne1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size
xpc1 caln cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nand of cal and en
xpc2 caln en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nand of cal and en
xnc1 caln cal nc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked, twice minimum width
xnc2 nc en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked, twice minimum width
xpc3 calp caln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ static, minimum size
xnc3 calp caln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ static, minimum size

* MAIN LADDER
* 360 kOhm from vdd, 5 uA at typical. Taps at 0.30, 0.47, 0.506, 0.64 and 5/6 of vdd. The lengths include
* the contact heads of res_high_po, and the top segment is short by the on resistance of xpl.
* vvar sits at 5/6 of vdd because the varactor's own offset ladder rests there. At any other level
* that ladder would pull current through this one and move vlo, vmid and vhi.
xpl lt enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ en switch, about 0.9 kOhm
xra lt vvar vss sky130_fd_pr__res_high_po_0p35 l=58.47 $ 1/6 of the ladder less the switch
xrb vvar vhi vss sky130_fd_pr__res_high_po_0p35 l=68.99 $ 0.1933 of the ladder
xrc vhi vamp vss sky130_fd_pr__res_high_po_0p35 l=47.52 $ 0.134 of the ladder, longer by what xrca gave up
xrca vamp vmid vss sky130_fd_pr__res_high_po_0p35 l=12.05 $ 0.036 of the ladder, the amplitude detector's threshold above vmid; cut from 0.04, whose trip rose with the supply past 320 mV at fast
xrd vmid vlo vss sky130_fd_pr__res_high_po_0p35 l=60.54 $ 0.17 of the ladder
xre vlo vss vss sky130_fd_pr__res_high_po_0p35 l=107.58 $ 0.30 of the ladder
xcvl vlo vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF filters the reference of the V/R loop
xcvv vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF filters the varactor bias

* CAL LADDER
* 16.2 kOhm switched in parallel while cal is high, so the taps carry 110 uA and settle the forced
* filter node within the trim waits. The tap gates carry only the difference of the two ladders.
xpk kt caln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=4 m=4 $ about 200 Ohm at 110 uA
xrf kt kh vss sky130_fd_pr__res_high_po_1p41 l=23.22 $ 0.36 of the cal ladder less the switch
xrg kh km vss sky130_fd_pr__res_high_po_1p41 l=10.75 $ 0.17 of the cal ladder
xrh km kl vss sky130_fd_pr__res_high_po_1p41 l=10.75 $ 0.17 of the cal ladder
xri kl kb vss sky130_fd_pr__res_high_po_1p41 l=19.49 $ 0.30 of the cal ladder less the switch
xnk kb calp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=2 m=2 $ about 90 Ohm at 110 uA
xnth kh calp vhi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tap gate, carries microamps
xpth kh caln vhi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tap gate, carries microamps
xntm km calp vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tap gate, carries microamps
xptm km caln vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tap gate, carries microamps
xntl kl calp vlo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tap gate, carries microamps
xptl kl caln vlo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tap gate, carries microamps

* V/R LOOP
* The loop holds rx at vlo, so the reference is 0.30 vdd over 108 kOhm of res_high_po, 5 uA at typical.
* The tail of the error amplifier is a long pmos switched by en, never derived from the loop
* itself, so the loop has no zero-current state and starts whenever en rises.
xpt ot enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ about 0.5 uA tail, the loop settles within 3 us of en
xpa oa vlo ot vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pmos pair works at a 0.5 V input
xpb og rx ot vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pmos pair works at a 0.5 V input
xna oa oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load, long for gain
xnb og oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror load, long for gain
xcc og vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF sets the dominant pole
xnr pr og rx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=4 m=4 $ low threshold keeps og within the amplifier's swing
xrr rx vss vss sky130_fd_pr__res_high_po_0p35 l=107.58 $ 108 kOhm, same length as xre
xng og enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ holds the loop off while en is low
xpr pr pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror master, 8 um2 for low flicker
xpg pr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ shuts the mirror while en is low

* OUTPUTS
* iref leaves this cell as a 5 uA current sourced into the pump's nmos diode.
xpo iref pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1, same shape as the master
xpm nt pr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 into the tail sink, same shape as the master
xnt nt nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sink master, 32 um2 because its flicker is multiplied by 216 into the tail
* The V/R reference runs 17 % low at slow, so the sink has twelve units to give the tail about
* 0.8 mA there. That costs about 1 mA at typical and 1.2 mA at fast.
xns vtd nt vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 mult=12 m=12 $ twelve units of the master, 60 uA
xpv vtd vtd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ the oscillator tail's reference unit, kept short for the tail's headroom

* TAIL FILTER
* The tail multiplies the voltage noise of vtd by its 8 mS, so vtail reaches the tail's gate through
* about 4 MOhm and 46 pF, a corner near 900 Hz. The resistor is a chain of long nmos devices in
* triode, gates at vdd. Poly of that value would be 3.6 mm of res_high_po, and the 2 kOhm/sq poly
* is modelled without thermal noise, so its figures would be optimistic.
* cal bypasses the chain, so vtail settles within BIAS in well under 1 us. The chain alone would
* take about 1 ms.
xrt1 vtd vdd vr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 0.24 MOhm at slow, the longest binned nmos
xrt2 vr1 vdd vr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt3 vr2 vdd vr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt4 vr3 vdd vr4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt5 vr4 vdd vr5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt6 vr5 vdd vr6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt7 vr6 vdd vr7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt8 vr7 vdd vr8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt9 vr8 vdd vr9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt10 vr9 vdd vr10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt11 vr10 vdd vr11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt12 vr11 vdd vr12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt13 vr12 vdd vr13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt14 vr13 vdd vr14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt15 vr14 vdd vr15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xrt16 vr15 vdd vtail vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xrt1
xst vtd calp vtail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bypass while cal is high, under 2 kOhm
xct vtail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 mult=240 m=240 $ 27 pF of inverted gate, 9600 um2
xctm vtail vdd sky130_fd_pr__cap_mim_m3_1 w=98 l=98 $ 19 pF of MIM above the gate capacitor
xpvo vtail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ turns the oscillator tail off at once while en is low

* WIRES
cw1 iref vss 3f $ wire estimate, route to the pump
cw2 vtail vss 10f $ wire estimate, route to the oscillator
cw3 vlo vss 5f $ wire estimate, filter and comparators
cw4 vmid vss 5f $ wire estimate, filter
cw5 vhi vss 5f $ wire estimate, filter and comparators
cw6 vvar vss 10f $ wire estimate, route to the oscillator
.ends bias
