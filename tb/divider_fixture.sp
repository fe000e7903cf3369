* Divider clock path as the oscillator drives it. A differential sine at the tank's amplitude
* reaches divbuf through the tank's own impedance at resonance, Q omega L / 2 = 202 Ohm a side for
* the 16 nH coil of Q 10. Only divbuf's 35 fF coupling capacitor loads it, so the source
* impedance sets no edge and divbuf alone shapes clk.
.subckt divider_drive outp outn clk vdd_divbuf vss params: freq=434e6 vtank=0.5 vcm=0.9
vsp sp vss sin({vcm} {vtank/2} {freq} 0 0 0)
vsn sn vss sin({vcm} {vtank/2} {freq} 0 0 180)
rsp sp outp 202
rsn sn outn 202
xdivbuf outp outn clk vdd_divbuf vss divbuf
cw_clk clk vss 10f $ wire estimate, divbuf to prescaler
.ends divider_drive
