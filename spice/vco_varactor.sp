.subckt vco_varactor outp outn vctrl vvar vdd vss

* CONTROL
* vctrl reaches the common gate node, a virtual ground for the tank, so this resistor carries
* no tank current and only sets the pole of the vctrl load.
xrg vctrl g vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm
cwg g vss 5f $ wire estimate

* VARACTOR SECTIONS
* Inversion mode: the n-well sits at vdd, so the channel never accumulates. The low-threshold
* device puts the C-V step inside the control range with its drains at or below vdd. Three
* sections whose drains sit 0.2 V apart spread the step over the range.

* SECTION LOW, CENTRE NEAR VCTRL = 0.65 V
xcp_low outp xp_low sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, about 2.6 times the pfet's maximum
xcn_low outn xn_low sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matches xcp_low
xvp_low xp_low g xp_low vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 120 um, 0.49 pF in inversion
xvn_low xn_low g xn_low vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xvp_low
xrp_low tlow xp_low vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, about 1.5 % of tank Q, drains settle in about 40 ns
xrn_low tlow xn_low vss sky130_fd_pr__res_high_po_0p35 l=10 $ matches xrp_low
cwp_low xp_low vss 3f $ wire estimate
cwn_low xn_low vss 3f $ wire estimate

* SECTION MID, CENTRE NEAR VCTRL = 0.85 V
xcp_mid outp xp_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, about 2.6 times the pfet's maximum
xcn_mid outn xn_mid sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matches xcp_mid
xvp_mid xp_mid g xp_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 120 um, 0.49 pF in inversion
xvn_mid xn_mid g xn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xvp_mid
xrp_mid vvar xp_mid vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, about 1.5 % of tank Q, drains settle in about 40 ns
xrn_mid vvar xn_mid vss sky130_fd_pr__res_high_po_0p35 l=10 $ matches xrp_mid
cwp_mid xp_mid vss 3f $ wire estimate
cwn_mid xn_mid vss 3f $ wire estimate

* SECTION HIGH, CENTRE NEAR VCTRL = 1.05 V
xcp_high outp xp_high sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.27 pF, about 2.6 times the pfet's maximum
xcn_high outn xn_high sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ matches xcp_high
xvp_high xp_high g xp_high vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 120 um, 0.49 pF in inversion
xvn_high xn_high g xn_high vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matches xvp_high
xrp_high thigh xp_high vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, about 1.5 % of tank Q, drains settle in about 40 ns
xrn_high thigh xn_high vss sky130_fd_pr__res_high_po_0p35 l=10 $ matches xrp_high
cwp_high xp_high vss 3f $ wire estimate
cwn_high xn_high vss 3f $ wire estimate

* OFFSET TAPS
* The ladder passes the same current above and below vvar, so vvar sees no load at its nominal
* 5/6 of vdd. The bias cell's vvar is a tap of a 360 kOhm ladder, too weak to absorb the charge that
* the tank's common-mode step at start-up pushes through the coupling caps, so this ladder carries
* 100 uA and the taps recover in about 50 ns. The wide resistor keeps the contact heads (about
* 0.28 kOhm) a small share.
xr1 vdd thigh vss sky130_fd_pr__res_high_po_1p41 l=3.13 $ 1 kohm, vvar + 0.2 V
xr2 thigh vvar vss sky130_fd_pr__res_high_po_1p41 l=7.48 $ 2 kohm
xr3 vvar tlow vss sky130_fd_pr__res_high_po_1p41 l=7.48 $ 2 kohm, vvar - 0.2 V
xr4 tlow vss vss sky130_fd_pr__res_high_po_1p41 l=55.24 $ 13 kohm
cwl tlow vss 3f $ wire estimate
cwh thigh vss 3f $ wire estimate
.ends vco_varactor
