Design failures
===============

Each failed attempt at a limit, with its cause and the fix that followed.
Figures name the bench and corner that gave them.

Sampling gate and DAC
---------------------

Top-plate switch too small
  With a 30 um top-plate switch the sample bench settled to 1.3 LSB at
  typical (limit 0.5), because the tracking current of the whole array flows
  through it. It was raised to 130 um and then 170 um.

Gate and bus switches at slow_cold
  The first sizes gave 213 ohm and 0.28 LSB in the sample bench at slow_cold,
  where VTN + abs(VTP) is close to the supply. Both were scaled up by 1.25,
  which gives 170 ohm and 0.127 LSB.

Trial settling
  With 29 pF of reference decoupling and small bit switches the top plate was
  still 2.8 to 5.4 LSB off 4.3 ns after a trial edge at slow_cold. One gate
  between request and switch, MSB switches of 192 um (vrefp) and 48 um
  (vrefn), and 2.4 pF of decoupling bring it to 0.03 LSB.

Break-before-make
  Cross-coupled gap generators latched up with the controls behind 100 ohm,
  and gmin stepping failed. The gaps now come from long-channel delay
  inverters alone. A first delay stage gave 3.2 ns and a shorter one 0.68 ns
  at fast_hot (limit 1 ns); the final stage gives 1.13 ns. Shortening the bus
  phase delay once cut the bus-to-reference gap to 0.3 ns at fast_hot; two
  long stages restore 2.5 ns. An rppd resistor tried in a delay stopped the
  operating point from converging, so no resistor is used there.

Comparator
----------

History and kickback
  A floating StrongARM tail left 1.7 mV of history from a full-scale decision,
  which a tail reset cuts to about 0.16 mV. Kickback onto the floating top
  plate gave 10 to 12 mV of offset and the top-plate switch another 13 to
  20 mV of injection. A compensation capacitor from the strobe and an
  injection dummy reduce them to the residue that the ADC offset entry below
  describes.

Input length
  Inputs at 0.13 um slowed the integration to 2.1 ns, so they went back to
  0.26 um.

