* Zinchop bias: constant-gm reference, 20 uA and 10 uA sinks and the 3/8 VDD common-mode ladder
.subckt bias vdd vss ib1 ib2 vcm

* constant-gm core
XMn1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long devices for output resistance and matching with the sinks
XMn2 vbp vbn src vss sg13_lv_nmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; four times Mn1, long for matching with the output sinks
XMp1 vbn vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u ; wide mirror keeps its source-gate voltage low for headroom at 1.08 V
XMp2 vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XRs src vss vss rppd w=1u l=38u b=0 ; sets 10 uA together with the Mn1 to Mn2 ratio

* bias line decoupling
* These also hold the core in its zero-current state while the supply ramps, so that only the
* start-up branch below brings it up.
XCbn vbn vss cap_cmim w=26u l=26u
XCbp vdd vbp cap_cmim w=26u l=26u

* start-up
* A weak always-on pull-up holds sense high while the core is off, so the start-up device
* forces current from vbp into vbn until Mn1 conducts and Msense pulls sense low again.
XMpull sense vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMsense sense vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMstartup vbp sense vbn vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output sinks, copies of Mn1
XMo1 ib1 vbn vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two copies, 20 uA for OTA1's heavily loaded bias line
XMo2 ib2 vbn vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* common-mode ladder, eight equal segments, vcm three up from vss
XRl1 vdd l7 vss rppd w=0.5u l=30u b=0
XRl2 l7 l6 vss rppd w=0.5u l=30u b=0
XRl3 l6 l5 vss rppd w=0.5u l=30u b=0
XRl4 l5 l4 vss rppd w=0.5u l=30u b=0
XRl5 l4 vcm vss rppd w=0.5u l=30u b=0
XRl6 vcm l2 vss rppd w=0.5u l=30u b=0
XRl7 l2 l1 vss rppd w=0.5u l=30u b=0
XRl8 l1 vss vss rppd w=0.5u l=30u b=0
XCvcm vcm vss cap_cmim w=20u l=20u ; filters kickback from the CMFB gates

* estimated wire load
Cw1 vbn vss 5f
Cw2 vbp vss 5f
.ends bias
