Zinchop model parameters: the kit's resistors and capacitors as drawn in the cells, one instance each
.include $SIGNOFF_HEADER

* Each resistor sits between 0.35 V and 0.25 V with its body at ground, and each capacitor
* gets 1 V at 1 MHz. The instances come from the cells, so their sizes follow the drawing.
.include passives.spice

.control
set noaskquit
set num_threads=1
echo "pass 1" > scalars.txt
op
foreach name $RESISTORS
  let value = 0.1/abs(i(vr_{$name}))
  echo "r_{$name} $&value" >> scalars.txt
end
ac lin 1 1e6 1e6
foreach name $CAPACITORS
  let value = abs(imag(i(vc_{$name})))/(2*pi*1e6)
  echo "c_{$name} $&value" >> scalars.txt
end
echo "done 1" >> scalars.txt
.endc
.end
