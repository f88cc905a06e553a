* Test input for tests/bias_tree.test: a behavioural two-device PMOS mirror standing in for the bias
* tree of one cell, with the cell's ib1 and ib2 pins held at 2.5 V, for the 1 MHz supply figure.
*
* The iref pin drives a resistor to vss through a zero-volt sense, and fcopy sinks exactly that
* current from the gate node pg. The PMOS diode is rd (100 kohm from vdd to pg), so it carries iref
* and VSG = iref * 100 kohm. Node pg has cg to vss, with rd * cg = 159.15494 ns, which makes
* w * rd * cg = 1 at 1 MHz. The ib1 source is gout1 (10 uS on VSG) with rds1 (250 kohm, gds 4 uS)
* across it, and the ib2 source is gout2 (80 uS on VSG) with no gds. Both pins sit at 2.5 V, so
* with vdd at 3.0 V the ib1 source sees 0.5 V across rds1.
*
* DC, vdd 3.0 V:
*   iref 10 uA:  VSG 1.0 V,  ib1 = 10 + 4 * 0.5 = 12 uA,   ib2 = 80 uA
*   iref 2.5 uA: VSG 0.25 V, ib1 = 2.5 + 2 = 4.5 uA,       ib2 = 20 uA
* Supply step of 0.1 V: pg moves with vdd because rd carries a fixed current, so VSG holds and only
* rds1 adds 0.4 uA to ib1; ib2 does not move.
*   dI/I per volt of ib1: 4 / 12 = 33.333 %/V at 10 uA, 4 / 4.5 = 88.889 %/V at 2.5 uA
*   supply figure of ib1: 12 * 0.1 / 0.4 = 3.0 V at 10 uA, 4.5 * 0.1 / 0.4 = 1.125 V at 2.5 uA
* AC, 1 V on vdd at 1 MHz: v(pg) = 1 / (1 + j), so VSG = 1 - v(pg) = (1 + j) / 2 V.
*   ib1: 10 * (1 + j) / 2 + 4 = 9 + 5j uA, magnitude sqrt(106) = 10.29563 uA
*   ib2: 80 * (1 + j) / 2 = 40 + 40j uA, magnitude 56.56854 uA
*   iref 10 uA:  ib1 85.797 %/V, ib2 70.711 %/V, greatest ib1_1
*   iref 2.5 uA: ib1 228.792 %/V, ib2 282.843 %/V, greatest ib2_1
* The gate path with its sign swapped would give |4 - 5 - 5j| = 5.099 uA for ib1 (42.49 %/V at
* 10 uA).

.subckt bias_tree iref ib1_1 ib2_1 vdd vss
vsense iref nref 0
rn nref vss 100k
fcopy pg vss vsense 1
rd vdd pg 100k
cg pg vss 1.5915494p
gout1 vdd ib1_1 vdd pg 10u
rds1 vdd ib1_1 250k
gout2 vdd ib2_1 vdd pg 80u
.ends

.subckt dvcccta y1 y2 vcm x z o ib1 ib2 vdd vss
vh1 ib1 vss 2.5
vh2 ib2 vss 2.5
.ends
