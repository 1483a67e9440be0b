Zinchop loop1: differential and common-mode loop gain of OTA1 in its integrator, choppers static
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
* Vmeter reads the DAC current of the low side, which OTA1's on output has to source.
Rq q 0 1k
Rqb qb vdd 1k
Rclk clk 0 1k
Xdac q qb clk d1p d1m d2p d2n dout vrefp vdd 0 dac
Vmeter d1m d1n 0
Cd2p d2p 0 20f
Cd2n d2n 0 20f
Cdout dout 0 50f

* load of v1: R2 of the second integrator into its virtual ground
Vx2 vx2 0 0.25
Xr2p v1p vx2 0 rppd w=1u l=64u b=0
Xr2n v1n vx2 0 rppd w=1u l=64u b=0

* input common mode and source resistance
.param vicm = 0.175
Vicm icm 0 {vicm}
Einp inps icm vol='0.5*(v(srv) + v(srvf) + v(hold))'
Einn inns icm vol='-0.5*(v(srv) + v(srvf) + v(hold))'
Rsp inps inp 25
Rsn inns inn 25

* The integrator has no DC feedback, so a very slow servo on the differential input
* balances v1 for the operating point. Its crossover is near 1 Hz, far below the loops.
Gsrv 0 srv v1p v1n 1
Rsrv srv 0 1e6 noisy=0
Csrv srv 0 1e3

* power-up servo
* The operating point comes from a transient from power-up, in which the slow servo cannot
* move. This faster one (PI, crossover near 1 MHz, same DC gain) balances v1 there. For the
* small-signal runs it is switched off and Vhold keeps the input offset it found.
Gfast 0 srvf v1p v1n 1e-3
Rfast srvf 0 1e9 noisy=0
Rzero srvf srvz 100 noisy=0
Cfast srvz 0 5n
Vhold hold 0 0

* second integrator outputs at their common mode
Vv2 v2 0 0.45

Xdut inp inn d1p d1n v2 v2 op on v1p v1n vx1p vx1n 0 vdd 0 vdd 0 vdd ib1 vcm vdd 0 int1

* starting guess at the pins for the small-signal runs, whose Newton solve must land on the power-up state
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25 v(op)={0.375*vdd} v(on)={0.375*vdd}

* loop probes between the OTA outputs and v1
* Both loops pass through these pins alone, the differential one through C1 and the
* common-mode one through the sense resistors as well. Tian's double injection gives
* T = -1/(1 - 1/(2(BC - AD) + A + D)) from a voltage run (A = v(op), B = i(Vt)) and a
* current run (C, D) at the same break.
Vtp op v1p dc 0 ac 0
Vtn on v1n dc 0 ac 0
Itp 0 op dc 0 ac 0
Itn 0 on dc 0 ac 0

* sourcing test after the small-signal runs: a 160 uA step drawn from v1n for 10 ns (the DAC
* step that on must source), then a draw that ramps to 1 mA in 200 ns. A ramp that never pulls
* the virtual ground 10 mV off is printed as the full 1000 uA.
Ipull v1n 0 dc 0 pwl(0 0 5n 0 5.05n 160u 15n 160u 15.05n 0 30n 0 230n 1m)

.option method=gear reltol=1e-4

.control
set noaskquit
set num_threads=1
set worst_dm = 1000
set worst_cm = 1000
set count_dm = 0
set count_cm = 0
set count_ota = 0
set worst_gain = 1000
set worst_gbw = 1e6

foreach tag 125 175 225
  alter @vicm[dc] = 0.$tag

  * power-up: every source switched on at t = 0 through its pin resistance, 10 us to settle
  * ngspice 45 ignores optran's ramp argument, so the supplies step on.
  alter @gfast[gain] = 1e-3
  alter @vhold[dc] = 0
  optran 0 0 0 10n 10u 0
  op
  set powerup = $curplot
  let pu_v1p = v(v1p)
  let pu_v1n = v(v1n)
  let pu_hold = v(srv) + v(srvf)

  * The small-signal runs solve the same point by Newton and gmin stepping, with the servo
  * held. Their own transient fallback now starts from the held servo, not from a railed v1.
  alter @gfast[gain] = 0
  alter @vhold[dc] = $&pu_hold
  optran 1 1 1 10n 10u 0
  op
  strcmp fresh $curplot $powerup
  let op_ok = 0
  if $fresh = 0
    echo operating point refused at input common mode 0.$tag V because the DC solve after power-up did not converge
  else
    * operating point at the pins
    let vx1_mv = 500*(v(vx1p) + v(vx1n))
    let out_cm_mv = 500*(v(op) + v(on))
    let v1_cm_mv = 500*(v(v1p) + v(v1n))
    let vcm_mv = 1000*v(vcm)
    let out_cm_err_mv = out_cm_mv - vcm_mv
    let idd_ma = -1000*i(vsupply)
    let idac_low_ua = 1e6*abs(i(vmeter))
    let demand_ua = idac_low_ua*(1 + 0.4/v(vx1n))
    echo vx1_mv_cm{$tag} = $&vx1_mv
    echo out_cm_mv_cm{$tag} = $&out_cm_mv
    echo v1_cm_mv_cm{$tag} = $&v1_cm_mv
    echo vcm_mv_cm{$tag} = $&vcm_mv
    echo out_cm_err_mv_cm{$tag} = $&out_cm_err_mv
    echo idd_ma_cm{$tag} = $&idd_ma
    set demand = $&demand_ua

    * same state as at power-up, and the common mode where the CMFB should hold it
    let drift_p = abs(v(v1p) - {$powerup}.pu_v1p)
    let drift_n = abs(v(v1n) - {$powerup}.pu_v1n)
    let drift_mv = 500*(drift_p + drift_n + abs(drift_p - drift_n))
    if drift_mv > 1
      echo operating point refused at input common mode 0.$tag V because the DC solve lands $&drift_mv mV away from the power-up state
    else
      if abs(out_cm_err_mv) > 50
        echo operating point refused at input common mode 0.$tag V because the output common mode is $&out_cm_err_mv mV from vcm and the limit is 50 mV
      else
        let op_ok = 1
      end
    end
  end

  if op_ok = 1
    * differential, voltage injection
    alter @vtp[acmag] = 1
    alter @vtn[acmag] = 1
    alter @vtn[acphase] = 180
    ac dec 40 1e3 1e10
    let a = (v(op) - v(on))/2
    let b = (i(vtp) - i(vtn))/2
    let beta = (v(vx1p) - v(vx1n))/(v(v1p) - v(v1n))
    set dmv = $curplot
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0
    alter @vtn[acphase] = 0

    * differential, current injection
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    alter @itn[acphase] = 180
    ac dec 40 1e3 1e10
    let c = (v(op) - v(on))/2
    let d = (i(vtp) - i(vtn))/2
    let a = {$dmv}.a
    let b = {$dmv}.b
    let tdm = -1/(1 - 1/(2*(b*c - a*d) + a + d))
    let tdm_db = db(tdm)
    let tdm_ph = 180/pi*cph(tdm)
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    alter @itn[acphase] = 0

    * OTA1 gain loaded by the integrator, the loop gain over the feedback factor v(vx1)/v(v1)
    let aota_db = db(tdm) - db({$dmv}.beta)
    let gain_db = -1000
    let fgbw = -1
    meas ac gain_db find aota_db at=1e3
    meas ac fgbw when aota_db=0 fall=1
    if (gain_db > -1000) & (fgbw > 0)
      let gain = gain_db
      let gbw = fgbw/1e6
      echo ota_gain_db_cm{$tag} = $&gain
      echo ota_gbw_mhz_cm{$tag} = $&gbw
      if gain < $worst_gain
        set worst_gain = $&gain
      end
      if gbw < $worst_gbw
        set worst_gbw = $&gbw
      end
      let count = $count_ota + 1
      set count_ota = $&count
    end

    let fdm = -1
    let phdm = -1000
    meas ac fdm when tdm_db=0 fall=last
    meas ac phdm find tdm_ph at=fdm
    if (fdm > 0) & (phdm > -1000)
      let pm = 180 + phdm
      let pm = pm - 360*floor((pm + 180)/360)
      let ugf = fdm/1e6
      echo pm_dm_deg_cm{$tag} = $&pm
      echo ugf_dm_mhz_cm{$tag} = $&ugf
      if pm < $worst_dm
        set worst_dm = $&pm
      end
      let count = $count_dm + 1
      set count_dm = $&count
    end

    * common mode, voltage injection
    alter @vtp[acmag] = 1
    alter @vtn[acmag] = 1
    ac dec 40 1e3 1e10
    let a = (v(op) + v(on))/2
    let b = (i(vtp) + i(vtn))/2
    set cmv = $curplot
    alter @vtp[acmag] = 0
    alter @vtn[acmag] = 0

    * common mode, current injection
    alter @itp[acmag] = 1
    alter @itn[acmag] = 1
    ac dec 40 1e3 1e10
    let c = (v(op) + v(on))/2
    let d = (i(vtp) + i(vtn))/2
    let a = {$cmv}.a
    let b = {$cmv}.b
    let tcm = -1/(1 - 1/(2*(b*c - a*d) + a + d))
    let tcm_db = db(tcm)
    let tcm_ph = 180/pi*cph(tcm)
    alter @itp[acmag] = 0
    alter @itn[acmag] = 0
    let fcm = -1
    let phcm = -1000
    meas ac fcm when tcm_db=0 fall=last
    meas ac phcm find tcm_ph at=fcm
    if (fcm > 0) & (phcm > -1000)
      let pm = 180 + phcm
      let pm = pm - 360*floor((pm + 180)/360)
      let ugf = fcm/1e6
      echo pm_cm_deg_cm{$tag} = $&pm
      echo ugf_cm_mhz_cm{$tag} = $&ugf
      if pm < $worst_cm
        set worst_cm = $&pm
      end
      let count = $count_cm + 1
      set count_cm = $&count
    end

    * sourcing, the virtual-ground error under the step and the draw that pulls it 10 mV off
    * The 0.3 ns maximum step reads the step error within 1 % of a 0.1 ns one at a third of the cost.
    tran 0.1n 230n 0 0.3n
    let vxerr = abs(v(vx1p) - v(vx1n) - (v(vx1p)[0] - v(vx1n)[0]))
    let step_err = -1
    meas tran step_err avg vxerr from=7n to=15n
    if step_err >= 0
      let err_mv = 1000*step_err
      echo src_step_err_mv_cm{$tag} = $&err_mv
    end
    let ramp_ua = 1000*(time - 30n)/200n
    let hit = (time > 30n)*(vxerr >= 10m)
    let candidate = hit*ramp_ua + (1 - hit)*1000
    let limit = vecmin(candidate)
    echo src_limit_ua_cm{$tag} = $&limit
    echo src_demand_ua_cm{$tag} = $demand
  end
end

* worst figures, printed only when every input common mode gave one
if $count_dm = 3
  echo pm_deg = $worst_dm
end
if $count_cm = 3
  echo cm_pm_deg = $worst_cm
end
if $count_ota = 3
  echo ota_gain_db = $worst_gain
  echo ota_gbw_mhz = $worst_gbw
end
.endc
.end
