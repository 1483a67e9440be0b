* Zinchop whole modulator, DC input, from the operating point to 208 counted periods

.include cells/ota1.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/chopdrv.spice
.include cells/zinchop.spice

* chopping generator, compiled by make build
.model chopgen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/chopgen/chopgen.vvp"] delay=20p)

* timing
* The run starts from the operating point with both integrators held at balance (.ic below) and
* the reset released at once, so the bias cell is settled from the start. What still settles is
* OTA1's bias line and CMFB with the loop running: the supply current is within 0.5 % of its
* final value from period 64 at tt and from period 100 at ss, 1.08 V, -40 C. dc_post fails the
* run if it still drifts across the counted window. Start-up from a supply ramp is the startup
* bench's.
.param tper = {1/208e6}
.param tclk0 = 1n
.param trst = 0.5n
.param kcount = {vdd < 1.1 ? 100 : 64}
.param tstop = {tclk0 + (kcount + 208 + 1) * tper}

* The slow corner (the only one below 1.1 V) runs at the top of the permitted input
* common mode, 0.225 V, because that is where vx1 has the least headroom.
.param vicm = {vdd < 1.1 ? 0.225 : 0.175}

.csparam supply = {vdd}
.csparam tper = {tper}
.csparam tclk0 = {tclk0}
.csparam kcount = {kcount}
.csparam tstop = {tstop}

* supplies through their pin resistance
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 0.5
Vreference vrefs 0 {vrefp}
Rreference vrefs vrefp 10

* clock and controls through 50 Ohm with 50 ps edges
Vclock clks 0 pulse(0 {vdd} {tclk0} 50p 50p {tper/2 - 50p} {tper})
Rclock clks clk 50

* time-step guide, at the low supply only
* Nothing is connected to Vguide. Its corners, every 0.1 ns from 0.35 to 1.45 ns after each
* rising CLK edge, are breakpoints, where the solver restarts with short steps, and that is
* where the comparator resolves at the slow corner (up to 1.48 ns). The chopping edges come
* after the falling edge, so no other edge shortens the steps there: without the guide every
* 1024-period sine record at ss, 1.08 V, -40 C and the dc run at ss, 1.08 V, 85 C, -0.5 FS
* ended in "timestep too small" 0.6 to 0.8 ns after a rising edge, and with four corners up to
* 0.75 ns, 1.0 ns after one. At 1.2 V and 1.32 V the comparator resolves within the short
* steps that follow the clock edge, no run stopped there without the guide, and the guide
* would cost those runs about a fifth more time points.
.if (vdd < 1.1)
Vguide guide 0 pwl(0 0 0.35n 0 0.45n 1 0.55n 0 0.65n 1 0.75n 0 0.85n 1 0.95n 0 1.05n 1 1.15n 0
+ 1.25n 1 1.35n 0 1.45n 1 {tper} 0) r=0 td={tclk0}
Rguide guide 0 1k
.endif

Vreset rsts 0 pwl(0 0 {trst} 0 {trst + 50p} {vdd})
Rreset rsts rst_n 50
Vchop chops 0 {vdd}
Rchop chops chop_en 50

* DC input through 25 Ohm per side
Vinp inps 0 {vicm + 0.2 * dc_fs}
Rinp inps inp 25
Vinn inns 0 {vicm - 0.2 * dc_fs}
Rinn inns inn 25

Xdut vdd 0 vrefp inp inn clk rst_n chop_en dout zinchop
Cdout dout 0 50f

* The latches start in one state, so that the operating point does not leave them half way, and
* the integrators, which have no DC operating point with the DAC held, start at balance. Both are
* released when the transient starts.
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.ic v(xdut.v1p)={0.375*vdd} v(xdut.v1n)={0.375*vdd} v(xdut.v2p)={0.375*vdd} v(xdut.v2n)={0.375*vdd}

* The d_cosim generator makes ngspice cut trtol from 7 to 1, which doubles the time points at
* every clock edge, so xtrtol puts back ngspice's usual 7. With 10 the slow corner ends in
* "timestep too small", and with 7 alone so did tt at 0 FS, after the internal node of an
* rppd segment of OTA1's sense resistor went singular. rshunt puts 1 TOhm from every node to
* ground, 1 pA per volt, which holds that node. The 300 ps maximum step is reached only between
* the clock edges. Against xtrtol=3 and 100 ps the bit density moved by at most one bit at every
* corner tried (the pattern of bits moves, as it does with any change of the time steps).
.option method=gear klu rshunt=1e12
.tran 20p {tstop} 0 300p

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(dout) v(inp) v(inn) v(vdd) v(vrefp) i(vsupply) i(vreference) v(xdut.cha) v(xdut.chb) v(xdut.chc) v(xdut.xcmp.cp) v(xdut.xcmp.cn) v(xdut.v2p) v(xdut.v2n) v(xdut.vx1p) v(xdut.vx1n) v(xdut.v1p) v(xdut.v1n) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n)
run
echo "vdd $&supply" > dc_setup.txt
echo "tper $&tper" >> dc_setup.txt
echo "tclk0 $&tclk0" >> dc_setup.txt
echo "kcount $&kcount" >> dc_setup.txt
wrdata dc.dat v(dout) v(inp) v(inn) v(vdd) v(vrefp) i(vsupply) i(vreference) v(xdut.cha) v(xdut.chb) v(xdut.chc) v(xdut.xcmp.cp) v(xdut.xcmp.cn) v(xdut.v2p) v(xdut.v2n) v(xdut.vx1p) v(xdut.vx1n) v(xdut.v1p) v(xdut.v1n) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n)
rusage all
.endc
.end
