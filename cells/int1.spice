* First integrator
.subckt int1 inp inn d1p d1n v2p v2n op on v1p v1n vx1p vx1n cha chab chb chbb chc chcb ib vcm vdd vss

* input resistors, split with the 20 pF input pole between the midpoints
Xrip1 inp mp vss rppd w=2u l=7.47u b=0 $ 1.0 kOhm
Xrip2 mp vx1p vss rppd w=2u l=7.47u b=0 $ 1.0 kOhm
Xrin1 inn mn vss rppd w=2u l=7.47u b=0 $ 1.0 kOhm
Xrin2 mn vx1n vss rppd w=2u l=7.47u b=0 $ 1.0 kOhm

* input pole capacitor, two 10 pF halves in anti-parallel so that each midpoint carries one bottom plate
Xcmp mp mn cap_cmim w=81.6u l=81.6u $ 10 pF
Xcmn mn mp cap_cmim w=81.6u l=81.6u $ 10 pF

* DAC resistors
Xrdp d1p vx1p vss rppd w=1u l=15.14u b=0 $ 3.96 kOhm, 4.0 kOhm with the DAC switch
Xrdn d1n vx1n vss rppd w=1u l=15.14u b=0 $ 3.96 kOhm

* integrating capacitors
* The top plate faces the virtual ground and the bottom plate, with its larger substrate
* capacitance, hangs on v1, which the OTA drives. Capacitance at vx1 would lower the feedback
* factor near crossover (phase margin) and raise the noise gain, while at v1 it only adds to
* a load that is already several picofarads.
Xc1p vx1p v1p cap_cmim w=73u l=73u $ 8.0 pF
Xc1n vx1n v1n cap_cmim w=73u l=73u $ 8.0 pF

* resonator feedback, cross-coupled
Xrgp v2p vx1n vss rppd w=0.5u l=708.65u b=0 $ 360 kOhm
Xrgn v2n vx1p vss rppd w=0.5u l=708.65u b=0 $ 360 kOhm

* OTA1 drives op and on and senses its common mode at v1p and v1n, which the top level
* joins to op and on. A bench can then break both loops between those pins.
Xota vx1p vx1n op on v1p v1n cha chab chb chbb chc chcb ib vcm vdd vss ota1
.ends int1
