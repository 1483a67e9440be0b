Zinchop int1_op: operating point, saturation margins, gate capacitance and noise shares inside the first integrator, schematic only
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

* load of v1: R2 of the second integrator into its virtual ground, noiseless here
Vx2 vx2 0 0.25
Xr2p v1p vx2 0 rppd w=1u l=64u b=0
Xr2n v1n vx2 0 rppd w=1u l=64u b=0

* differential input around the common mode, through the source resistance
.param vicm = 0.175
Vicm icm 0 {vicm}
Vdiff diff 0 dc 0 ac 1
Einp inps icm vol='0.5*(v(srv) + v(srvf) + v(hold)) + 0.5*v(diff)'
Einn inns icm vol='-0.5*(v(srv) + v(srvf) + v(hold)) - 0.5*v(diff)'
Rsp inps inp 25
Rsn inns inn 25

* slow servo that balances v1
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

Xdut inp inn d1p d1n v2 v2 v1p v1n v1p v1n vx1p vx1n 0 vdd 0 vdd 0 vdd ib1 vcm vdd 0 int1

* starting guess at the pins for the Newton solve after power-up
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25

.control
set noaskquit
set num_threads=1
set worst_sat = 1000
set worst_name = none
set cgate_max = 0

* 0.175 V last, so that its held servo serves the noise run below
foreach tag 125 225 175
  alter @vicm[dc] = 0.$tag

  * power-up, then the same point by Newton and gmin stepping with the servo held
  alter @gfast[gain] = 1e-3
  alter @vhold[dc] = 0
  optran 0 0 0 10n 10u 0
  op
  set powerup = $curplot
  let pu_v1p = v(v1p)
  let pu_v1n = v(v1n)
  let pu_hold = v(srv) + v(srvf)
  alter @gfast[gain] = 0
  alter @vhold[dc] = $&pu_hold
  optran 1 1 1 10n 10u 0
  op
  strcmp fresh $curplot $powerup
  if $fresh = 0
    echo warning: at input common mode 0.$tag V the DC solve after power-up did not converge
  end
  let drift_p = abs(v(v1p) - {$powerup}.pu_v1p)
  let drift_n = abs(v(v1n) - {$powerup}.pu_v1n)
  let drift_mv = 500*(drift_p + drift_n + abs(drift_p - drift_n))
  let out_cm_err_mv = 500*(v(v1p) + v(v1n)) - 1000*v(vcm)
  echo out_cm_err_mv_cm{$tag} = $&out_cm_err_mv
  if drift_mv > 1
    echo warning: at input common mode 0.$tag V the DC solve lands $&drift_mv mV away from the power-up state
  end

  * saturation margins |vds| - |vdsat| in mV
  foreach dev xpa.xmp xpa.xmn xpa.xtail xpb.xmp xpb.xmn xpb.xtail xpc.xmp xpc.xmn xpc.xtail xtpp xtpn xl2p xl2n xpbias xpsink xpcas xpcr xpcm xpci xpcx
    let vds = abs(@n.xdut.xota.{$dev}.nsg13_lv_pmos[vds])
    let sat = 1000*(vds - abs(@n.xdut.xota.{$dev}.nsg13_lv_pmos[vdss]))
    echo sat_mv_{$dev}_cm{$tag} = $&sat
    if sat < $worst_sat
      set worst_sat = $&sat
      set worst_name = {$dev}_cm{$tag}
    end
  end
  foreach dev xcsp xcsn xskp xskn xm2p xm2n xnsrc xnsink xmcs xmci xmcr xncrc xncx xscp xscn xsip xsin
    let vds = abs(@n.xdut.xota.{$dev}.nsg13_lv_nmos[vds])
    let sat = 1000*(vds - abs(@n.xdut.xota.{$dev}.nsg13_lv_nmos[vdss]))
    echo sat_mv_{$dev}_cm{$tag} = $&sat
    if sat < $worst_sat
      set worst_sat = $&sat
      set worst_name = {$dev}_cm{$tag}
    end
  end

  * quiescent currents in uA
  foreach dev xl2p xtpp xpa.xtail
    let id = 1e6*abs(@n.xdut.xota.{$dev}.nsg13_lv_pmos[ids])
    echo id_ua_{$dev}_cm{$tag} = $&id
  end
  foreach dev xskp xm2p xcsp
    let id = 1e6*abs(@n.xdut.xota.{$dev}.nsg13_lv_nmos[ids])
    echo id_ua_{$dev}_cm{$tag} = $&id
  end

  * gate capacitance of each path's input device in fF
  foreach path a b c
    let cg = 1e15*abs(@n.xdut.xota.xp{$path}.xmp.nsg13_lv_pmos[cgg])
    echo cgate_ff_{$path}_cm{$tag} = $&cg
    if cg > $cgate_max
      set cgate_max = $&cg
    end
  end

  * internal nodes in mV
  let fold_mv = 1000*v(xdut.xota.foldp)
  let o1_mv = 1000*v(xdut.xota.o1p)
  let ncas_mv = 1000*v(xdut.xota.ncas)
  let nbias_mv = 1000*v(xdut.xota.nbias)
  let ib_mv = 1000*v(ib1)
  let vx1_mv = 1000*v(vx1p)
  let ibias_ua = 1e6*abs(@n.xbias.xmo1.nsg13_lv_nmos[ids])
  echo fold_mv_cm{$tag} = $&fold_mv
  echo o1_mv_cm{$tag} = $&o1_mv
  echo ncas_mv_cm{$tag} = $&ncas_mv
  echo nbias_mv_cm{$tag} = $&nbias_mv
  echo ib_gate_mv_cm{$tag} = $&ib_mv
  echo vx1_mv_cm{$tag} = $&vx1_mv
  echo ibias_ua_cm{$tag} = $&ibias_ua
end
echo sat_margin_min_mv = $worst_sat
echo sat_margin_min_device: $worst_name
echo cgate_max_ff = $cgate_max

* noise shares at 1 MHz, input-referred, vicm back at 0.175 V
alter @vicm[dc] = 0.175
noise v(v1p,v1n) vdiff lin 1 1e6 1e6 1
let gain = onoise_spectrum/inoise_spectrum
let vn_total_nv = 1e9*inoise_spectrum
echo vn_total_nv = $&vn_total_nv
let vn = 1e9*onoise_n.xdut.xrip1.nr1/gain
echo vn_nv_rin_quarter = $&vn

* OTA1 with its switches alone: the total less every input and DAC resistor, over the
* static noise gain 1 + Rin/Rdac of 1.5
let vres2 = (onoise_n.xdut.xrip1.nr1^2 + onoise_n.xdut.xrip2.nr1^2 + onoise_n.xdut.xrin1.nr1^2 + onoise_n.xdut.xrin2.nr1^2 + onoise_n.xdut.xrdp.nr1^2 + onoise_n.xdut.xrdn.nr1^2)/gain^2
let vn_ota_nv = 1e9*sqrt(inoise_spectrum^2 - vres2)/1.5
echo vn_ota1_nv = $&vn_ota_nv
let vn = 1e9*onoise_n.xdut.xrdp.nr1/gain
echo vn_nv_rdac_half = $&vn
let vn = 1e9*onoise_n.xdut.xota.xpa.xmp.nsg13_lv_pmos/gain
echo vn_nv_pair_device_a = $&vn
let vn = 1e9*onoise_n.xdut.xota.xpa.xtail.nsg13_lv_pmos/gain
echo vn_nv_tail_a = $&vn
let vn = 1e9*onoise_n.xdut.xota.xpa.xci1.nsg13_lv_nmos/gain
echo vn_nv_input_switch_a = $&vn
let vn = 1e9*onoise_n.xdut.xota.xskp.nsg13_lv_nmos/gain
echo vn_nv_fold_sink = $&vn
let vn = 1e9*onoise_n.xdut.xota.xcsp.nsg13_lv_nmos/gain
echo vn_nv_cascode = $&vn
let vn = 1e9*onoise_n.xdut.xota.xtpp.nsg13_lv_pmos/gain
echo vn_nv_top_load = $&vn
let vn = 1e9*onoise_n.xdut.xota.xscp.nsg13_lv_nmos/gain
echo vn_nv_cmfb_sink = $&vn
let vn = 1e9*onoise_n.xdut.xota.xl2p.nsg13_lv_pmos/gain
echo vn_nv_second_stage_load = $&vn
let vn = 1e9*onoise_n.xdut.xota.xrabp.nr1/gain
echo vn_nv_class_ab_resistor = $&vn
let vn = 1e9*onoise_n.xdac.xmn1n.nsg13_lv_nmos/gain
echo vn_nv_dac_switch_low = $&vn
.endc
.end
