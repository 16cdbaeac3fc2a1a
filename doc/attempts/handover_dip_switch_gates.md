# handover_dip, attempt 3: less gate charge at the switches

Three ways to lower the switch-gate charge that reaches the pad were tried in a scratch deck of the DAC, with the handover bench's gate waveforms copied into sources.

| Change                               | Dip                                      | Why it was not taken                         |
|--------------------------------------|------------------------------------------|----------------------------------------------|
| 12 switch fins a unit in place of 20 | 9.9 mV at tt, 5.1 mV at ss               | code-31 level 10 % low at ss (189.2 mV)      |
| Low gate level raised to 0.25 V      | 9.2 mV at tt, 4.6 mV at ss, 16.9 mV at ff | ff above 10 mV, and off switches leak at ss |
| Tail capacitor of 2 to 10 fF a unit  | 14.6 to 20.4 mV at ff (10.3 mV without)  | raises the dip                               |

Runs: scratch decks at tt, ss and ff, schematic, not kept. Design notes, entries 44 to 46.
