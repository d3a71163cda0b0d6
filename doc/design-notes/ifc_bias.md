# ifc_bias design notes

## Resistors

The PTAT resistor (30.96 kohm), the vdet resistor (119.4 kohm) and the gain
stage's loads are res_high_po at w=1.41, one of the kit's widths, so their
ratios hold over the sheet corner and the head resistance scales alike. Their
lengths were set for the values the w=1 devices had before, from the kit's
model (head and body terms), so the bias currents and vdet are unchanged.

## Design failures

### IBIAS switch starved at slow_cold

The IBIAS input switch runs as a follower, with its gate on vdd and its source on nbias, so at 1.62 V and -20 C its VGS is only about one body-affected threshold. The first cut (w=8 l=0.5) could not pass 10 uA there, the pin ran up to the supply and the nbias unit current fell to 1.9 uA. We widened the switch to w=40, which holds the pin between 0.73 and 0.85 V at every corner.

### vdet temperature slope

The first vdet (PTAT drop on a 2.5 uA/um diode) spanned 1.18 to 1.34 V over the corners. Widening the diode did not flatten it, because a PTAT-biased VGS plus a PTAT drop is flat only near 0.9 V, and at 1.2 V the sum keeps a slope of about +1.3 mV/K. We kept the slope and centred vdet instead (two w=8 l=2 diodes and 119 kohm), which gives 1.13 V at slow_cold, 1.19 V at tt and 1.29 V at fast_hot.

### Integration creep in the start-up bench

With trapezoidal integration the sensed iptat current crept by about 1% over 15 us while every node voltage stayed constant, so the settling time came out at the end of the window. The start-up testbench uses `method=gear`, which removes the creep.
