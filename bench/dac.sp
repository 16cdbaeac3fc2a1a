DAC bench: near-end level of every code, one mismatch seed a run
* ----------------------------------------------------------------------------
* dac.sp  Near-end DAC levels of codes 0 to 31, FFE off
* ----------------------------------------------------------------------------
* dac.py writes both includes into the run folder before each seed. The
* stimulus holds dac_seed, the lane's DAC bias and six cells flattened with
* the seed's threshold offsets.
.include dac_netlists.spice
.include dac_stimulus.spice

* ---------------------------------------------------------------- supplies
Vsrc  vsrc  0  {vdd}
Vhi   hi    0  {vdd}

* ---------------------------------------------------------------- one code
* The DAC as tx_lane holds it, with its pads, the channel and the far-end
* load of the lane bench. Lane 0's window is open, so its switch gates carry
* the code and the other three lanes' gates are low inside dac_seed. A data
* bit of 1 raises the sn gate and steers its cell's tail to txn.
.subckt dac_code g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n txp txn vsrc
Xsup   vsrc vdd 0 supply_net
Iref   vsrc iref 100u
Xdac   g0p g0n g1p g1n g2p g2n g3p g3n g4p g4n g5p g5n iref txp txn vdd dac_seed
Xpadp  txp vdd 0 term_pad
Xpadn  txn vdd 0 term_pad
Xch    txp txn rxp rxn 0 channel
Cfp    rxp 0 150f
Cfn    rxn 0 150f
Rfar   rxp rxn 100
.ends dac_code

* ---------------------------------------------------------------- codes 0 to 31
* Gate pairs (p, n) of the cells of weight 1, 2, 4 and the three unary
* cells, by the logic's thermometer rule.
Xcode0  hi 0  hi 0  hi 0  hi 0  hi 0  hi 0  txp0  txn0  vsrc dac_code
Xcode1  0  hi hi 0  hi 0  hi 0  hi 0  hi 0  txp1  txn1  vsrc dac_code
Xcode2  hi 0  0  hi hi 0  hi 0  hi 0  hi 0  txp2  txn2  vsrc dac_code
Xcode3  0  hi 0  hi hi 0  hi 0  hi 0  hi 0  txp3  txn3  vsrc dac_code
Xcode4  hi 0  hi 0  0  hi hi 0  hi 0  hi 0  txp4  txn4  vsrc dac_code
Xcode5  0  hi hi 0  0  hi hi 0  hi 0  hi 0  txp5  txn5  vsrc dac_code
Xcode6  hi 0  0  hi 0  hi hi 0  hi 0  hi 0  txp6  txn6  vsrc dac_code
Xcode7  0  hi 0  hi 0  hi hi 0  hi 0  hi 0  txp7  txn7  vsrc dac_code
Xcode8  hi 0  hi 0  hi 0  0  hi hi 0  hi 0  txp8  txn8  vsrc dac_code
Xcode9  0  hi hi 0  hi 0  0  hi hi 0  hi 0  txp9  txn9  vsrc dac_code
Xcode10 hi 0  0  hi hi 0  0  hi hi 0  hi 0  txp10 txn10 vsrc dac_code
Xcode11 0  hi 0  hi hi 0  0  hi hi 0  hi 0  txp11 txn11 vsrc dac_code
Xcode12 hi 0  hi 0  0  hi 0  hi hi 0  hi 0  txp12 txn12 vsrc dac_code
Xcode13 0  hi hi 0  0  hi 0  hi hi 0  hi 0  txp13 txn13 vsrc dac_code
Xcode14 hi 0  0  hi 0  hi 0  hi hi 0  hi 0  txp14 txn14 vsrc dac_code
Xcode15 0  hi 0  hi 0  hi 0  hi hi 0  hi 0  txp15 txn15 vsrc dac_code
Xcode16 hi 0  hi 0  hi 0  0  hi 0  hi hi 0  txp16 txn16 vsrc dac_code
Xcode17 0  hi hi 0  hi 0  0  hi 0  hi hi 0  txp17 txn17 vsrc dac_code
Xcode18 hi 0  0  hi hi 0  0  hi 0  hi hi 0  txp18 txn18 vsrc dac_code
Xcode19 0  hi 0  hi hi 0  0  hi 0  hi hi 0  txp19 txn19 vsrc dac_code
Xcode20 hi 0  hi 0  0  hi 0  hi 0  hi hi 0  txp20 txn20 vsrc dac_code
Xcode21 0  hi hi 0  0  hi 0  hi 0  hi hi 0  txp21 txn21 vsrc dac_code
Xcode22 hi 0  0  hi 0  hi 0  hi 0  hi hi 0  txp22 txn22 vsrc dac_code
Xcode23 0  hi 0  hi 0  hi 0  hi 0  hi hi 0  txp23 txn23 vsrc dac_code
Xcode24 hi 0  hi 0  hi 0  0  hi 0  hi 0  hi txp24 txn24 vsrc dac_code
Xcode25 0  hi hi 0  hi 0  0  hi 0  hi 0  hi txp25 txn25 vsrc dac_code
Xcode26 hi 0  0  hi hi 0  0  hi 0  hi 0  hi txp26 txn26 vsrc dac_code
Xcode27 0  hi 0  hi hi 0  0  hi 0  hi 0  hi txp27 txn27 vsrc dac_code
Xcode28 hi 0  hi 0  0  hi 0  hi 0  hi 0  hi txp28 txn28 vsrc dac_code
Xcode29 0  hi hi 0  0  hi 0  hi 0  hi 0  hi txp29 txn29 vsrc dac_code
Xcode30 hi 0  0  hi 0  hi 0  hi 0  hi 0  hi txp30 txn30 vsrc dac_code
Xcode31 0  hi 0  hi 0  hi 0  hi 0  hi 0  hi txp31 txn31 vsrc dac_code

* ---------------------------------------------------------------- run
.save v(txp0) v(txn0) v(txp1) v(txn1) v(txp2) v(txn2) v(txp3) v(txn3)
+ v(txp4) v(txn4) v(txp5) v(txn5) v(txp6) v(txn6) v(txp7) v(txn7)
+ v(txp8) v(txn8) v(txp9) v(txn9) v(txp10) v(txn10) v(txp11) v(txn11)
+ v(txp12) v(txn12) v(txp13) v(txn13) v(txp14) v(txn14) v(txp15) v(txn15)
+ v(txp16) v(txn16) v(txp17) v(txn17) v(txp18) v(txn18) v(txp19) v(txn19)
+ v(txp20) v(txn20) v(txp21) v(txn21) v(txp22) v(txn22) v(txp23) v(txn23)
+ v(txp24) v(txn24) v(txp25) v(txn25) v(txp26) v(txn26) v(txp27) v(txn27)
+ v(txp28) v(txn28) v(txp29) v(txn29) v(txp30) v(txn30) v(txp31) v(txn31)
.control
op
let level0 = v(txp0) - v(txn0)
let level1 = v(txp1) - v(txn1)
let level2 = v(txp2) - v(txn2)
let level3 = v(txp3) - v(txn3)
let level4 = v(txp4) - v(txn4)
let level5 = v(txp5) - v(txn5)
let level6 = v(txp6) - v(txn6)
let level7 = v(txp7) - v(txn7)
let level8 = v(txp8) - v(txn8)
let level9 = v(txp9) - v(txn9)
let level10 = v(txp10) - v(txn10)
let level11 = v(txp11) - v(txn11)
let level12 = v(txp12) - v(txn12)
let level13 = v(txp13) - v(txn13)
let level14 = v(txp14) - v(txn14)
let level15 = v(txp15) - v(txn15)
let level16 = v(txp16) - v(txn16)
let level17 = v(txp17) - v(txn17)
let level18 = v(txp18) - v(txn18)
let level19 = v(txp19) - v(txn19)
let level20 = v(txp20) - v(txn20)
let level21 = v(txp21) - v(txn21)
let level22 = v(txp22) - v(txn22)
let level23 = v(txp23) - v(txn23)
let level24 = v(txp24) - v(txn24)
let level25 = v(txp25) - v(txn25)
let level26 = v(txp26) - v(txn26)
let level27 = v(txp27) - v(txn27)
let level28 = v(txp28) - v(txn28)
let level29 = v(txp29) - v(txn29)
let level30 = v(txp30) - v(txn30)
let level31 = v(txp31) - v(txn31)
print level0 level1 level2 level3 level4 level5 level6 level7
print level8 level9 level10 level11 level12 level13 level14 level15
print level16 level17 level18 level19 level20 level21 level22 level23
print level24 level25 level26 level27 level28 level29 level30 level31
echo dac_done
.endc
.end
