* Pulse-swallow divider, N = 2P + S from 9 to 16. Decks include prescaler.sp and pcounter.sp
* themselves.

.subckt divider clk p0 p1 p2 p3 s div_out vdd vss
xprescaler clk mc pre_out vdd vss prescaler
xcounter pre_out p0 p1 p2 p3 s mc div_out vdd vss pcounter

* WIRE LOADS
C1 pre_out vss 3f $ wire estimate
C2 mc vss 1f $ wire estimate
.ends divider
