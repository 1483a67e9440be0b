* Zinchop chopping generator in d_cosim driving the chopper drivers
.include cells/chopdrv.spice

.param Ts=4.808n tclk0=1n
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* clock pin, 208 MHz through 50 Ohm with 50 ps edges
Vclk clksrc 0 pulse(0 {vdd} {tclk0} 50p 50p {Ts/2-50p} {Ts})
Rclk clksrc clk 50
Xclk clk clkc clkd clkh clkg vdd 0 clkbuf
* comparator and DAC latch clock loads
Cclkc clkc 0 60f
Cclkd clkd 0 10f

* RST_N released at 20 ns, CHOP_EN raised at 40 ns and dropped mid-frame at 250 ns
Vrst rst 0 pwl(0 0 20n 0 20.05n {vdd})
Ven en 0 pwl(0 0 40n 0 40.05n {vdd} 250n {vdd} 250.05n 0)

* generator
* d_cosim takes the vectors most significant bit first, as {CHOP_EN, RST_N, CLK} and {C, B, A}
Ain [en rst clkg] [en_d rst_d clk_d] tologic
Agen [en_d rst_d clk_d] [c_d b_d a_d] chopgen
Aout [c_d b_d a_d] [c b a] toanalog
* One threshold for both levels. An unknown band between them would hand Icarus a 1-x-0
* sequence on every falling clock edge, which it counts as two negedges.
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model chopgen d_cosim(simulation="ivlng" sim_args=["$ROOT/build/chopgen/chopgen.vvp"] delay=20p)
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)

* chopper drivers into the switch gates of one path each
Xdrv clkh a b c cha chab chb chbb chc chcb vdd 0 chopdrv
Cla cha 0 50f
Clab chab 0 50f
Clb chb 0 50f
Clbb chbb 0 50f
Clc chc 0 50f
Clcb chcb 0 50f

.tran 20p 340n

.control
run

* one chopping edge per period
* Edges are counted in windows that open at the rising clock edge at the pin. The flip-flops
* move after the falling edge, so every chopping edge falls well inside its window.
linearize v(vdd) v(cha) v(chb) v(chc)
let vth = v(vdd)[0] / 2
let npts = length(time)
let tstep = time[1] - time[0]
let sa = v(cha) gt vth
let sb = v(chb) gt vth
let sc = v(chc) gt vth
let toggles = abs(sa[1,npts-1] - sa[0,npts-2]) + abs(sb[1,npts-1] - sb[0,npts-2]) + abs(sc[1,npts-1] - sc[0,npts-2])
let nperiods = floor((time[npts-1] - 1n) / 4.808n) - 1
let toggles_ok = length(toggles) gt 1000
let counts = vector(nperiods) * 0 - 1
let k = 0
while k lt nperiods
  let lo = ceil((1n + k * 4.808n - time[0]) / tstep)
  let hi = ceil((1n + (k + 1) * 4.808n - time[0]) / tstep) - 1
  let counts[k] = mean(toggles[lo,hi]) * (hi - lo + 1)
  let k = k + 1
end

let first = -1
let last = -1
let k = 0
while k lt nperiods
  if counts[k] gt 0.5
    if first lt 0
      let first = k
    end
    let last = k
  end
  let k = k + 1
end

* a failed let keeps no value, so the figures are printed only when every check was computed
let good = 0
let counts_ok = vecmin(counts) gt -0.5
let good = toggles_ok * counts_ok * (first ge 0)
if good lt 0.5
  echo "error: edge counting failed or no chopping edge seen"
else
  let bad = 0
  let k = first
  while k le last
    if abs(counts[k] - 1) gt 0.5
      let bad = bad + 1
    end
    let k = k + 1
  end
  let chop_periods = last - first + 1
  echo "chop_periods = $&chop_periods"
  echo "edges_bad_periods = $&bad"
end
.endc

.end
