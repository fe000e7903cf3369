.subckt pfd ref fb up upb dn dnb vdd vss

* REF FLOP
xmp1r pr ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ precharges pr while ref is low
xmn1r pr rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ discharges pr within the reset pulse
xmp2r qr pr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ restores qr once pr falls
xmn2r qr ref sr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pair at twice minimum width for a fast fall of qr
xmn3r sr pr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ same as xmn2r
xmp4r ar qr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ balanced inverter, light load on qr
xmn4r ar qr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum width

* FB FLOP
xmp1f pf fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmn1f pf rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmp2f qf pf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmn2f qf fb sf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmn3f sf pf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmp4f af qf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref flop
xmn4f af qf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of the ref flop

* RESET AND DELAY
xmp9a rn ar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nand of both flops
xmp9b rn af vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ nand of both flops
xmn9a rn ar n9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked, so twice the inverter width
xmn9b n9 af vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked, so twice the inverter width
xmp10 d1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ long channel sets the reset delay
xmn10 d1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long channel sets the reset delay
xmp11 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ long channel sets the reset delay
xmn11 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long channel sets the reset delay
xmp12 rst d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ drives both reset gates and the wire
xmn12 rst d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ drives both reset gates and the wire

* UP DRIVERS
* The pump steers with pmos switches, so both lines fall fast and rise slowly. The dump switch then
* closes before the output switch opens, and the source node never floats. Pull-ups of minimum width
* left upb rising 64 ps after dn fell at ss and -20 C, which held the up switch on too long and moved
* the lock offset at vmid by about -20 ps.
xmp5r br ar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ balanced inverter
xmn5r br ar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum width
xmp6r up br vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ pull-up as wide as the pull-down, pmos mobility keeps make before break
xmn6r up br vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ strong pull-down, make before break
xmn7r ar vdd tr vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ pass gate matches one inverter delay, so upb aligns with up
xmp7r ar vss tr vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ pass gate matches one inverter delay, so upb aligns with up
xmp8r upb tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ pull-up as wide as the pull-down, pmos mobility keeps make before break
xmn8r upb tr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ strong pull-down, make before break

* DOWN DRIVERS
* The pump steers with nmos switches, so both lines rise fast and fall slowly.
xmp5f bf af vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ balanced inverter
xmn5f bf af vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum width
xmp6f dn bf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ strong pull-up, make before break
xmn6f dn bf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-down, make before break
xmn7f af vdd tf vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ pass gate matches one inverter delay, so dnb aligns with dn
xmp7f af vss tf vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ pass gate matches one inverter delay, so dnb aligns with dn
xmp8f dnb tf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ strong pull-up, make before break
xmn8f dnb tf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-down, make before break

* WIRES
cw1 up vss 2f $ wire estimate, route to the pump
cw2 upb vss 2f $ wire estimate, route to the pump
cw3 dn vss 2f $ wire estimate, route to the pump
cw4 dnb vss 2f $ wire estimate, route to the pump
cw5 rst vss 1.5f $ wire estimate, reset runs to both flops
cw6 rn vss 0.5f $ wire estimate
.ends pfd
