# Wave equivalents and capacitor equations

A wave active filter keeps the ladder's structure but not its signals. Each element of the doubly
terminated LC prototype is replaced by a two-port that computes the voltage waves leaving it from
the waves arriving at it, and the two-ports are cascaded in the ladder's order. Every reactive
element costs one lossy integrator, whose grounded capacitor Cd is the only element that sets the
filter's frequency. This page derives the four wave equivalents from the scattering parameters and
the capacitor of each, by the wave method and by operational simulation, and describes the
prototype file the tool reads them from.

## Wave variables

At a port with voltage V, current I flowing into the port and port resistance R, the incident and
reflected waves are

    A = V + I·R        B = V − I·R

as in "Resistorless high order voltage mode wave active filter using DVCCCTA", section 2.2
(equation 4). A port driven by a source E behind R has A = E, and a port loaded by R alone has
A = 0. So in the filter the first element's A1 is vin, the last element's A2 is the reference
(vcm), and the load voltage is B2/2 of the last element.

## Scattering parameters of the two element arms

Every element of a ladder is either a series impedance Z between the two ports or a shunt
admittance Y across them. With both ports referred to R:

| arm | S11 = S22 | S21 = S12 |
|---|---|---|
| series Z | Z / (Z + 2R) | 2R / (Z + 2R) |
| shunt Y | −Y·R / (2 + Y·R) | 2 / (2 + Y·R) |

For the series arm, a 1 V source behind R at port 1 and R at port 2 drive I = 1/(2R + Z) round
the loop. Then B1 = V1 − R·I = 1 − 2R·I and B2 = V2 + R·I = 2R·I. For the shunt arm, the node
voltage is V = 1/(2 + Y·R), which gives B1 = 2V − 1 and B2 = 2V. Both elements are reciprocal
and symmetric, so driving port 2 gives the same two numbers with the ports exchanged.

## The four wave equivalents

Put each element in, normalised to the port resistance, and write H = 1/(1 + sτ) for one lossy
integrator:

- Series L (Z = sL): S21 = 1/(1 + s·L/2R) = H with τ = L/(2R), and S11 = 1 − H.
- Shunt C (Y = sC): S21 = 2/(2 + sRC) = H with τ = RC/2, and S11 = H − 1.
- Series C (Z = 1/sC): S21 = 2sRC/(1 + 2sRC) = 1 − H with τ = 2RC, and S11 = H.
- Shunt L (Y = 1/sL): S21 = 2sL/(R + 2sL) = 1 − H with τ = 2L/R, and S11 = −H.

Collecting B1 = S11·A1 + S12·A2 and B2 = S21·A1 + S22·A2 around one lossy output X gives:

| element | lossy output X | B1 | B2 | τ | Cd (Rx = R) |
|---|---|---|---|---|---|
| series L | (A1 − A2)·H | A1 − X | A2 + X | L/(2R) | L/(2R²) |
| shunt C | (A1 + A2)·H | X − A1 | X − A2 | RC/2 | C/2 |
| series C | (A1 − A2)·H | A2 + X | A1 − X | 2RC | 2C |
| shunt L | (A1 + A2)·H | A2 − X | A1 − X | 2L/R | 2L/R² |

The series L row is equations 7 and 8 of section 2.2 of the wave active filter paper, with
τ = L/(2R). Section 3 of that paper obtains the others "by swapping outputs and signal
inversion" from a table that did not survive in our copy, so we derived them again here. The
series C and shunt L rows use the same blocks as the series L and shunt C rows with their outputs
swapped. No filter of the project uses them yet.

`tcl/odeladder/caps.tcl` holds this table as coefficients (`odeladder::caps::equivalent`). The
emitter will build its cascade from those coefficients. `tests/caps.test` checks every row, with
each port driven in turn, against the circuit analysis of the previous section at 3.7 MHz. The two
agree to 1e-9. The same test shows that a doubled τ, swapped B1 and B2 or the wrong sign of A2 in
X each move a wave by more than 0.05.

## Capacitors

The prototype is normalised to 1 Ω and 1 rad/s. The filter is realised at a port resistance
R = Rx = 1/gm and a cut-off ω0 = 2π·fc. An element of normalised value e then becomes
L = e·R/ω0 or C = e/(R·ω0).

**Wave method.** The lossy integrator of section 2.2 of the wave active filter paper has
τ = Rx·Cd with gm·Rx = 1, so Cd = τ·gm. For series L and shunt C, τ = e/(2·ω0) and

    Cd = e·gm / (2·ω0)        (= L/(2R²) for series L, = C/2 for shunt C)

For series C and shunt L, τ = 2e/ω0 and Cd = 2e·gm/ω0 (= 2C and 2L/R²).

**Operational simulation.** Section 3.3 of "Operational Simulation of LC Ladder Filter Using
VDTA" sets the scaling resistor RV = Rs = 1/gm. Its integrators then have τ = CV1/gm = L1/RV and
τ = CV2/gm = C1·RV, so CV1 = L1·gm² and CV2 = C1. With the element values above, both are

    C = e·gm / ω0

The leapfrog integrator of a series C or a shunt L has τ = RC or L/R as well, so the tool prints
the same formula for them. That paper treats only the low-pass ladder.

For the same element, the wave method's capacitor is half the operational one for series L and
shunt C and twice it for series C and shunt L. The wave_lp4 prototype at 627 µS, the VDTA ladder
paper's transconductance, gives these figures (`bin/odeladder caps designs/wave_lp4.tcl --gm-us 627`):

| element | e | wave τ (ns) | wave Cd (pF) | operational τ (ns) | operational C (pF) |
|---|---|---|---|---|---|
| L1, C2 | 0.7654 | 12.182 | 7.638 | 24.363 | 15.276 |
| C1, L2 | 1.8485 | 29.420 | 18.446 | 58.840 | 36.892 |

The operational figures are section 4 of the VDTA ladder paper (CV1 = CV4 = 15.28 pF,
CV2 = CV3 = 36.9 pF). The wave active filter paper gives 4.2075 pF and 10.161 pF at 10 MHz
(section 5). Their ratio, 2.4150, is that of the two element values, 1.8485/0.7654. The tests
hold all five numbers to 0.1 %.

These are ideal capacitors. Each Cd is later reduced by the Z node's own and wiring capacitance
and predistorted for the cell's measured port phases, which is the correction of section 4 of the
wave active filter paper.

## Prototype file

A prototype is a short file of statements, one per line, read in a safe Tcl interpreter that
knows only these statements. A line starting with `#` is a comment, and a trailing `;# note`,
a backslash at the end of a line and braces work as in Tcl. Nothing else runs. wave_lp4 is:

    approximation butterworth
    cutoff_mhz    5

    source        1
    series L      0.7654
    shunt  C      1.8485
    series L      1.8485
    shunt  C      0.7654
    load          1

| statement | meaning |
|---|---|
| `approximation NAME` | the approximation's name, optional |
| `cutoff_mhz F` | the cut-off fc in MHz |
| `source R`, `load R` | the normalised terminations, which must be equal |
| `series L e`, `series C e`, `shunt C e`, `shunt L e` | one element, listed from source to load |

Each statement is given once, except the elements, which come between `source` and `load`. Values
are plain decimal numbers from 1e-15 to 1e15, written in at most 32 characters. A file may hold
64 KB and 1000 statements of at most 1024 characters each, far above any ladder, so a runaway
file is refused before anything runs. The elements are named by kind in order (L1, C1, L2, C2).
Terminations other than 1 are allowed when they are equal. L is then divided by the termination
and C multiplied by it before the equations above are used. Unequal terminations are not supported
yet, because each wave equivalent has one port resistance on both sides. A file that breaks a rule
is refused as a whole, with its path and line, and `bin/odeladder` exits 1 without printing
anything else.

A ladder alternates series and shunt arms. Two series arms or two shunt arms in a row are refused
at the second one, whatever their kinds, because a doubled line or a swapped pair would otherwise
be sized as a different filter. Either arm may come first.

`bin/odeladder prototype butterworth N` writes the Butterworth prototype of order N from the closed
form g_k = 2·sin((2k − 1)·π/(2N)). For N = 4 this gives 0.765367 and 1.847759. When a file names
`approximation butterworth` and holds what the generator makes, a low-pass ladder of series L and
shunt C with 1 to 100 elements, the reader checks every element against g_k, with N the number of
elements. The value is first normalised to a port resistance of 1 as above, and it must lie within
0.1 % of g_k. The values are symmetric, so a ladder that starts with a shunt C is held to the same
g_k as one that starts with a series L. For example, a series L of 1.9 in place of wave_lp4's L2 is
refused as 2.83 % off 1.847759. The specification's wave_lp4 prototype uses the tabulated 1.8485,
which is 0.04 % higher and reads. The tool then uses the value exactly as written, so
`designs/wave_lp4.tcl` keeps the specification's values and is not generated.

A file without an approximation statement, or with a name the tool cannot generate (such as
`chebyshev`, `butterworth` with more than 100 elements or with a series C or shunt L), is read as
given. Only the rules above apply to it, and the reader returns an empty approximation name.
