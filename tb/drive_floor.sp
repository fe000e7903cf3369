* DRIVE FLOOR
* The divider and prescaler speed benches drive divbuf with the tank at 200 mV differential peak,
* the floor of the oscillator's swing. The oscillator_amplitude row holds the vco bench's lowest
* swing (amplitude_min_mv, in the same terms) above it at every corner. The lowest swing of any
* corner or crossing is 272 mV, at slow transistors and -20 C (vco bench, schematic), so the floor
* sits 72 mV under it.
.param vtank=0.2
