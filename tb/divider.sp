divider testbench, cycle count of every divider period at 434 and 460 MHz
.include spice/prescaler.sp
.include spice/pcounter.sp
.include spice/divider.sp
.include spice/divbuf.sp
.include tb/divider_fixture.sp
.include tb/drive_floor.sp

.param fslow=434e6 ffast=460e6

* SUPPLIES
* The 434 MHz divider is built from its two leaves so that each has its own supply.
vpre vdd_pre 0 {vdd}
vcnt vdd_cnt 0 {vdd}
vdiv vdd_div 0 {vdd}
vdivbuf vdd_divbuf 0 {vdd}

* CLOCKS THROUGH DIVBUF
xdrivea outpa outna clka vdd_divbuf 0 divider_drive freq={fslow} vtank={vtank} vcm={0.5*vdd}
xdriveb outpb outnb clkb vdd_divbuf 0 divider_drive freq={ffast} vtank={vtank} vcm={0.5*vdd}

* DIVIDERS
xprea clka mca prea vdd_pre 0 prescaler
xcnta prea pa0 pa1 pa2 pa3 sa mca diva vdd_cnt 0 pcounter
cprea prea 0 3f $ wire estimates of the divider assembly
cmca mca 0 1f $ wire estimates of the divider assembly
xdivb clkb pb0 pb1 pb2 pb3 sb divb vdd_div 0 divider

* LOADS
* PFD fb input and the modulator clock pin on div_out, and the band-search counter on pre_out.
cdiva diva 0 10f
cdivb divb 0 10f
clogica prea 0 5f

* MODULATOR STAND-IN
* A 4-bit period index, clocked by div_out, selects N from a 16-entry table. The table value is
* registered on the next rising edge of div_out with a 1.5 ns clock-to-output delay, like the
* modulator's output registers, and reaches the pins through 1 kOhm with 200 ps edges.
* The registers start at N = 12, then N = 9 16 9 10 11 12 13 14 15 16 12 16 14 16 15 16. The first
* nine periods hold every ratio and both extreme steps in 109 clock cycles.
.model sense adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p)
.model high d_pullup(load=1f)
.model toggle d_tff(clk_delay=100p rise_delay=1p fall_delay=1p)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model modreg0 d_dff(clk_delay=1.499n rise_delay=1p fall_delay=1p ic=0)
.model modreg1 d_dff(clk_delay=1.499n rise_delay=1p fall_delay=1p ic=1)
.model table_p0 d_lut(table_values="0001100110001010" rise_delay=1p fall_delay=1p)
.model table_p1 d_lut(table_values="0000011110101010" rise_delay=1p fall_delay=1p)
.model table_p2 d_lut(table_values="1011111110101010" rise_delay=1p fall_delay=1p)
.model table_p3 d_lut(table_values="0100000001010101" rise_delay=1p fall_delay=1p)
.model table_s d_lut(table_values="1010101010000010" rise_delay=1p fall_delay=1p)
ahigh one high

asensea [diva] [da] sense
atoga0 one da null null ia0 null toggle
atoga1 ia0 da null null ia1 null toggle
aanda2 [ia0 ia1] ta2 gate
atoga2 ta2 da null null ia2 null toggle
aanda3 [ia0 ia1 ia2] ta3 gate
atoga3 ta3 da null null ia3 null toggle
alutap0 [ia0 ia1 ia2 ia3] na0 table_p0
alutap1 [ia0 ia1 ia2 ia3] na1 table_p1
alutap2 [ia0 ia1 ia2 ia3] na2 table_p2
alutap3 [ia0 ia1 ia2 ia3] na3 table_p3
alutas [ia0 ia1 ia2 ia3] nas table_s
arega0 na0 da null null qa0 null modreg0
arega1 na1 da null null qa1 null modreg1
arega2 na2 da null null qa2 null modreg1
arega3 na3 da null null qa3 null modreg0
aregas nas da null null qas null modreg0
adrivea [qa0 qa1 qa2 qa3 qas] [pa0_src pa1_src pa2_src pa3_src sa_src] drive
rpa0 pa0_src pa0 1k
rpa1 pa1_src pa1 1k
rpa2 pa2_src pa2 1k
rpa3 pa3_src pa3 1k
rsa sa_src sa 1k

asenseb [divb] [db] sense
atogb0 one db null null ib0 null toggle
atogb1 ib0 db null null ib1 null toggle
aandb2 [ib0 ib1] tb2 gate
atogb2 tb2 db null null ib2 null toggle
aandb3 [ib0 ib1 ib2] tb3 gate
atogb3 tb3 db null null ib3 null toggle
alutbp0 [ib0 ib1 ib2 ib3] nb0 table_p0
alutbp1 [ib0 ib1 ib2 ib3] nb1 table_p1
alutbp2 [ib0 ib1 ib2 ib3] nb2 table_p2
alutbp3 [ib0 ib1 ib2 ib3] nb3 table_p3
alutbs [ib0 ib1 ib2 ib3] nbs table_s
aregb0 nb0 db null null qb0 null modreg0
aregb1 nb1 db null null qb1 null modreg1
aregb2 nb2 db null null qb2 null modreg1
aregb3 nb3 db null null qb3 null modreg0
aregbs nbs db null null qbs null modreg0
adriveb [qb0 qb1 qb2 qb3 qbs] [pb0_src pb1_src pb2_src pb3_src sb_src] drive
rpb0 pb0_src pb0 1k
rpb1 pb1_src pb1 1k
rpb2 pb2_src pb2 1k
rpb3 pb3_src pb3 1k
rsb sb_src sb 1k

* RUN
* 330 ns holds a start-up period of up to 16 cycles, the registers' first N = 12 and the nine
* periods of the table's start at 434 MHz (316 ns), with 14 ns to spare.
* The A devices make ngspice cut trtol to 1 unless xtrtol is set. xtrtol = 7, the analog default,
* with steps of at most 60 ps (36 a cycle at 460 MHz) counts every period as a run at 43 ps and
* xtrtol = 3 does, in about 0.8 of its Newton iterations, and reads the clock to div_out delay
* up to 17 ps later. Steps of 100 ps miscount at fast and -20 C, and steps of 75 ps double the
* delay's spread from period to period, neither of which the circuit does.
.options method=trap
.control
set num_threads=1
set xtrtol=7
tran 60p 330n 0 60p
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clka) v(diva) v(pa0) v(pa1) v(pa2) v(pa3) v(sa) v(clkb) v(divb) v(pb0) v(pb1) v(pb2) v(pb3) v(sb) v(vdd_pre) v(vdd_cnt) i(vpre) i(vcnt)
.endc
.end
