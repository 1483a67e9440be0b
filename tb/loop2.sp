Zinchop second integrator loop gain
.include cells/int2.spice

* supplies through their pin resistance
* The comparator has its own supply, so that supply_ua is the OTA2 and bias current alone.
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 0.5
Vddc vddc 0 {vdd}
Vreference vrefs 0 {vrefp}
Rreference vrefs vrefp 10

* bias cell, ib1 into the bias diode of OTA1
Xbias vdd 0 ib1 ib vcm bias
Xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* first integrator outputs
* A DC-only servo trims v1 so that the integrator outputs stay near balance with DAC2 held at one state.
Esense dm 0 v2p v2n 1
Rlp dm dmlp 1
Clp dmlp 0 1e6
Bv1p v1p 0 V = v(vcm) + max(-0.3, min(0.3, 20*v(dmlp)))
Bv1n v1n 0 V = v(vcm) - max(-0.3, min(0.3, 20*v(dmlp)))
.nodeset v(v2p)=0.45 v(v2n)=0.45 v(xint.vx2p)=0.25 v(xint.vx2n)=0.25

* DAC held with d2p high, d2n low, latch transparent, d1p and d1n open
Rqd qd 0 1k
Rqbd qbd vdd 1k
Rclkd clkd 0 1k
Xdac qd qbd clkd d1p d1n d2p d2n dout vrefp vdd 0 dac
Cd1p d1p 0 50f
Cd1n d1n 0 50f
Cdout dout 0 50f

* integrator and comparator, comparator in reset
Xint v1p v1n d2p d2n v2p v2n ib vcm vdd 0 int2
Xcmp v2p v2n d2p d2n 0 q qb vddc 0 comparator
* Start the SR latch in one state, so that the operating point does not settle it half way.
.nodeset v(q)={vdd} v(qb)=0

* loop break at the OTA output routes
Vprp xint.xota.outdp v2p dc 0 ac 0
Vprn xint.xota.outdn v2n dc 0 ac 0
Iprp 0 xint.xota.outdp dc 0 ac 0
Iprn 0 xint.xota.outdn dc 0 ac 0

.control
* Open the route elements so that the probe sources alone carry the output current.
alter @r.xint.xota.rwp[resistance] = 1e12
alter @r.xint.xota.rwn[resistance] = 1e12
op

* saturation margins of the pairs and tails
let sat_mv_pair_p = 1000*(abs(@n.xint.xota.xm1a.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xm1a.nsg13_lv_pmos[vdss]))
let sat_mv_pair_n = 1000*(abs(@n.xint.xota.xm1b.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xm1b.nsg13_lv_pmos[vdss]))
let sat_mv_tail = 1000*(abs(@n.xint.xota.xmt.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xmt.nsg13_lv_pmos[vdss]))
let sat_mv_cmfb_pair_p = 1000*(abs(@n.xint.xota.xmc1.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xmc1.nsg13_lv_pmos[vdss]))
let sat_mv_cmfb_pair_n = 1000*(abs(@n.xint.xota.xmc2.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xmc2.nsg13_lv_pmos[vdss]))
let sat_mv_cmfb_tail = 1000*(abs(@n.xint.xota.xmct.nsg13_lv_pmos[vds]) - abs(@n.xint.xota.xmct.nsg13_lv_pmos[vdss]))
let sat_all = vector(6)
let sat_all[0] = sat_mv_pair_p
let sat_all[1] = sat_mv_pair_n
let sat_all[2] = sat_mv_tail
let sat_all[3] = sat_mv_cmfb_pair_p
let sat_all[4] = sat_mv_cmfb_pair_n
let sat_all[5] = sat_mv_cmfb_tail
let sat_margin_min_mv = vecmin(sat_all)
let supply_ua = -1e6*i(vsupply)
let v2_cm_mv = 500*(v(v2p) + v(v2n))
let vcm_mv = 1000*v(vcm)
let v2_cm_err_mv = v2_cm_mv - vcm_mv
let vx2_cm_mv = 500*(v(xint.vx2p) + v(xint.vx2n))
print sat_mv_pair_p sat_mv_pair_n sat_mv_tail sat_mv_cmfb_pair_p sat_mv_cmfb_pair_n sat_mv_cmfb_tail sat_margin_min_mv
print supply_ua v2_cm_mv vcm_mv v2_cm_err_mv vx2_cm_mv

* A railed operating point (ngspice falls back to a transient op when stepping fails) would
* still give phase margins, so the run stops without figures there.
if abs(v2_cm_err_mv) > 100
  echo operating point refused: the output common mode is $&v2_cm_err_mv mV from vcm, more than 100 mV
  quit
end

* differential loop, voltage injection
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 40 1k 20g
let vdm = (v(xint.xota.outdp) - v(xint.xota.outdn))/2
let idm = (i(vprp) - i(vprn))/2
let adm_db = db(vdm/((v(xint.vx2n) - v(xint.vx2p))/2))
meas ac f_gbw when adm_db=0 fall=last
let gbw_mhz = f_gbw/1e6
print gbw_mhz

* differential loop, current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 40 1k 20g
let vdm = (v(xint.xota.outdp) - v(xint.xota.outdn))/2
let idm = (i(vprp) - i(vprn))/2
let tdm = -1/(1 - 1/(2*(ac1.idm*vdm - ac1.vdm*idm) + ac1.vdm + idm))
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac f_dm when tdm_db=0 fall=last
meas ac ph_dm find tdm_ph at=f_dm
let pm_deg = 180 + ph_dm
let f_unity_mhz = f_dm/1e6
print pm_deg f_unity_mhz

* common-mode loop, voltage injection
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @iprn[acphase] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 40 1k 20g
let vcm2 = (v(xint.xota.outdp) + v(xint.xota.outdn))/2
let icm2 = (i(vprp) + i(vprn))/2

* common-mode loop, current injection
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
ac dec 40 1k 20g
let vcm2 = (v(xint.xota.outdp) + v(xint.xota.outdn))/2
let icm2 = (i(vprp) + i(vprn))/2
let tcm = -1/(1 - 1/(2*(ac3.icm2*vcm2 - ac3.vcm2*icm2) + ac3.vcm2 + icm2))
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac f_cm when tcm_db=0 fall=last
meas ac ph_cm find tcm_ph at=f_cm
let cm_pm_deg = 180 + ph_cm
let cm_f_unity_mhz = f_cm/1e6
print cm_pm_deg cm_f_unity_mhz
.endc
.end
