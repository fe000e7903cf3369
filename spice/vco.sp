* Oscillator assembly without coil or buffers. Decks include vco_core.sp, vco_bank.sp and
* vco_varactor.sp themselves, so a deck that already holds the leaves gets no second copy.
.subckt vco outp outn vctrl vvar vtail tail0 tail1 tail2 tail3 band0 band1 band2 band3 vdd vss
xcore outp outn vtail tail0 tail1 tail2 tail3 vdd vss vco_core
xbank outp outn band0 band1 band2 band3 vdd vss vco_bank
xvaractor outp outn vctrl vvar vdd vss vco_varactor
.ends vco
