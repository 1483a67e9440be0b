Zinchop model parameters: whole modulator over thirty periods from its operating point, chopper and DAC timing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/bias.spice
.include cells/clkbuf.spice
.include cells/comparator.spice
.include cells/dac.spice
.include cells/chopff.spice
.include cells/chopdrv.spice
.include cells/ota2.spice
.include cells/int2.spice
.include cells/zinchop.spice

.model chopgen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/chopgen/chopgen.vvp"] delay=20p)

* timing
* From the operating point the reset is released at once and chopping is enabled from the
* start, so the generator, which steps on the rising CLK edges, starts its first frame four
* edges after the first clock, and the chopper flip-flops take each step at the falling edge
* after it: path B chops in the fifth, eighteenth and thirty-first periods and path C in the
* eleventh and twenty-fourth. With a supply ramp (ramp = 1) the bias settles for 200 ns before
* the clock starts.
.param ramp = $RAMP
.param tper = {1/208e6}
.param tclk0 = {ramp ? 200n : 0.5n}
.param trst = {ramp ? 150n : 0.2n}
.param tstop = {tclk0 + $PERIODS * tper}
.param vicm = {vdd < 1.1 ? 0.225 : 0.175}
.csparam tper = {tper}
.csparam tclk0 = {tclk0}

* supplies, stepped on at t = 0 by the operating point or ramped over 20 ns
Vsupply vdds 0 pwl(0 {ramp ? 0 : vdd} 20n {vdd})
Rsupply vdds vdd 0.5
Vreference vrefs 0 pwl(0 {ramp ? 0 : vrefp} 20n {vrefp})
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

* inputs at the common mode through 25 Ohm per side
Vinp inps 0 {vicm}
Rinp inps inp 25
Vinn inns 0 {vicm}
Rinn inns inn 25

Xdut vdd 0 vrefp inp inn clk rst_n chop_en dout zinchop
Cdout dout 0 50f

* The comparator's SR latch and the DAC latch start in one state, so that the operating point
* does not leave them half way.
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

* Neither integrator has a DC operating point with the DAC held, so the operating point holds
* their outputs at balance and the transient releases them. From railed outputs the loop took
* more than ten periods to start toggling at the slow corner.
.ic v(xdut.v1p)={ramp ? 0 : 0.375*vdd} v(xdut.v1n)={ramp ? 0 : 0.375*vdd}
.ic v(xdut.v2p)={ramp ? 0 : 0.375*vdd} v(xdut.v2n)={ramp ? 0 : 0.375*vdd}

* Gear integration as in the dc bench, for its generator time-reversal hazard. With xtrtol=7
* and 100 ps steps the chopper delays come out about 8 ps late and the DAC timing within 1 ps
* of a run at xtrtol=1 and 20 ps, at a quarter of its cost.
.option method=gear klu
.tran 5p {tstop} 0 100p

.control
set noaskquit
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
echo "pass 1" > scalars.txt
save v(clk) v(xdut.cha) v(xdut.chab) v(xdut.chb) v(xdut.chbb) v(xdut.chc) v(xdut.chcb) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(dout)
run
wrdata modulator.dat v(clk) v(xdut.cha) v(xdut.chab) v(xdut.chb) v(xdut.chbb) v(xdut.chc) v(xdut.chcb) v(xdut.d1p) v(xdut.d1n) v(xdut.d2p) v(xdut.d2n) v(dout)
echo "tper $&tper" >> scalars.txt
echo "tclk0 $&tclk0" >> scalars.txt
echo "done 1" >> scalars.txt
.endc
.end
