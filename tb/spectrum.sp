* Zinchop whole modulator with a sine input, for the transistor spectrum (make spectrum)
* The same circuit, supplies, clock and start as the dc deck, with the DC input replaced by a
* -6 dBFS tone on a coherent bin of the counted record. No row judges it: a 4096-period record
* takes over an hour of one core, which is too long for CI.

.include cells/ota1.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/chopdrv.spice
.include cells/zinchop.spice

* chopping generator, compiled by make build
.model chopgen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/chopgen/chopgen.vvp"] delay=20p)

* The record comes from the command line, one --at each (signoff sim ... --at periods=4096 ...):
* periods counted, the tone's bin among them, its level in FS, its phase in degrees at the first
* counted rising edge, and chop (0 holds CHOP_EN low, to split the chopping from the rest).

* timing as in the dc deck: the warm-up ends where the dc deck's counted window starts
.param tper = {1/208e6}
.param tclk0 = 1n
.param trst = 0.5n
.param kcount = {vdd < 1.1 ? 100 : 64}
.param tstart = {tclk0 + kcount * tper}
.param tstop = {tclk0 + (kcount + periods + 1) * tper}
.param ftone = {tone_bin / (periods * tper)}
.param phase0 = {tone_phase - 360 * ftone * tstart}

* the slow corner runs at the top of the input common mode, as the dc deck does
.param vicm = {vdd < 1.1 ? 0.225 : 0.175}

.csparam supply = {vdd}
.csparam tper = {tper}
.csparam tclk0 = {tclk0}
.csparam kcount = {kcount}
.csparam periods = {periods}
.csparam tone_bin = {tone_bin}
.csparam tone_fs = {tone_fs}
.csparam tone_phase = {tone_phase}
.csparam chop = {chop}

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
Vchop chops 0 {chop * vdd}
Rchop chops chop_en 50

* the tone, 0.2 V per side at full scale, through 25 Ohm per side
Vinp inps 0 sin({vicm} {0.2 * tone_fs} {ftone} 0 0 {phase0})
Rinp inps inp 25
Vinn inns 0 sin({vicm} {-0.2 * tone_fs} {ftone} 0 0 {phase0})
Rinn inns inn 25

Xdut vdd 0 vrefp inp inn clk rst_n chop_en dout zinchop
Cdout dout 0 50f

* start as the dc deck: latches set, integrators at balance
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0
.ic v(xdut.v1p)={0.375*vdd} v(xdut.v1n)={0.375*vdd} v(xdut.v2p)={0.375*vdd} v(xdut.v2n)={0.375*vdd}

* integration settings of the dc deck, except xtrtol
* With the dc deck's xtrtol=7 a sine record ended in "timestep too small" at tt after 600 ns and
* at ss, 85 C with the choppers held; 5 ran 1024-period records at both corners.
.option method=gear klu rshunt=1e12
.tran 20p {tstop} 0 300p

.control
set xtrtol=5
set wr_singlescale
set wr_vecnames
save v(dout) v(inp) v(inn) i(vsupply) v(xdut.cha) v(xdut.chb) v(xdut.chc) v(xdut.v2p) v(xdut.v2n) v(xdut.vx1p) v(xdut.vx1n) v(xdut.v1p) v(xdut.v1n) v(xdut.d1p) v(xdut.d1n)
run
echo "vdd $&supply" > spectrum_setup.txt
echo "tper $&tper" >> spectrum_setup.txt
echo "tclk0 $&tclk0" >> spectrum_setup.txt
echo "kcount $&kcount" >> spectrum_setup.txt
echo "periods $&periods" >> spectrum_setup.txt
echo "tone_bin $&tone_bin" >> spectrum_setup.txt
echo "tone_fs $&tone_fs" >> spectrum_setup.txt
echo "tone_phase $&tone_phase" >> spectrum_setup.txt
echo "chop $&chop" >> spectrum_setup.txt
wrdata spectrum.dat v(dout) v(inp) v(inn) i(vsupply) v(xdut.cha) v(xdut.chb) v(xdut.chc) v(xdut.v2p) v(xdut.v2n) v(xdut.vx1p) v(xdut.vx1n) v(xdut.v1p) v(xdut.v1n) v(xdut.d1p) v(xdut.d1n)
echo "spectrum_periods = $&periods"
rusage all
.endc
.end
