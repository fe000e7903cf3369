.subckt vco_core outp outn vtail vdd vss
r1 outp outn 1k
.ends
