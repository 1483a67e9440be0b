Zinchop model parameters: both integrators in situ with choppers static, loaded OTA responses, swings, offsets, capacitances and noise
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include cells/bias.spice
.include cells/dac.spice
.include cells/ota2.spice
.include cells/int2.spice
.include cells/comparator.spice
.include replicas.spice

.param vicm = {vdd < 1.1 ? 0.225 : 0.175}

* supplies through their pin resistance
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 0.5
Vreference vrefs 0 {vrefp}
Rreference vrefs vrefp 10

Xbias vdd 0 ib1 ib2 vcm bias

* DAC held with d1p high, latch transparent
Rq q 0 1k
Rqb qb vdd 1k
Rclk clk 0 1k
Xdac q qb clk d1p d1n d2p d2n dout vrefp vdd 0 dac
Cdout dout 0 50f

* chopper phases, every path plain (gain 1 on the b phase)
Echa cha 0 vdd 0 0
Echab chab 0 vdd 0 1
Echb chb 0 vdd 0 0
Echbb chbb 0 vdd 0 1
Echc chc 0 vdd 0 0
Echcb chcb 0 vdd 0 1

* input around its common mode through the source resistance, with the servo's correction
Vicm icm 0 {vicm}
Vdiff diff 0 dc 0 ac 0
Einp inps icm vol='0.5*(v(srv) + v(srvf) + v(hold)) + 0.5*v(diff)'
Einn inns icm vol='-0.5*(v(srv) + v(srvf) + v(hold)) - 0.5*v(diff)'
Rsp inps inp 25
Rsn inns inn 25

* first integrator, op joined to v1p as at the top level
Xdut inp inn d1p d1n v2p v2n v1p v1n v1p v1n vx1p vx1n cha chab chb chbb chc chcb ib1 vcm vdd 0 int1

* second integrator as the load of v1, its DAC2 inputs through the second servo
E2p d2ps d2p vol='0.5*(v(srv2) + v(srvf2) + v(hold2))'
E2n d2ns d2n vol='-0.5*(v(srv2) + v(srvf2) + v(hold2))'
Xint2 v1p v1n d2ps d2ns v2p v2n ib2 vcm vdd 0 int2

* comparator as the load of v2, in reset with the clock low
* The SR latch starts in one state so that the operating point does not leave it half way.
Rcclk cclk 0 1k
Xcmp v2p v2n d2p d2n cclk cq cqb vdd 0 comparator
.nodeset v(cq)={vdd} v(cqb)=0

* Neither integrator has DC feedback. Each gets a very slow servo (crossover near 1 Hz) for the
* small-signal runs and a fast PI servo for the power-up transient, after which Vhold and Vhold2
* keep the offsets that the fast ones found. The holds start where the held DAC state puts them
* (DAC2 is wired in the opposite sense), so the fast servos only trim.
Gsrv 0 srv v1p v1n 1
Rsrv srv 0 1e6 noisy=0
Csrv srv 0 1e3
Gfast 0 srvf v1p v1n 1e-3
Rfast srvf 0 1e9 noisy=0
Rzero srvf srvz 100 noisy=0
Cfast srvz 0 5n
Vhold hold 0 {-0.5*vrefp}
Gsrv2 0 srv2 v2p v2n 1
Rsrv2 srv2 0 1e6 noisy=0
Csrv2 srv2 0 1e3
Gfast2 0 srvf2 v2p v2n 1e-3
Rfast2 srvf2 0 1e9 noisy=0
Rzero2 srvf2 srvz2 300 noisy=0
Cfast2 srvz2 0 1.5n
Vhold2 hold2 0 {vrefp}

* starting guess at the pins for the power-up, then every node where the power-up ended
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25
.nodeset v(v2p)={0.375*vdd} v(v2n)={0.375*vdd} v(xint2.vx2p)=0.25 v(xint2.vx2n)=0.25
.include nodeset.spice

* probes, all idle until a run switches them in
* Output currents give the feedback factors. The 1 F grounds break both integrators for the
* capacitance runs (open at DC, so the operating point stays), and the injections measure the
* admittance at the virtual grounds and at each path's inner gates.
Ib1p 0 v1p dc 0 ac 0
Ib1n 0 v1n dc 0 ac 0
Ib2p 0 v2p dc 0 ac 0
Ib2n 0 v2n dc 0 ac 0
Cgv1p v1p 0 1e-21
Cgv1n v1n 0 1e-21
Cgv2p v2p 0 1e-21
Cgv2n v2n 0 1e-21
Cgx1p vx1p 0 1e-21
Cgx1n vx1n 0 1e-21
Ix1p 0 vx1p dc 0 ac 0
Ix1n 0 vx1n dc 0 ac 0
Ix2p 0 xint2.vx2p dc 0 ac 0
Ix2n 0 xint2.vx2n dc 0 ac 0
Igap 0 xdut.xota_xpa_gp dc 0 ac 0
Igan 0 xdut.xota_xpa_gn dc 0 ac 0
Igbp 0 xdut.xota_xpb_gp dc 0 ac 0
Igbn 0 xdut.xota_xpb_gn dc 0 ac 0
Igcp 0 xdut.xota_xpc_gp dc 0 ac 0
Igcn 0 xdut.xota_xpc_gn dc 0 ac 0

* the schematic passives of both integrators alone, their far ends at AC ground, as the
* reference for the virtual-ground admittance
Vrin rin 0 {vicm}
Rrinp rin rinp 25
Rrinn rin rinn 25
Vrd rd 0 {0.5*vrefp}
Vrv rv 0 {0.375*vdd}
Xrep1 rinp rinn rd rd rv rv rv rv rvx1p rvx1n 0 int1_passives
Xrep2 rv rv rd rd rv rv rvx2p rvx2n 0 int2_passives
Irx1p 0 rvx1p dc 0 ac 0
Irx1n 0 rvx1n dc 0 ac 0
Irx2p 0 rvx2p dc 0 ac 0
Irx2n 0 rvx2n dc 0 ac 0

.option method=gear reltol=1e-4

.control
set noaskquit
set num_threads=1
set filetype=ascii
set pass = $PASS
echo "pass $pass" > scalars.txt

if $pass = 1
  * power-up: every source switched on at t = 0, 3 us to settle with the fast servos
  alter @gfast[gain] = 1e-3
  alter @gfast2[gain] = 1e-3
  optran 0 0 0 20n 3u 0
  op
  let hold_1 = v(srv) + v(srvf) + v(hold)
  let hold_2 = v(srv2) + v(srvf2) + v(hold2)
  echo "hold_1 $&hold_1" >> scalars.txt
  echo "hold_2 $&hold_2" >> scalars.txt
  write op.raw all
  echo "done 1" >> scalars.txt
  quit
end

* Pass 2 starts every solve from the nodes where pass 1 ended, fast servos off and their
* offsets held, so that each one converges by Newton alone.
alter @gfast[gain] = 0
alter @gfast2[gain] = 0
alter @vhold[dc] = $HOLD1
alter @vhold2[dc] = $HOLD2
optran 1 1 1 10n 10u 0
op
let cm1_err = 0.5*(v(v1p) + v(v1n)) - v(vcm)
let cm2_err = 0.5*(v(v2p) + v(v2n)) - v(vcm)
let vx1_cm = 0.5*(v(vx1p) + v(vx1n))
let vx2_cm = 0.5*(v(xint2.vx2p) + v(xint2.vx2n))
let v1d = v(v1p) - v(v1n)
let v2d = v(v2p) - v(v2n)
echo "cm_error_v1 $&cm1_err" >> scalars.txt
echo "cm_error_v2 $&cm2_err" >> scalars.txt
echo "vx1_cm $&vx1_cm" >> scalars.txt
echo "vx2_cm $&vx2_cm" >> scalars.txt
echo "v1_differential $&v1d" >> scalars.txt
echo "v2_differential $&v2d" >> scalars.txt
write op.raw v(v1p) v(v1n) v(vx1p) v(vx1n) v(v2p) v(v2n)

* start of the DC sweeps at the end, the held offsets plus the slow servos' share
let start_1 = v(hold) + v(srv)
let start_2 = v(hold2) + v(srv2)
let up_1 = start_1 + 3m
let down_1 = start_1 - 3m
let up_2 = start_2 + 120m
let down_2 = start_2 - 120m
set start_1 = $&start_1
set up_1 = $&up_1
set down_1 = $&down_1
set start_2 = $&start_2
set up_2 = $&up_2
set down_2 = $&down_2

* transconductance of each path's pair, and OTA1's input offset with every path plain
let gm_a = $GM_A
let gm_b = $GM_B
let gm_c = $GM_C
echo "gm_a $&gm_a" >> scalars.txt
echo "gm_b $&gm_b" >> scalars.txt
echo "gm_c $&gm_c" >> scalars.txt
let vos = v(vx1p) - v(vx1n)
echo "vos_plain $&vos" >> scalars.txt

* the same with one path crossed at a time
foreach path a b c
  alter @ech{$path}[gain] = 1
  alter @ech{$path}b[gain] = 0
  op
  let vos = v(vx1p) - v(vx1n)
  echo "vos_crossed_{$path} $&vos" >> scalars.txt
  alter @ech{$path}[gain] = 0
  alter @ech{$path}b[gain] = 1
end

* loaded responses, input injection
alter @vdiff[acmag] = 1
ac dec 10 1e3 1e10
let a1 = -(v(v1p) - v(v1n))/(v(vx1p) - v(vx1n))
let a2 = -(v(v2p) - v(v2n))/(v(xint2.vx2p) - v(xint2.vx2n))
let h2 = (v(v2p) - v(v2n))/(v(v1p) - v(v1n))
write gain.raw a1 a2 h2
alter @vdiff[acmag] = 0

* feedback factor seen by each OTA, current into its output
alter @ib1p[acmag] = 1
alter @ib1n[acmag] = 1
alter @ib1n[acphase] = 180
ac dec 10 1e3 1e8
let beta1 = (v(vx1p) - v(vx1n))/(v(v1p) - v(v1n))
write beta1.raw beta1
alter @ib1p[acmag] = 0
alter @ib1n[acmag] = 0
alter @ib2p[acmag] = 1
alter @ib2n[acmag] = 1
alter @ib2n[acphase] = 180
ac dec 10 1e3 1e8
let beta2 = (v(xint2.vx2p) - v(xint2.vx2n))/(v(v2p) - v(v2n))
write beta2.raw beta2
alter @ib2p[acmag] = 0
alter @ib2n[acmag] = 0

* virtual-ground admittance per side with the outputs grounded, and the bare passives' alone
alter cgv1p = 1
alter cgv1n = 1
alter cgv2p = 1
alter cgv2n = 1
foreach source ix1p ix1n ix2p ix2n irx1p irx1n irx2p irx2n
  alter @{$source}[acmag] = 1
end
foreach source ix1n ix2n irx1n irx2n
  alter @{$source}[acphase] = 180
end
ac dec 5 1e7 1e8
let y1 = 2/(v(vx1p) - v(vx1n))
let y1_ref = 2/(v(rvx1p) - v(rvx1n))
let y2 = 2/(v(xint2.vx2p) - v(xint2.vx2n))
let y2_ref = 2/(v(rvx2p) - v(rvx2n))
write vx_admittance.raw y1 y1_ref y2 y2_ref
foreach source ix1p ix1n ix2p ix2n irx1p irx1n irx2p irx2n
  alter @{$source}[acmag] = 0
  alter @{$source}[acphase] = 0
end

* inner gate admittance per side of all three paths at once, virtual grounds grounded too
* The paths couple only through their drain capacitance into the fold nodes, which is
* negligible against the 1 A injections.
alter cgx1p = 1
alter cgx1n = 1
foreach path a b c
  alter @ig{$path}p[acmag] = 1
  alter @ig{$path}n[acmag] = 1
  alter @ig{$path}n[acphase] = 180
end
ac dec 5 1e7 1e8
let yg_a = 2/(v(xdut.xota_xpa_gp) - v(xdut.xota_xpa_gn))
let yg_b = 2/(v(xdut.xota_xpb_gp) - v(xdut.xota_xpb_gn))
let yg_c = 2/(v(xdut.xota_xpc_gp) - v(xdut.xota_xpc_gn))
write gates.raw yg_a yg_b yg_c
foreach path a b c
  alter @ig{$path}p[acmag] = 0
  alter @ig{$path}n[acmag] = 0
  alter @ig{$path}n[acphase] = 0
end
foreach cap cgx1p cgx1n cgv1p cgv1n cgv2p cgv2n
  alter {$cap} = 1e-21
end

* noise with the choppers static, per generator at v1 and at v2
alter @vdiff[acmag] = 1
noise v(v1p,v1n) vdiff dec 10 1e3 1e8 1
setplot previous
write noise_v1.raw all
noise v(v2p,v2n) vdiff dec 10 1e3 1e8 1
setplot previous
write noise_v2.raw all
alter @vdiff[acmag] = 0

* DC transfer of each OTA, the held offset swept outward from balance with the slow servo off
alter @gsrv[gain] = 0
dc vhold $start_1 $up_1 60u
let v1d = v(v1p) - v(v1n)
let vx1d = v(vx1p) - v(vx1n)
write sweep1_up.raw v1d vx1d
dc vhold $start_1 $down_1 -60u
let v1d = v(v1p) - v(v1n)
let vx1d = v(vx1p) - v(vx1n)
write sweep1_down.raw v1d vx1d
alter @gsrv[gain] = 1
alter @gsrv2[gain] = 0
dc vhold2 $start_2 $up_2 2.4m
let v2d = v(v2p) - v(v2n)
let vx2d = v(xint2.vx2p) - v(xint2.vx2n)
write sweep2_up.raw v2d vx2d
dc vhold2 $start_2 $down_2 -2.4m
let v2d = v(v2p) - v(v2n)
let vx2d = v(xint2.vx2p) - v(xint2.vx2n)
write sweep2_down.raw v2d vx2d

echo "done 1" >> scalars.txt
.endc
.end
