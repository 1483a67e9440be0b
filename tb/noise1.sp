Zinchop noise1: input-referred noise of the first integrator at 1 MHz, a static estimate with the choppers held because ngspice has no periodic noise analysis
.include cells/ota1.spice
.include cells/int1.spice

* supplies through their pin resistance
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 0.5
Vreference vrefs 0 {vrefp}
Rreference vrefs vrefp 10

* bias cell, ib2 into the bias diode of OTA2
Xbias vdd 0 ib1 ib2 vcm bias
Xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* DAC held with d1p high, d1n low, latch transparent
Rq q 0 1k
Rqb qb vdd 1k
Rclk clk 0 1k
Xdac q qb clk d1p d1n d2p d2n dout vrefp vdd 0 dac
Cd2p d2p 0 20f
Cd2n d2n 0 20f
Cdout dout 0 50f

* load of v1: R2 of the second integrator into its virtual ground
Vx2 vx2 0 0.25
Xr2p v1p vx2 0 rppd w=1u l=64u b=0
Xr2n v1n vx2 0 rppd w=1u l=64u b=0

* differential input around the common mode, through the source resistance
Vicm icm 0 0.175
Vdiff diff 0 dc 0 ac 1
Einp inps icm vol='0.5*(v(srv) + v(srvf) + v(hold)) + 0.5*v(diff)'
Einn inns icm vol='-0.5*(v(srv) + v(srvf) + v(hold)) - 0.5*v(diff)'
Rsp inps inp 25
Rsn inns inn 25

* slow servo that balances v1, as in loop1
Gsrv 0 srv v1p v1n 1
Rsrv srv 0 1e6 noisy=0
Csrv srv 0 1e3

* power-up servo, as in loop1: balances v1 in the transient that finds the operating point,
* then off, with Vhold keeping the input offset it found
Gfast 0 srvf v1p v1n 1e-3
Rfast srvf 0 1e9 noisy=0
Rzero srvf srvz 100 noisy=0
Cfast srvz 0 5n
Vhold hold 0 0

Vv2 v2 0 0.45

* On chip op and v1p are one net, as are on and v1n.
Xdut inp inn d1p d1n v2 v2 v1p v1n v1p v1n vx1p vx1n 0 vdd 0 vdd 0 vdd ib1 vcm vdd 0 int1

* starting guess at the pins for the Newton solve after power-up
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25

.control
set noaskquit
set num_threads=1

* power-up: every source switched on at t = 0 through its pin resistance, 10 us to settle
alter @gfast[gain] = 1e-3
optran 0 0 0 10n 10u 0
op
set powerup = $curplot
let pu_v1p = v(v1p)
let pu_v1n = v(v1n)
let pu_hold = v(srv) + v(srvf)

* the same point by Newton and gmin stepping, servo held, for the noise run
alter @gfast[gain] = 0
alter @vhold[dc] = $&pu_hold
optran 1 1 1 10n 10u 0
op
strcmp fresh $curplot $powerup
let op_ok = 0
if $fresh = 0
  echo operating point refused because the DC solve after power-up did not converge
else
  let drift_p = abs(v(v1p) - {$powerup}.pu_v1p)
  let drift_n = abs(v(v1n) - {$powerup}.pu_v1n)
  let drift_mv = 500*(drift_p + drift_n + abs(drift_p - drift_n))
  let out_cm_err_mv = 500*(v(v1p) + v(v1n)) - 1000*v(vcm)
  echo out_cm_err_mv = $&out_cm_err_mv
  if drift_mv > 1
    echo operating point refused because the DC solve lands $&drift_mv mV away from the power-up state
  else
    if abs(out_cm_err_mv) > 50
      echo operating point refused because the output common mode is $&out_cm_err_mv mV from vcm and the limit is 50 mV
    else
      let op_ok = 1
    end
  end
end

if op_ok = 1
  noise v(v1p,v1n) vdiff lin 1 1e6 1e6 1
  let vn = 1e9*inoise_spectrum
  echo vn_1mhz_nv = $&vn
end
.endc
.end
