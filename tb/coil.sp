* 16 nH differential coil, Q 10 at 403 MHz, as a symmetric pi model. omega L is 40.5 ohm there,
* so the series loss is 4.05 ohm. Each end has 100 fF to the substrate through 200 ohm.
.subckt coil outp outn
lp outp midp 8n
rs midp midn 4.05
ln midn outn 8n
csp outp subp 100f
rsp subp 0 200
csn outn subn 100f
rsn subn 0 200
.ends coil
