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
Einp inps icm vol='0.5*v(srv) + 0.5*v(diff)'
Einn inns icm vol='-0.5*v(srv) - 0.5*v(diff)'
Rsp inps inp 25
Rsn inns inn 25

* slow servo that balances v1
Gsrv 0 srv v1p v1n 1
Rsrv srv 0 1e6 noisy=0
Csrv srv 0 1e3

Vv2 v2 0 0.45

Xdut inp inn d1p d1n v2 v2 v1p v1n v1p v1n vx1p vx1n 0 vdd 0 vdd 0 vdd ib1 vcm vdd 0 int1

* starting guess at the pins, which spares the operating point its source stepping at ff
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25

.control
set noaskquit
set num_threads=1
set worst_sat = 1000
set worst_name = none
set cgate_max = 0

foreach tag 125 175 225
  alter @vicm[dc] = 0.$tag
  op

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
