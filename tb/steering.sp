Zinchop steering: DC transfer of one input path of OTA1, from the bias cell, choppers static
.include cells/ota1_path.spice

* supply through its pin resistance
Vsupply vdds 0 {vdd}
Rsupply vdds vdd 0.5

* bias cell and OTA1's bias diode, two units of the path's tail
Xbias vdd 0 ib1 ib2 vcm bias
Xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u
Xpbias ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* The path's inputs at the virtual ground's level in the dc runs, 0.25 V, and its outputs held
* at the fold nodes' level, where the meters read the two drain currents.
Vcm icm 0 0.25
Vdiff diff 0 0
Einp inp icm vol='0.5*v(diff)'
Einn inn icm vol='-0.5*v(diff)'
Vfoldp foldp 0 0.25
Vfoldn foldn 0 0.25

* plain chopper state
Vch ch 0 0
Vchb chb 0 {vdd}

Xpath inp inn foldp foldn ch chb ib1 vdd 0 ota1_path

.control
set noaskquit
* the sweep steps over 0 V, where the shortfall below is undefined
dc vdiff -0.201 0.201 0.002
let idiff = i(vfoldn) - i(vfoldp)
let itail = i(vfoldn) + i(vfoldp)
let slope = (idiff[101] - idiff[100]) / 0.002
let linear = slope * v(diff)

* compression: the shortfall of the differential current below the small-signal line
let shortfall = (linear - idiff) / linear
meas dc vx_1pct_p find v(diff) when shortfall=0.01 cross=last
meas dc vx_1pct_n find v(diff) when shortfall=0.01 cross=1
meas dc comp_70mv find shortfall at=0.07
meas dc steer_70mv find idiff at=0.07
let tail_ua = 1e6 * abs(itail[100])
let gm_ms = 1e3 * abs(slope)
let vx_1pct_mv = 1000 * (vx_1pct_p - vx_1pct_n) / 2
let comp_70mv_pct = 100 * comp_70mv
let steer_70mv_pct = 100 * abs(steer_70mv / itail[100])
echo tail_ua = $&tail_ua
echo gm_ms = $&gm_ms
echo vx1_1pct_mv = $&vx_1pct_mv
echo compression_70mv_pct = $&comp_70mv_pct
echo steered_70mv_pct = $&steer_70mv_pct
.endc
.end
