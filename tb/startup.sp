* Zinchop bias start-up from a supply ramp, with the whole modulator as its load

.include cells/ota1.spice
.include cells/int1.spice
.include cells/int2.spice
.include cells/chopdrv.spice

* chopping generator, compiled by make build
.model chopgen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/chopgen/chopgen.vvp"] delay=20p)

* rshunt puts 1 TOhm from every node to ground, as in the dc deck: in the CI run of e1c69c2 the
* run at ss, 1.08 V, -40 C with the 10 us ramp stopped with "timestep too small" at 6.2 us,
* 0.67 V into the ramp, and with rshunt the same run goes through.
.option method=gear reltol=1e-4 rshunt=1e12

* Same default as the dc bench; the crossings set it from the command line.
.param vicm = {vdd < 1.1 ? 0.225 : 0.175}

* supplies, ramped from 0 in ramp_us
Vsupply vdds 0 pwl(0 0 {ramp_us*1u} {vdd})
Rsupply vdds vdd 0.5
Vreference vrefs 0 pwl(0 0 {ramp_us*1u} {vrefp})
Rreference vrefs vrefp 10
Vramp ramp_end 0 {ramp_us}
Rramp ramp_end 0 1meg

* pins held still through their source impedance
* The clock stays low, so the comparator, DAC and chopper flip-flops hold whatever state they
* powered up in, and the bias sees the integrators' static load.
Rclock clk 0 50
Rreset rst_n 0 50
Rchop chop_en 0 50
Vinp inps 0 {vicm}
Rinp inps inp 25
Vinn inns 0 {vicm}
Rinn inns inn 25

* the top level as in cells/zinchop.spice, with a current probe in each bias line
Xclock clk clkc clkd clkh clkg vdd 0 clkbuf
Xbias vdd 0 ib1 ib2 vcm bias
Vm1 ib1_load ib1 0
Vm2 ib2_load ib2 0
Xint1 inp inn d1p d1n v2p v2n v1p v1n v1p v1n vx1p vx1n cha chab chb chbb chc chcb ib1_load vcm vdd 0 int1
Xint2 v1p v1n d2p d2n v2p v2n ib2_load vcm vdd 0 int2
Xcmp v2p v2n d2p d2n clkc q qb vdd 0 comparator
Xdac q qb clkd d1p d1n d2p d2n dout vrefp vdd 0 dac
Cdout dout 0 50f
Agenin [chop_en rst_n clkg] [gen grst gclk] startup_tologic
Agen [gen grst gclk] [gc gb ga] chopgen
Agenout [gc gb ga] [c b a] startup_toanalog
.model startup_tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model startup_toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
Xchop clkh a b c cha chab chb chbb chc chcb vdd 0 chopdrv

* The comparator's SR latch resolves from its power-up state near 0.69 V at the slow corner, and
* with longer steps the Newton iterations lose it there (timestep too small).
.tran 5n {ramp_us*1u + 6u} 0 2n

.control
save v(ramp_end) i(Vm1) i(Vm2)
run
linearize v(ramp_end) i(Vm1) i(Vm2)
let tramp = v(ramp_end)[0] * 1u
let npts = length(time)
let tstop = time[npts-1]
let index = vector(npts)
let ia = i(Vm1)
let ib = i(Vm2)

* final value from the last microsecond, and a check that it no longer drifts
let late = time ge (tstop - 1u)
let early = (time ge (tstop - 2u)) * (time lt (tstop - 1u))
let fin1 = mean(ia * late) / mean(late)
let fin2 = mean(ib * late) / mean(late)
let prev1 = mean(ia * early) / mean(early)
let prev2 = mean(ib * early) / mean(early)

* last sample outside the 5 % band
let out1 = abs(ia - fin1) gt (0.05 * fin1)
let out2 = abs(ib - fin2) gt (0.05 * fin2)
let last1 = time[vecmax(out1 * index)]
let last2 = time[vecmax(out2 * index)]

* checks, preset so that a failed let cannot pass as a result
let started = -1
let steady = -1
* ib1 is two units, ib2 one
let started = (fin1 gt 6u) * (fin2 gt 3u) * (fin1 lt 60u) * (fin2 lt 30u)
let steady = (abs(prev1 - fin1) lt 0.01 * fin1) * (abs(prev2 - fin2) lt 0.01 * fin2)
let computed = (started gt -0.5) * (steady gt -0.5)
let good = started * steady
if computed lt 0.5
  echo "error: the start-up measures could not be computed"
else
  if good gt 0.5
    let settle = last1 - tramp
    if (last2 - tramp) gt settle
      let settle = last2 - tramp
    end
    if settle lt 0
      let settle = 0
    end
    let settle_us = settle / 1u
    let ib1_ua = fin1 / 1u
    let ib2_ua = fin2 / 1u
    echo "ib1_ua = $&ib1_ua"
    echo "ib2_ua = $&ib2_ua"
    echo "settle_us = $&settle_us"
  else
    * A bias that never starts, or still drifts at the end, has not settled within the
    * simulated window, so the window after the ramp is printed as a lower bound and fails the row.
    let settle_us = (tstop - tramp) / 1u
    echo "bias did not start or did not settle within the simulated window"
    echo "settle_us = $&settle_us"
  end
end
.endc

.end
