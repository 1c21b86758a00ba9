# Coils

The gate, source and drain coils of ENSIL are square spirals on TopMetal2, each with TopMetal1 shunting its turns. They are not drawn in the amplifier's layout. The Python package spiral computes each coil from its geometry with the closed-form distributed method of Krafesik and Dawson ("A closed-form expression for representing the distributed nature of the spiral inductor"), adds the silicon substrate after Niknejad and Meyer ("Analysis and optimization of monolithic inductors and transformers for RF ICs", Figure 5), and fits a lumped subcircuit that ngspice can simulate at every corner.

## Method

The spiral is cut into one straight segment per side. The first segment starts at the outer edge, where the lead arrives, and each later pair of segments is one pitch shorter than the pair before.

Each segment's self-inductance comes from Grover's formula for a filament (equation 1 of Krafesik and Dawson) at the self-GMD 0.2235 (w + t) of its cross-section (equation 3). Every pair of parallel segments adds a mutual inductance. The tool evaluates the Neumann integral of two parallel filaments at their true axial offsets, which is Greenhouse's signed sum of equation 1 over the overlapping and overhanging lengths, and it takes the geometric mean distance of two strips (equation 2) in place of their centre distance. Segments that carry current in opposite directions give negative mutuals. The ground plane is replaced by an image spiral at twice the height with the opposite current, and the mutual of every segment with every image segment is subtracted.

Each mutual, including those with the image, is weighted by cos(beta d), where d is the path length between the two segments' centres and beta follows from the quasi-static effective permittivity of a single microstrip of the coil's width. This lowers the series inductance as the frequency rises.

Line capacitances use the closed form of Garg and Bahl for coupled microstrip, split into plate, outer-fringe, inner-fringe and gap terms. A segment with turns on both sides takes the even-mode capacitance of a middle line, and a segment of the outer or inner turn that of an end line. The gap term carries a parallel-plate sidewall part, because the top metals are thicker than the turn spacing. The coupling to the turn outside and inside a segment is (Co - Ce) / 2 per gap over their common run. Following the paper, a segment's effective capacitance is |Cg + sum Cc (1 - exp(-j beta d))| over its neighbours, and the segments of the first and second half of the path length are lumped into the arm at P1 and P2.

On SG13G2 the arm capacitance is the oxide capacitance to the silicon surface. Each arm continues into the substrate through a resistance and capacitance in parallel, from the spreading resistance of a disc with the coil's outer area, rho / (4 a), shared between the two arms. The capacitance follows from the same geometry as epsilon_si rho / R.

The series resistance is the internal impedance of a strip fed from both faces, (1 + j) rho / (2 w delta) coth((1 + j) t / (2 delta)), per layer, with TopMetal2 and TopMetal1 in parallel when the shunt is on. Its resistance and the fall of its internal reactance with frequency enter the series branch.

The pi model is computed at 240 frequencies on a 10 MHz grid up to the larger of twice the self-resonance and 20 GHz. Self-resonance is where the admittance into P1, with P2 grounded, turns capacitive. The two-port is written as Touchstone (S, real and imaginary, 50 ohm, SUB as reference).

## Lumped subcircuit

The fitted subcircuit is a T of two series halves with a shunt branch at the middle node, two end arms, and a bridging capacitance from P1 to P2. The middle node reproduces the fall of inductance and the rise of arm capacitance that the phase lag causes, which a single pi with a bridge cannot follow. Each half holds one branch of the skin ladder (R in parallel with L). Every shunt branch is a capacitance in series with a substrate resistance and capacitance in parallel. The substrate path of each branch takes the share of the coil's own substrate path that its capacitance takes of the total, with one fitted scale, so its time constant stays that of the silicon.

The values are fitted by least squares to the S-parameters over the whole sweep and to the input impedance below self-resonance, with extra weight below 5 GHz. Up to three passes are made, each weighting up the frequencies with the largest S error, and the pass furthest inside the limits is kept. Every element value must be positive, and the fit is then checked for passivity (Hermitian part of Y positive semidefinite, largest singular value of S at most 1) from 1 MHz to twice the end of the sweep. The tool stops with an error when the fit is not passive or misses one of these limits:

| Quantity | Limit |
|---|---|
| largest \|S fitted - S computed\| over the sweep, 50 ohm | 0.05 |
| L at 2.44 GHz, P2 grounded | 2% |
| Q at 2.44 GHz, P2 grounded | 5% |

| Port | Connection |
|---|---|
| P1 | outer end of the spiral |
| P2 | inner end of the spiral |
| SUB | substrate tie, connected to VSS in the amplifier |

The metal resistances of the subcircuit are expressions of the global parameters rsh_tm2 and rsh_tm1 (ohm per square), which the subcircuit does not define. Every deck that includes it must set both with .param. A TopMetal2 coil with a shunt scales its resistors with the parallel sheet resistance of the two layers, and takes tc1 as the conductance-weighted mean of the two coefficients about 27 C. The substrate resistors do not scale.

| Corner | rsh_tm2 | rsh_tm1 |
|---|---|---|
| tt | 0.011 | 0.018 |
| slow | 0.0145 | 0.021 |
| fast | 0.0075 | 0.015 |

| Layer | Temperature coefficient |
|---|---|
| TopMetal2 | 3800 ppm/K |
| TopMetal1 | 3700 ppm/K |

The subcircuit holds only R, L and C elements. Note that scaling every fitted resistor with the sheet resistance keeps the skin-effect corner in step with the resistivity, but the resistance far above that corner then scales linearly rather than with its square root. At 2.44 GHz the skin effect adds about 4% to the TopMetal2 resistance, so the difference there is small.

## Coil files

A coil is a TOML file whose name (without .toml) becomes the subcircuit name. Lengths are in um.

| Key | Meaning |
|---|---|
| outer | outer size of the square, edge to edge |
| width | line width |
| spacing | space between turns |
| turns | number of turns, a multiple of 0.25 and at least 1 |
| layer | TopMetal2 or TopMetal1 on sg13g2, metal on a dielectric stack |
| height | height of the coil above the ground plane |
| stack.process | sg13g2 or dielectric |
| stack.shunt | sg13g2 only, TopMetal1 under the TopMetal2 turns (default false) |
| stack.resistivity | sg13g2 only, substrate resistivity in ohm cm (default 50) |
| stack.permittivity | dielectric only, relative permittivity of the substrate |
| stack.thickness | dielectric only, metal thickness |
| stack.conductivity | dielectric only, metal conductivity in S/m |

Every key is required unless a default is given. An unknown key or layer, a missing key, a value that is not a positive number, a width or spacing below the layer's rule, or turns that do not fit the outer size are refused with a one-line message on stderr (`spiral: error: ...`) and a non-zero exit, and no file is written. The turns fit when the innermost segment, less one width, is at least one pitch long.

On sg13g2 the stack is taken from the SG13G2 Process Specification (sections "Layer Thickness Values" and "Resistances, Line Width Deltas, Temperature Coefficients") and the SG13G2 Layout Rules (sections "TopMetal1", "TopMetal2" and "Inductors"):

| Quantity | Value |
|---|---|
| TopMetal2 bottom above silicon, thickness | 11.23 um (with 0.4 um field oxide), 3.0 um |
| TopMetal1 bottom above silicon, thickness | 6.43 um, 2.0 um |
| dielectric | 4.1 |
| TopMetal2 minimum width and space | 2.0 um, 2.0 um |
| TopMetal1 minimum width and space | 1.64 um, 1.64 um |
| substrate | 50 ohm cm, 750 um |

The wide-line space of TopMetal2 (5 um beside lines over 5 um wide) is not checked inside the IND layer that marks an inductor, so the tool applies only the minimum space. With the shunt, the conductor is taken as one strip from the bottom of TopMetal1 to the top of TopMetal2 for the self-GMD, the sidewall coupling and the line height. The backside is the ground plane, 766 um below TopMetal2, so the image lowers the inductance of the ENSIL coils by under 1%.

## Command line

| Command | Result |
|---|---|
| `python3 -m spiral build coils/NAME.toml --out build/coils` | writes NAME.spice and NAME.s2p and prints L, Q, R and self-resonance at 2.44 GHz and the fit's largest S error |
| `python3 -m spiral bench coils/NAME.toml [--runs N]` | prints the mean time of one sweep and fit |
| `python3 -m spiral couple coils/placement.toml --out build/coils` | writes the subcircuit that the placement file names (ensil_coils.spice), the placed coils with their mutual inductances, and prints M and k of each pair at 2.44 GHz |

--out defaults to build/coils. `make coils` builds the three coils and `make bench-coils` times coil_lg. A wrong input stops the tool with one line on stderr and nothing written: a coil file given to `couple` or a placement file given to `build` is named as such, and so is a folder.

The package keeps the segment mutuals between two placed coils in spiral/mutuals.py and the combined model of a placement, with its subcircuit, in spiral/combined.py.

## ENSIL coils

Figures at 2.44 GHz at the typical corner and 27 C, from the computed two-port with P2 grounded (L = Im(1/Y11)/omega, R = Re(1/Y11), Q = -Im(Y11)/Re(Y11)), as printed by `make coils`:

| Coil | Outer, width, spacing, turns | L | Q | R | Self-resonance | Fit error in S |
|---|---|---|---|---|---|---|
| coil_lg | 220, 8.75, 2 um, 4.75 | 6.024 nH | 16.9 | 5.45 ohm | 15.00 GHz | 0.0168 to 31.2 GHz |
| coil_ls | 225, 16, 2 um, 1.5 | 0.997 nH | 26.2 | 0.58 ohm | 37.55 GHz | 0.0264 to 76.8 GHz |
| coil_ld | 250, 16, 2 um, 3.5 | 3.434 nH | 23.3 | 2.26 ohm | 18.50 GHz | 0.0222 to 38.4 GHz |

R includes the loss of the P1 arm into the substrate, which is more than half of it for coil_lg. The first geometries came from a sweep of outer size, width, spacing and turns for the highest Q at the target inductance, with the inner opening kept to at least 0.4 of the outer size, because the model has no proximity loss in the inner turns. coil_lg and coil_ls were then sized again, at the same outer size, for the RFIN and VSSRF bond wires of the package that lie in series with them ([notes/package-retune.md](notes/package-retune.md)).

## Coupling and placement

The three coils sit side by side on the die, around the transistor block, and couple magnetically. The mutual inductance of two coils is computed exactly as a coil's own. Every pair of parallel segments, one from each coil, adds its signed Neumann integral at the geometric mean distance of the two strips, the image of the second coil at the sum of the two heights is subtracted, and each term is weighted by cos(beta_a p_a - beta_b p_b), where p is the path length from the segment's centre back to its own coil's P1. Between coils the GMD is that of two thin strips of unequal width in its exact form, which equals Grover's series for equal widths and also holds for collinear sides. M is positive when currents from P1 to P2 in both coils link in the same sense. k is M over the geometric mean of the two series inductances at 2.44 GHz.

The placement file (coils/placement.toml) names the combined subcircuit and its ports, and gives the transistor block and, for each coil, its file and the following keys, in um with the origin at the block's centre:

| Key | Meaning |
|---|---|
| subcircuit.name | name of the combined subcircuit (ensil_coils) |
| subcircuit.ports | its ports, in order |
| subcircuit.ground | the port that also takes every coil's substrate (VSS) |
| block.x, block.y, block.width, block.height | centre and size of the transistor block |
| file | coil file, relative to the placement file, whose name must be the table's |
| p1, p2 | the ports on the coil's P1 (outer end) and P2 (inner end) |
| x, y | centre of the coil |
| rotation | 0, 90, 180 or 270 degrees, counterclockwise about the centre |
| winding | clockwise or counterclockwise, seen from above, from P1 to P2 |

At rotation 0 a clockwise coil has P1 at its upper left corner, entering the top side from the left, and a counterclockwise coil is its mirror image with P1 at the upper right corner. Every table other than subcircuit and block is a coil. Each port other than the ground must be on a coil, and no other key is allowed. Every coil's outline must be at least 30 um from the block and from every other coil. A file that breaks one of these rules is refused with a one-line message and nothing is written.

`spiral couple` fits each coil as `spiral build` does and writes build/coils/ensil_coils.spice, generated and not to be edited. For ENSIL the ports connect as follows:

| Port | Connection |
|---|---|
| RFIN, GIN | P1 and P2 of coil_lg |
| SRC, VSSRF | P1 and P2 of coil_ls |
| VDD, DRN | P1 and P2 of coil_ld |
| VSS | also SUB of every coil |

The subcircuit holds the three fitted networks unchanged, with every element and inner node suffixed by _lg, _ls or _ld. Each pair's mutual is split over the first and second half of each path, like the segment capacitances, and the four parts couple the series inductors la and lb of the two coils through K elements, so the K mutuals of a pair add up to the computed M at 2.44 GHz. The skin-branch inductors are not coupled. The tool then checks that the inductance matrix with the mutuals is positive definite and that the Hermitian part of the six-port admittance to VSS has no negative eigenvalue from 1 MHz to 40 GHz, and stops with an error otherwise. It prints M and k of each pair and the mutual between the terminals of the combined model at 2.44 GHz, which the arm capacitances raise by a few percent, as they raise each coil's own L.

### ENSIL floor plan

The block is ensil_rf (200 by 255 um), with GIN on its left edge, SRC and VSSRF on its lower left corner, DRN on its right edge and the decoupling rows in its upper 105 um. The origin lies at the height of GIN and DRN, 75 um above the block's lower edge. coil_lg and coil_ld are centred on GIN and DRN, left and right of the block, so that the underpasses from their inner ends run straight to them. coil_ls is centred below the block, because its upper corners must clear the lower corners of coil_lg and coil_ld by 30 um.

| Coil | Centre | Rotation, winding | P1 lead |
|---|---|---|---|
| coil_lg | (-240, 0) um | 90, clockwise | from below at the lower left corner |
| coil_ls | (0, -262.5) um | 90, counterclockwise | from above at the upper left corner |
| coil_ld | (255, 0) um | 0, clockwise | from the left at the upper left corner |

| Pair | M at 2.44 GHz | k | Terminal M of the model |
|---|---|---|---|
| coil_lg, coil_ls | 23.20 pH | 0.0097 | 23.57 pH |
| coil_lg, coil_ld | -0.57 pH | -0.0001 | -0.58 pH |
| coil_ls, coil_ld | -2.20 pH | -0.0012 | -2.23 pH |

The current in coil_ld is nearly opposite to the input current and about ten times larger (-9.3 + j2.4 times it at 2.44 GHz and tt, from the change of the input impedance with 50 pH between coil_lg and coil_ld). A mutual M between coil_ld and the gate loop (coil_lg or coil_ls) therefore adds about -j9.3 omega M - 2.4 omega M in series with the input, so a positive M moves the input resonance up and lowers the input resistance. In the first layout, before the package, the match of the uncoupled amplifier was best at 2.47 GHz at tt, so a positive M was the harmful sign there. In the ac testbench at tt, +20 pH between coil_lg and coil_ld raised the worst S11 in the band from -21.5 to -20.2 dB and -20 pH lowered it to -23.3 dB. The winding and rotation of coil_ld were chosen to make its mutual with coil_lg negative and both its mutuals with the gate loop small. coil_lg and coil_ls are wound in opposite senses, so their mutual is positive and adds omega_T M to the input resistance, like a little more source inductance. With this placement and the package, the worst S11 in the band comes out 0.2 to 0.5 dB better than with uncoupled coils over the five corners, and the gain 0.05 to 0.07 dB lower (ac bench, extracted, [notes/package-retune.md](notes/package-retune.md)).

Rotation matters as much as the winding sense. The path of an open spiral runs from its outer corner to its centre, and that net displacement couples with the other coils' displacements and falls off far more slowly than the coupling of the turns. Over the 64 combinations of rotation and winding of coil_lg and coil_ld, their mutual across the block ranged from -44 to +42 pH. The chosen rotations make the displacement of coil_lg perpendicular to those of coil_ls and coil_ld. The leads and underpasses that close each path are not in the sum, so the figures hold only for leads that run as the table describes.

## Limits of the model

The underpass that brings P2 out of the spiral, the leads and their crossing capacitance are not modelled, so the fitted bridging capacitance stays near zero. For the same reason the mutual between two coils leaves out the leads, and the electric coupling between coils through the oxide and the substrate is not modelled at all. The model has no current crowding from neighbouring turns and no eddy current in the substrate. The epitaxial layer is not modelled separately. The closed form is stated by its authors to hold to twice self-resonance, and the sweep of a coil that resonates below 10 GHz reaches 20 GHz anyway, for the stability analysis. Inductor B of the paper (self-resonance near 1.9 GHz) cannot be fitted that far and its build stops with an error.

## Verification

The tests in tests/test_spiral_paper.py type in the worked example for inductor B (section "Some example calculations") and part of Table 1.

| Figure | Published | Tolerance and reason |
|---|---|---|
| self-GMD | 4.6935 um | rounding only |
| segment self-inductance | 0.8063 nH | listed miss, equation 1 gives 0.664 nH for 705 um and 4.6935 um |
| GMD of segments 1 and 5 | 38.90 um | 1%, equation 2 gives 39.13 um |
| partial mutuals | 0.3550, 0.00156 nH | four and three printed digits |
| mutual of segments 1 and 5 | 0.3535 nH | four printed digits |
| totals with and without the plane | 23.52, 25.38 nH | 1%, the paper names only two segment lengths and uses 1 um metal in its example but 1.3 um in Figure 4 |
| phase-weighted L at 0.25, 2.0, 3.0 GHz | Table 1 | 5%, the paper's effective permittivity is not given and its own agreement with measurement is 5% to self-resonance |

The tool reproduces the totals as 23.60 and 25.46 nH. tests/test_spiral_fit.py runs ngspice on the three fitted subcircuits and holds their S-parameters at 0.5, 2.44, 5, 10, 15 and 20 GHz to the computed two-port within the fit limit of 0.05, checks passivity to 20 GHz, and checks the DC resistance of coil_lg in ngspice at tt and 27 C, slow and 125 C, and fast and -40 C against the computed one within 2%. tests/test_spiral_input.py holds one file per refused input in tests/cases/coils/. tests/test_spiral_coupling.py holds the coupling to known answers:

| Case | Known answer | Tolerance and reason |
|---|---|---|
| two parallel filaments, 1000 um long, 100 um apart | 0.41865 nH from Grover's closed form | five typed digits |
| two coaxial squares, 100 um side, 50 um apart | 32.228 pH from Grover's closed form | five typed digits |
| two coplanar squares, 100 um side, centres 150 um apart | direct midpoint sum of the Neumann integral | 0.3%, the sum and the 0.1 um strip width |
| coil_lg beside coil_ld, 30 um apart, the second wound either way | opposite signs | magnitudes within 5%, because mirroring also moves the open end of the outer turn |

The same file checks that M(a, b) equals M(b, a), that |M| falls from 30 um to 1.9 mm, that the placement's model is passive to 20 GHz and that a mutual above the geometric mean of two inductances is caught. It runs ngspice on ensil_coils.spice with five 50 ohm ports and requires the admittance computed by the tool within 1e-4 and no singular value of S above 1 at 0.5 to 20 GHz, which also checks the sign of every K element. One file per refused placement is in tests/cases/coils/ (placement_*.toml).
