# handover_dip, attempt 2: cross capacitors in the DAC cell

Each switch gate of the DAC cell drove a 0.55 fF capacitor a unit, scaled by cspread, to the other output, so that a gate edge moves both outputs alike. The value was trimmed at ff: 0.4 to 0.8 fF gave dips of 11.2 to 6.4 mV and bumps of 4.0 to 14.4 mV.

| Figure                              | tt      | ss      | ff      |
|-------------------------------------|---------|---------|---------|
| Largest near-end dip                | 5.55 mV | 5.11 mV | 8.99 mV |
| Window at vdd/2                     | 130.0 ps | 131.3 ps | 129.1 ps |

Runs: handover bench, schematic, commit c81440f. The row was met, but the capacitors load each weight-8 gate by about 4.4 fF and slow its edges, so the lane on the logic's codes at tt (commit 6d67e68, schematic) read a UI-width spread of 6.7 ps, with more expected at ss, where the locked 8 ps row binds. The capacitors were taken out of the lane. Design notes, entries 43 and 47.
