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
Einp inps icm vol='0.5*v(srv) + 0.5*v(diff)'
Einn inns icm vol='-0.5*v(srv) - 0.5*v(diff)'
Rsp inps inp 25
Rsn inns inn 25

* slow servo that balances v1, as in loop1
Gsrv 0 srv v1p v1n 1
Rsrv srv 0 1e6 noisy=0
Csrv srv 0 1e3

Vv2 v2 0 0.45

* On chip op and v1p are one net, as are on and v1n.
Xdut inp inn d1p d1n v2 v2 v1p v1n v1p v1n vx1p vx1n 0 vdd 0 vdd 0 vdd ib1 vcm vdd 0 int1

* starting guess at the pins, which spares the operating point its source stepping at ff
.nodeset v(v1p)={0.375*vdd} v(v1n)={0.375*vdd} v(vx1p)=0.25 v(vx1n)=0.25

.control
set noaskquit
set num_threads=1
op
noise v(v1p,v1n) vdiff lin 1 1e6 1e6 1
let vn = 1e9*inoise_spectrum
echo vn_1mhz_nv = $&vn
.endc
.end
