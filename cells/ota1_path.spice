* OTA1 input path with its two choppers
.subckt ota1_path inp inn foldp foldn ch chb pbias vdd vss

* tail
Xtail src pbias vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ 200 uA, 20 units of the bias diode

* input pair, n-well on the common source
* L = 0.3 um is where the kit's source-gate voltage is lowest at ss and -40 C.
* Fingers stay at 5 um because wider single fingers shift the model's threshold.
Xmp dp gp src src sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ gm and 1/f area, cgg about 130 fF
Xmn dn gn src src sg13_lv_pmos w=80u l=0.3u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u $ matches Xmp

* input chopper, chb plain and ch swapped
Xci1 gp chb inp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ about 200 Ohm at 0.29 V, little noise
Xci2 gp ch inn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as Xci1
Xci3 gn chb inn vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as Xci1
Xci4 gn ch inp vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as Xci1

* output chopper into the shared fold nodes
* In the plain state the device on inp feeds foldn, so inp is the inverting input for outp.
Xco1 dp chb foldn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ in series with a drain, small is enough
Xco2 dp ch foldp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Xco1
Xco3 dn chb foldp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Xco1
Xco4 dn ch foldn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Xco1

.ends ota1_path
