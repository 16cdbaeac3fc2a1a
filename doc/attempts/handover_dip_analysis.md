# handover_dip: why the row and the UI-width row cannot both hold

A switch of this DAC conducts its share of the tail only once its gate is 0.45 to 0.55 V above ground, above mid-supply, because the slvt switch needs about 0.3 V of drive over a tail that the current source holds at 0.17 to 0.25 V. Adjacent windows that are each 125 ps wide at vdd/2 cross where neither switch conducts, so the tail starves at each handover. An overlap at the threshold is an overlap at vdd/2, and it adds to every window width one for one. Every attempt that lowered the dip (overlap, cross capacitors, raised low level) also widened the windows at vdd/2, and the overlap alone pushed the lane's UI-width spread to 8.47 ps at ss, past the locked 8 ps. Moving the threshold below mid-supply needs a tail below 0.05 V at the crossing, under the current source's saturation voltage of 0.155 V at ss, or wider switches, whose gate charge is the other half of the dip.

Best figure with the lane's own pulse generator: 31.6, 25.6 and 40.4 mV at tt, ss and ff (handover bench, schematic, commit a0285c4; CI at commit fe62757 gave the same). Design notes, entries 38 and 53.

The analysis above read the windows at vdd/2 and took the switch threshold from the plan's estimate. A DC run of one cell later put v_on at 0.32 to 0.36 V (release check of commit 91c5623, schematic), the UI widths are now read there, and the row is met with one window gate a lane, switch drivers scaled with their cell's weight and 0.2 fF cross capacitors a unit (design notes, "Handover dip met with a shared window gate, weight-scaled drivers and cross capacitors").
