# handover_dip, attempt 1: overlapping pulse generator

The pulse generator was skewed so that adjacent switch-gate windows overlap at the switches' threshold: pulse_and with a 48-fin pull-up and a 16-fin pull-down at its output, a 24-fin nmos stack, a 40-fin pull-up on input a and an 8-fin one on input b, with the closing phase on input a.

| Figure                                | tt      | ss      | ff      |
|---------------------------------------|---------|---------|---------|
| Largest near-end dip, before          | 31.6 mV | 25.6 mV | 40.4 mV |
| Largest near-end dip, with the overlap | 16.9 mV | 11.0 mV | 23.7 mV |
| Window at vdd/2                       | 128.9 ps | 129.8 ps | 128.4 ps |

Runs: handover bench, schematic, commit b1edaea. The lane on the logic's codes with this pulse generator (CI at commit 35ddbdc, schematic) gave windows of 129.3 to 133.5 ps at ss, a UI-width spread of 8.47 ps against the locked 8 ps, so the attempt was taken out again. Design notes, entries 37 and 51.
