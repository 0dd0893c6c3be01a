# wescgm

wescgm is an 800 MHz quasi-tapped LC VCO hard macro on SKY130, a MOS port of a published bipolar design for the local oscillator of a handset radio. A cross-coupled thick-oxide NMOS pair drives a 25 nH differential coil through a capacitive tap, so the drains swing above the supply while the gates stay below it. The tail current follows the tuning voltage VT through a degenerated NMOS transconductor (C-gm tuning), which keeps the loop gain and the tank amplitude flat from 740 to 830 MHz. Two power modes trade phase noise for current, and a 2-bit band code and a 3-bit slope code are chosen for each part by a trim from a few VT points.

Every analog block is transistors, one subcircuit a file under spice/, joined by vco_analog. The reference keeps its diode and gate line biased while EN is low and switches its outputs, and the C-gm carries a cascode on its VT-side drain. The core's varactors stand in anti-series, so each sees half the coupled swing, in two bias groups whose knees lie about 0.25 V apart in VT, and a band code covers the band in both modes at every corner and crossing (design review R13, R22). The core and the tail are drawn and each passes its own sign-off. The whole circuit simulates the extracted tail and the core's schematic, since the drawn core runs 7% below it. The register block vco_ctrl and the Verilog-A model are not built yet.

```
 IREF ─► vco_ref ──┬─────────────────────► vco_buf bias
                   ├─► vco_cgm ◄── VT, VREF            S[2:0]
                   │      │ I_cgm (falls as VT rises, slope set by S)
                   ▼      ▼
                 sum node ─► vco_tail (wide-swing cascode, ×1 low, ×3.2 high) ◄── MODE, EN
                                 │ TAIL
 VDD ─► vco_coil (centre tap) ─► TP/TN ◄── vco_core: pair in isolated p-well, CA/CB tap,
                                            anti-series varactors (gates at VB, VBH, wells at VT), bank ◄── B[1:0]
 VDD ─► vco_gbias ─► VG (replica of the pair), VB, VBH, VREF     GP/GN (gate-side tap nodes)
                                                                    ▼
                                   vco_buf (followers, bodies at their sources) ─► LOP/LON ─► 200 fF per side
```

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VT | analog in | tuning voltage from 0 V to VDD, a capacitive load with no DC current |
| IREF | analog in | 20 µA into the pin |
| EN | digital in | 1 runs the oscillator, 0 turns off every current but the gate-bias divider's and the reference diode's |
| MODE | digital in | 0 for low loop gain, 1 for high loop gain |
| B[1:0] | digital in | band code counting bank capacitance, 0 is the highest band |
| S[2:0] | digital in | C-gm slope code, 0 turns C-gm off |
| LOP, LON | analog out | buffered differential LO into 200 fF per side |

## Results

The figures below come from `signoff run signoff/wescgm.toml` as `.ci/run` ran it on a clean clone on 2026-12-25 (commit "Anti-series varactors in two bias groups with their well junctions, tuning slope and mismatch rows, core redrawn"), on transistors with estimated wire loads. The tail is its extracted netlist with merged fingers and every other block, the core included, is its schematic. Trimmed rows use the band and slope codes that the trim chose at each corner, and the stress rows use B = 0 and S = 7, the codes of widest swing. A blank cell is a corner that the row does not ask for, and the last column says whether every corner it asks for is met. A second clean-clone run of `.ci/run` on the commit that added the trim bench for band_mismatch gave the same figures in every row.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1p62 | Met |
|---|---|---|---|---|---|---|---|
| function_tt, frequency at default codes | 740 to 830 MHz | 755.1 | | | | | yes |
| function, LO peak at default codes | at least 200 mV | 398.0 | 387.4 | 389.3 | 380.6 | 369.9 | yes |
| band_low, VT = 0, higher mode | at most 740 MHz | 717.2 | 730.9 | 723.6 | 733.9 | 733.7 | yes |
| band_high, VT = VDD, lower mode | at least 830 MHz | 837.8 | 839.1 | 837.6 | 858.8 | 854.0 | yes |
| flatness, low mode | at most 1.0 dB | 1.16 | 0.83 | 0.93 | 0.91 | 0.93 | no |
| output, least LO peak | at least 200 mV | 305.3 | 377.6 | 430.3 | 331.5 | 307.4 | yes |
| no_collapse, worse mode | at most 3.0 dB | 0.17 | −0.26 | 0.23 | 0.45 | 0.32 | yes |
| startup, five mismatch samples | at most 300 ns | | 176.3 to 180.5 | | | | yes |
| supply_high | at most 10 mA | 6.70 | | | | | yes |
| tail_ratio | at most 0.3333 | 0.3129 | 0.3139 | 0.3161 | 0.3142 | 0.3141 | yes |
| stress_thin | at most 1.98 V | 1.8004 | 1.6206 | 1.6209 | 1.9803 | 1.6206 | no |
| stress_thick | at most 5.5 V | 3.728 | 3.385 | 3.351 | 4.073 | 3.506 | yes |
| first_pass, C-gm on | at most 1.0 dB | 4.86 | | | | | no |
| pushing, a stretch row | at most 20 MHz/V | 24.4 | 9.5 | 110.1 | 63.0 | 154.9 | no |
| band_points, the project's own | 6 | 6 | 6 | 6 | 6 | 6 | yes |
| tuning_slope, the project's own | at least 1 MHz/V | 11.1 | 8.6 | 17.4 | 8.2 | 14.6 | yes |
| band_mismatch, the project's own, three samples | 1 | 1, 1, 1 | | | | | yes |
| varactor_swing, the project's own | at least 1.1 pF | 1.105 | | | | | yes |
| tap_ratio, the project's own | 1.9 to 2.1 | 2.001 | | | | | yes |

The trim picked band code 3 at tt, ff_hot and ff_hot_1p62 and 1 at both slow corners, and slope code 3 at tt, 4 at ss_cold, ff_hot and ff_hot_1p62 and 5 at ss_hot. The mismatch samples at tt took code 3 as well. The rows pn_high, pn_low, pn_delta and model wait for the Verilog-A model, and the ctrl rows for vco_ctrl. Every row that is not met stands in signoff/pending with its reason. That run ended with SIGNOFF FAIL, because flatness and first_pass were not yet in the pending list. They are now, so each configuration ends with SIGNOFF OPEN or PASS. signoff/vco_tail.toml passes on the extracted tail (below), and signoff/vco_core.toml on the extracted core (below). The whole of `.ci/run` took 36 minutes (2133 s, with the models configuration's specification group at 1787 s) on this machine's 8 cores, and 31 minutes (1879 s, specification group 1432 s) in the second run, where the trim bench had replaced three full tune runs. Both are above the 20 minutes that the plan allows. The anti-series core's 56 varactors slow every whole-circuit run, and the 1 µs ramp of sweep finishes last.

![First pass at tt](doc/first_pass.png)

The first pass at typical ramps VT slowly from 0 to VDD in low mode at B = 1, first with C-gm off and then with S = 4. On the single-varactor core of the plot the amplitude fell at the low end of the band with C-gm off, where the varactors add loss in accumulation, and the C-gm removed that collapse. In the CI run above the spread across the band was 0.23 dB with C-gm off and 4.86 dB with S = 4, so on the anti-series core the C-gm over-compensates during the ramp (pending list). The plot has not been redrawn for the anti-series core.

![Core C-V and C-gm transfer](doc/cv_cgm.png)

The core's large-signal capacitance and the C-gm's output current share the VT axis. The plot was drawn from the single-varactor core and has not been redrawn. On the anti-series core the cv bench reads a swing of 1.146 pF at 0.3 V a side and 1.105 pF at 1.0 V a side at tt (cv at tt).

## Crossings

The commands of `make crossings`, tune and then startup at each of the four crossings of crossings/crossings.toml, ran on 2026-12-25 outside CI on schematic transistors, one crossing per checkout side by side. A band code covers the band at every crossing, and the tuning curve rises everywhere. Flatness misses at all four, by 0.08 to 0.58 dB, and start-up is met at every crossing.

| Crossing | Process, supply, temperature, passives | Codes B, S | band_low (MHz) | band_high (MHz) | flatness (dB) | output (mV) | band_points | tuning_slope (MHz/V) | startup (ns) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | ss, 1.62 V, −20 °C, low | 3, 3 | 735.5 | 850.2 | 1.08 | 289.9 | 6 | 8.5 | 173.2 to 178.5 |
| ss_cold_1p98 | ss, 1.98 V, −20 °C, high | 2, 3 | 716.4 | 833.2 | 1.58 | 335.3 | 6 | 5.7 | 169.0 to 175.5 |
| ff_hot_high_rc | ff, 1.98 V, 85 °C, high | 2, 4 | 714.8 | 834.3 | 1.49 | 360.5 | 6 | 9.4 | 167.1 to 171.8 |
| ff_hot_1p62_high_rc | ff, 1.62 V, 85 °C, high | 1, 5 | 729.6 | 841.3 | 1.17 | 416.6 | 6 | 11.1 | 167.9 to 175.1 |

## Core layout

layout/vco_core.tcl draws vco_core with the kit's generators and wires it directly. The pair is two rows of ABBA over BAAB with a dummy finger at each end, in an isolated p-well over deep n-well whose tap ring is the tail net, inside a deep n-well ring on vdd. Each side's 28 varactors stand in four rows of seven in that side's own n-well on wp or wn. A small pattern table orders every row so that the near and far gates of groups a and b each sit once at a row's centre and in mirrored pairs elsewhere, which gives the two groups of a side one centroid, and the n side repeats the p side's rows. Near gates strap up to the buses above a row and far gates down to those below, and each side carries five trunks, for the well, vma, vmb and the near gates of each group. The coupling capacitors are two arrays of four units a side, group a above group b, since the kit's MiM generator joins an array's bottom plates on metal 4 and one array can't serve two nets. CA, CB, the centring capacitor and the bank are mirrored beside the pair, and the seven bias resistors of a side stand at its edge. Every port is labelled in the top cell.

| Check, `signoff run signoff/vco_core.toml` in the CI run above | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 103 devices and 15 ports match |
| extraction, capacitance only | 5,186 fF of wiring, 868 fF of it on each tank node |
| area | 73,692 µm² |
| fault, one near varactor of group a strapped to group b's bus | caught by LVS |

| lo_core around the core (schematic with `signoff sim --schematic`, extracted in the CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic, MHz and mV | 755.2, 398.0 | 739.6, 389.2 | 774.9, 380.0 |
| extracted, MHz and mV | 701.9, 393.6 | 688.5, 385.7 | 716.0, 369.7 |

The locked row function is met on the extracted core at all three corners. The frequency falls by 6.9 to 7.6%, mostly through the wiring of the tank nodes and the varactor gates (design notes). That would put function_tt and band_high out of reach, so the whole-circuit configuration still simulates the core's schematic until the band plan sets the shift aside.

![vco_core layout](doc/vco_core_layout.png)

## Tail layout

layout/vco_tail.tcl draws vco_tail with the kit's transistor and MiM generators and wires it directly on metal 1 to 4. The bottom devices are 5 µm fingers at l = 0.5 µm in three rows, and the cascodes are pairs of 5 µm fingers at l = 0.25 µm in two rows. Each bottom row holds the base and mode fingers in one pattern followed by its mirror image, so the two legs share a centroid in every row, and the three input fingers sit at the middle of the middle row. The two cascode rows hold one pattern and its reverse, which puts the base and mode cascodes on one centroid as well. Every diffusion ends in a dummy finger whose gate is tied to its source. A substrate ring with five rungs holds VSS around and through the array, the tail MiM fills the left side as four 22.5 µm squares, and the bias, switch and inverter devices stand in one row under the array.

| Pin | Metal |
|---|---|
| tail, isum, itail | met3, at the top of their vertical straps |
| vss | met1, on the substrate ring |
| vdd, en, mode | met2, at the right edge |

`signoff run signoff/vco_tail.toml` in the CI run above gives these results.

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 22 devices and 7 ports match |
| extraction, capacitance only | 1017 fF of wiring |
| area | 7166 µm² |

The tail bench (benches/tail.sp) drives 65 µA into isum and 10 µA into itail and holds the tail node at 0.35 V in both modes, near the lowest tail voltage of the oscillating circuit (0.37 V at ss_cold in high mode, supply bench). With both outputs at one voltage the ratio is the finger count, 20 over 64, on the schematic and on the extracted netlist alike.

| tail_ratio, limit 0.3333 | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 0.3125 | 0.3125 | 0.3125 |
| extracted | 0.3125 | 0.3125 | 0.3125 (0.31254) |

Magic extracts every finger of the drawn tail as its own transistor, 419 in all, where the schematic has 22 instances, and that netlist made the whole-circuit benches about six times as slow. The whole-circuit configuration therefore simulates a netlist that layout/extract.tcl builds from the same GDS with Magic, capacitance only, with parallel fingers merged (`make extract`, part of `make layout`). Around it lo at tt reads 771.9 MHz and 419.4 mV in 22 s, against 771.9 MHz and 419.6 mV on the per-finger netlist in 112 s and 772.4 MHz and 419.1 mV on the schematic tail in 20 s (runs by hand, design notes).

![vco_tail layout](doc/vco_tail_layout.png)

## Use

The Makefile serves the design. `make sim` runs the whole VCO at typical at its default codes and prints the frequency and the LO amplitude. `make layout` draws the core and the tail with Magic into build/layout and extracts the netlists that the whole circuit simulates. `make test` draws them, runs the unit tests of the measurement and trim code, and then `signoff run` on every configuration in signoff/ (vco_core, vco_tail and wescgm), and `.ci/run` calls it. `make plots` redraws the plots and the layout picture under doc/. `make crossings` runs tune and startup at the four crossings of crossings/crossings.toml, outside CI.

The project needs `signoff`, the sign-off tool, on PATH, together with ngspice, Magic and the kit under $PDK_ROOT. Only SIGNOFF PASS, its last line, is signed off. What is not met yet stands in signoff/pending with its reason, and signoff prints it as open.

## Benches

Every transient other than start-up begins from a 2 mV differential kick through the tank and stops after 150 ns with a 5 ps step, which is 30 k time points. The benches that trim first repeat the trim for themselves. The trim simulates low mode at both VT ends at B = 1 and S = 4, predicts the band code in capacitance, checks it at both VT ends in both modes, and takes the slope code from the low-mode amplitudes at the two VT ends at S = 4 and at one other code, which is 8 runs when the predicted code covers the band.

| Bench | Kind | Rows | Time points per corner |
|---|---|---|---|
| lo | plain deck, B = 1, S = 4, VT = VDD/2, low mode | function_tt, function | 30 k |
| tune | command, trim, then both VT ends in each mode and the VT of 740, 785 and 830 MHz in each mode | band_low, band_high, flatness, output, no_collapse, band_points, tuning_slope | 27 to 38 runs, 0.8 to 1.1 M |
| trim | command, the band trim alone, three mismatch samples at tt | band_mismatch | about 6 runs a sample, 0.2 M |
| sweep | plain deck, 1 µs VT ramp with C-gm off and then on, at tt | first_pass | 420 k |
| startup | command, trim, then EN rising at VT = 0 in low mode, 400 ns, five samples at ss_cold | startup | about 620 k a sample |
| supply | command, trim, then three VT points in each mode and one run with EN low, whose supply current it prints | supply_high, tail_ratio | 14 to 18 runs, 0.4 to 0.6 M |
| stress | command, B = 0 and S = 7 for the widest swing, both VT ends in each mode and one run with EN low at VT = 0, every terminal pair | stress_thin, stress_thick | 124 k |
| pushing | command, VDD ± 50 mV at VT = VDD/2 | pushing | 60 k |
| cv | plain deck, core driven at 0.3 V and 1.0 V a side over nine VT points, at tt | varactor_swing | 54 k |
| core_ac | plain deck, small-signal gains of the tap, at tt | tap_ratio | AC only |

The decks cgm_dc, ref_dc, ref_en, tail_dc and buf_ac print block figures for design work under `signoff sim`, and no row uses them.

## Documents

The design review with the test that covers each finding is doc/design_review.rst. Design failures met in simulation, each with its cause and fix, are in doc/notes.md.
