# DAC levels, RLM and de-emphasis

This section covers the static levels of the lane's DAC with mismatch, the level-map trim and the post-cursor de-emphasis. Every figure comes from the dac bench on the schematic (dac_cell, dac_bias and pulse_and xschem leaves, the kit's schematic inverters, the hand-written slice, tx_lane and term_pad levels), in the run of `.ci/run` on a fresh clone of commit 71e4c85.

## What the bench measures

The bench holds the DAC as tx_lane holds it: dac_bias and six dac_cell instances, whose weights (1, 2, 4, 8, 8, 8) the bench reads from the slice instances of tx_lane and the dac_cell call in slice, so a changed weight in the lane reaches the bench. The two term_pad instances, the channel, 150 fF on each far-end pin and 100 Ω across the far end load the pads as in the lane bench. The DAC takes its supply from an ideal source through the supply network, and its 100 µA reference straight from that source, as in the lane bench.

The switch gates of lane 0 are driven by the slices' own pulse generators on the die supply (bench/dac_gates.spice). In each slice the window pair of pulse_and cells takes ck0 and ck3, and the gate pair takes the window and the retimed bit (sn) or its complement (sp), as slice wires them. Kit inverters on the bench supply hold the static inputs: ck0 and ck3 high, which opens lane 0's window and would keep lanes 1 to 3 closed, and the bit and complement of each slice at the code by the logic's thermometer rule (a bit of 1 raises sn). The gates of lanes 1 to 3 are tied low. A high gate therefore sits at the die supply, about 0.8 mV below the bench supply at tt, and a low gate some 10 µV above ground, where the gate current of the switches leaves it.

The levels are operating points, 32 a seed, one for each code, in one ngspice run on one copy of the DAC. The near-end level of a code is V(txp) − V(txn). Every gate net and the reference node carry a nodeset at their expected levels, and the circuit is built again at each code so that the nodesets follow its bits. Without the nodesets each operating point fell back to gmin stepping, some 300 Newton iterations, and a deck of 32 copies took about 40 CPU s a seed. With them, 32 copies in one deck converged in 17 iterations but took 78 CPU s, because ngspice's load time grew far faster than the count of nodesets (1248). One copy converges in 16 iterations, so the bench runs the codes one after the other. The bench is DC only, so the wire capacitors of the netlists play no part.

Mismatch is a threshold offset (delvtrand) on every device of the DAC, with a sigma of 15 mV for one fin divided by the square root of the fin count. The bench flattens the seven instances to their 56 devices and draws the offsets from numpy's PCG64 generator with seeds 1 to 20, one value a device in the order of expansion. The drawn offsets of the 20 seeds scale back to 14.77 mV for one fin. The pulse generators and the kit inverters carry no offset. In a check on ngspice, a device with a delvtrand of +30 mV carried at a gate voltage 30 mV lower the current that the same device without it carried, so delvtrand shifts the threshold one for one (a positive value lowers an nmos threshold).

## RLM and the trim

RLM follows IEEE 802.3 clause 120D.3.1.2. With V0 to V3 the near-end levels of the four symbols and Vmid = (V0 + V3)/2, ES1 = (V1 − Vmid)/(V0 − Vmid), ES2 = (V2 − Vmid)/(V3 − Vmid), and RLM = min(3·ES1, 3·ES2, 2 − 3·ES1, 2 − 3·ES2). Untrimmed RLM is read at the reset level map 1, 11, 21, 31.

The trim tries every bottom code, every top code at a span of 27 to 31 codes above it, and every pair of codes between them whose levels rise, and keeps the map with the best RLM. Ties go to the larger span, then to the lower codes. When no map reaches 0.93 the trim still returns its best map, with a flag, and the bench prints that figure, so the row fails. The same search gives the trimmed map of any 32 code levels, such as the model's DAC levels at a corner.

## De-emphasis

The de-emphasis is read with the post tap at a quarter of the tap full scale of 128: taps (pre, main, post) of 0, 96 and −32 in the logic's FFE rule, on the seed's trimmed level map. The rule gives the DAC codes of the outer symbols 3 and 0, after a symbol of the other polarity (transition) and after itself (held). The de-emphasis is 20·log10 of the transition swing over the held swing, each the difference of the measured levels of its two codes. On an ideal DAC this is 6.02 dB at map 1, 11, 21, 31 and 5.70 to 6.35 dB at the maps of span 27, because the rule rounds the held codes to whole codes.

## Results

Worst of 20 seeds at each corner, dac bench, schematic, in the run of `.ci/run` on a fresh clone of commit 71e4c85.

The bench also prints, for each seed NN, the trimmed span and codes (seedNN_span, seedNN_code0 to seedNN_code3), RLM after and before the trim (seedNN_rlm, seedNN_rlm_untrimmed), the de-emphasis (seedNN_deemphasis_db) and the swing from code 0 to code 31 (seedNN_swing_mv).

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| RLM after trim (rlm_trimmed_min) | 0.9783 | 0.9822 | 0.9748 | ≥ 0.93 |
| Worst seed after trim | 10 | 3 | 10 | |
| RLM at the reset map (rlm_untrimmed_min) | 0.9657 | 0.9665 | 0.9574 | reported |
| Worst seed at the reset map | 11 | 10 | 11 | |
| De-emphasis (deemphasis_range_db) | 5.585 dB | 5.577 dB | 5.557 dB | ≥ 5 dB |
| Worst seed for de-emphasis | 10 | 10 | 6 | |
| Smallest span chosen | 27 | 27 | 27 | |
| Seeds whose trim misses 0.93 | 0 | 0 | 0 | |
| Full-scale swing, code 0 to 31 | 375 to 448 mV | 402 to 444 mV | 347 to 435 mV | |
| CPU seconds | 24 | 28 | 25 | |

RLM meets the 0.93 row and the 0.95 stretch at every corner. The trim chose span 27 for 15, 13 and 19 of the 20 seeds at tt, ss and ff, since more maps fit in span 27, and its best RLM there is often only a few thousandths above that of span 30. The reset map, at span 30, already gives at least 0.9574 on every seed, so a trim that kept the largest span whose RLM clears 0.95 would keep 11 % more swing than span 27 on all of these seeds. The trim keeps the best RLM, as the plan asks, and the eye is budgeted at span 27. The de-emphasis meets the 5 dB row but is short of the 6 dB budget of the plan at every corner. The full-scale swing has a sigma of 4.8, 2.7 and 6.1 % of its mean over the seeds at tt, ss and ff. Across the seeds it follows the offset of the 16-fin replica tail in dac_bias (correlation −0.99 at every corner), which scales every cell alike and so leaves RLM and de-emphasis alone. No row of this bench judges the swing, so a bias error shows only in the lane's eye.

With the switch gates held at the bench supply and at ground by ideal sources (commit 8c5e607), the same seeds gave every figure above to the last digit except RLM after trim at ss (0.9821) and RLM at the reset map (0.9660, 0.9664 and 0.9575 at tt, ss and ff). That bench took 71, 48 and 37 CPU s, measured while other runs loaded the machine.

## Planted fault

The DAC fault gives slice 1, the binary bit of weight 2, weight 4 in tx_lane. Bits 1 and 2 then add the same current, the levels are no longer monotonic, and no level map has even steps. Both dac rows fail at every corner, and the de-emphasis of every seed lies below 5 dB (dac bench on the patched copy that the run of `.ci/run` on a fresh clone of commit 71e4c85 made, schematic). The fault check runs the de-emphasis row.

| Figure | tt | ss | ff |
|---|---|---|---|
| deemphasis_range_db, worst seed | 4.276 dB | 4.299 dB | 4.252 dB |
| De-emphasis of the best seed | 4.550 dB | 4.476 dB | 4.586 dB |
| rlm_trimmed_min | 0.8918 | 0.8938 | 0.8883 |
| rlm_untrimmed_min | 0.7152 | 0.7291 | 0.7063 |
| Seeds whose trim misses 0.93 | 19 | 20 | 18 |
| CPU seconds | 24 | 27 | 26 |
