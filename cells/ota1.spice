* OTA1, folded-cascode first stage with three chopped input paths and a class-AB Miller second stage
.subckt ota1 inp inn outp outn sensep sensen cha chab chb chbb chc chcb ib vcm vdd vss

* input paths
Xpa inp inn foldp foldn cha chab ib vdd vss ota1_path
Xpb inp inn foldp foldn chb chbb ib vdd vss ota1_path
Xpc inp inn foldp foldn chc chcb ib vdd vss ota1_path

* bias diode, the ib pin sinks the bias cell's current from it
* Two units at 20 uA. The ib line carries about 6 pF of mirror gates, and from 10 uA it settled
* with a tail of about 40 periods after power-up.
Xpbias ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 5 um fingers, the unit of every PMOS mirror

* sink reference
* A cascode replica puts the reference drain at the fold voltage, so the sinks copy it exactly.
Xpsink nbias ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit
Xnsrc nbias ncas nsr vss sg13_lv_nmos w=5u l=0.2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ same density as the cascodes
Xnsink nsr nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ unit of the fold sinks

* wide-swing cascode gate
* A narrow diode at the cascode length sits one cascode overdrive above the cascodes' own gate
* voltage, so the fold nodes follow the sinks' saturation voltage over bias current and corner.
Xpcas ncas ib vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one unit
Xncas ncas ncas vss vss sg13_lv_nmos w=0.3u l=0.2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a seventeenth of the cascode width per unit of current, sets the fold nodes near 0.2 V

* fold sinks
Xskp foldp nbias vss vss sg13_lv_nmos w=124u l=1u ng=62 as=21.08p ad=21.08p ps=153.1u pd=153.1u $ 31 units, 320 uA, the rest comes from the CMFB
Xskn foldn nbias vss vss sg13_lv_nmos w=124u l=1u ng=62 as=21.08p ad=21.08p ps=153.1u pd=153.1u $ as Xskp

* cascodes and top loads
Xcsp o1p ncas foldp vss sg13_lv_nmos w=60u l=0.2u ng=24 as=12.2p ad=11.4p ps=77.0u pd=69.1u $ 120 uA, 2.5 um fingers as the replicas
Xcsn o1n ncas foldn vss sg13_lv_nmos w=60u l=0.2u ng=24 as=12.2p ad=11.4p ps=77.0u pd=69.1u $ as Xcsp
Xtpp o1p ib vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 12 units, 120 uA
Xtpn o1n ib vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ as Xtpp

* second stage, class AB
* The load gates follow o1 through Cab, so the PMOS pushes while the NMOS lets go and each
* output can source several times its quiescent current. Rab holds the DC gate voltage at ib.
Xm2p outp o1p vss vss sg13_lv_nmos w=24u l=0.15u ng=8 as=5.46p ad=4.56p ps=32.2u pd=25.8u $ narrow, so that its gate voltage lifts o1 clear of the cascodes
Xm2n outn o1n vss vss sg13_lv_nmos w=24u l=0.15u ng=8 as=5.46p ad=4.56p ps=32.2u pd=25.8u $ as Xm2p
Xl2p outp gabp vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.8u pd=139.8u $ 250 uA quiescent
Xl2n outn gabn vdd vdd sg13_lv_pmos w=125u l=0.5u ng=25 as=24.5p ad=24.5p ps=139.8u pd=139.8u $ as Xl2p
Xcabp o1p gabp cap_cmim w=28.3u l=28.3u $ 1.2 pF, about twice the load gate
Xcabn o1n gabn cap_cmim w=28.3u l=28.3u $ as Xcabp
Xrabp gabp ib vss rppd w=0.5u l=24.3u b=0 $ 12.5 kOhm, corner near 10 MHz, so that the load current settles within about 15 periods of power-up
Xrabn gabn ib vss rppd w=0.5u l=24.3u b=0 $ as Xrabp

* Miller compensation
Xccp outp zp cap_cmim w=40.8u l=40.8u $ 2.5 pF
Xrzp zp o1p vss rppd w=2u l=3.28u b=0 $ 450 Ohm, set on the extracted block, where 600 Ohm left 52 degrees of margin at ff, 1.32 V, 85 C
Xccn outn zn cap_cmim w=40.8u l=40.8u $ 2.5 pF
Xrzn zn o1n vss rppd w=2u l=3.28u b=0 $ 450 Ohm

* cross-coupled compensation
* These subtract from the Miller capacitance for the differential signal and add to it for
* the common mode. The common-mode loop needs the extra capacitance because C1 couples v1
* into the pair sources, and the tails' output conductance turns that into fold current.
Xcxp outn o1p cap_cmim w=32.6u l=32.6u $ 1.6 pF, sets the common-mode margin of the drawn block at ff, 1.32 V, -40 C
Xcxn outp o1n cap_cmim w=32.6u l=32.6u $ 1.6 pF

* common-mode sense and reference
* The sense resistors hang on sensep and sensen, which the integrator ties to v1 beyond the
* outputs. There is no tail under the 0.45 V inputs at 1.08 V, so the sense and reference
* devices are degenerated singles. Their currents cancel at cmx and cmi where vcs = vcm.
Xrsp sensep vcs vss rppd w=0.5u l=78.49u b=0 $ 40 kOhm, light load on v1
Xrsn sensen vcs vss rppd w=0.5u l=78.49u b=0 $ 40 kOhm
Xmcs cmx vcs sds vss sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ three quarters, proportional path
Xmci cmi vcs sds vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one quarter, integral path
Xrds sds vss vss rppd w=0.5u l=9.7u b=0 $ 5 kOhm sets gm over the corners, low so that Xmci keeps some drain voltage at ff
Xmcr cmr vcm sdr vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ matches Xmcs and Xmci together
Xrdr sdr vss vss rppd w=0.5u l=9.7u b=0 $ matches Xrds
Xpcr cmr cmr vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.04p ad=3.04p ps=22.12u pd=17.52u $ reference diode, long L against the drain voltage difference
Xpcm cmx cmr vdd vdd sg13_lv_pmos w=12u l=1u ng=3 as=2.72p ad=2.72p ps=15.4u pd=15.4u $ three quarters of the reference
Xpci cmi cmr vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one quarter of the reference

* proportional path, 20 uA per side at balance
Xpcx cmx ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 20 uA
Xncrc cmx ncas cxr vss sg13_lv_nmos w=10u l=0.2u ng=4 as=2.12p ad=1.9p ps=14.12u pd=11.52u $ cascode replica
Xncx cxr cmx vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ diode of the CMFB sinks
Xscp foldp cmx vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.40p ad=3.04p ps=23.40u pd=19.04u $ 4:1 with Xncx, the gain of the proportional path, which lifts the CMFB crossover above the integral zero
Xscn foldn cmx vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.40p ad=3.04p ps=23.40u pd=19.04u $ as Xscp

* integral path, removes the static error of the proportional path
* Xci hangs from cmx, not from ground, so that cmi rides up with the CMFB diode at start-up.
* From ground it had to charge through Xpci's few microamps, which held both outputs near
* 0 V for about 1.5 us at ss, 85 C.
Xsip foldp cmi vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.72p ad=2.28p ps=18.72u pd=14.28u $ about 20 uA, long L for low gm, wide enough to stay saturated at ff
Xsin foldn cmi vss vss sg13_lv_nmos w=12u l=2u ng=6 as=2.72p ad=2.28p ps=18.72u pd=14.28u $ as Xsip
Xci cmi cmx cap_cmim w=15.8u l=15.8u $ 0.38 pF, integral zero below the loop crossover, settles the common mode within 100 periods
.ends ota1
