# wescgm

wescgm is an 800 MHz quasi-tapped LC VCO hard macro on SKY130, a MOS port of a published bipolar design for the local oscillator of a handset radio. A cross-coupled thick-oxide NMOS pair drives a 25 nH differential coil through a capacitive tap, so the drains swing above the supply while the gates stay below it. The tail current follows the tuning voltage VT through a degenerated NMOS transconductor (C-gm tuning), which keeps the loop gain and the tank amplitude flat from 740 to 830 MHz. Two power modes trade phase noise for current, and a 2-bit band code and a 3-bit slope code are chosen for each part by a trim from a few VT points.

Every analog block is transistors, one subcircuit a file under spice/, joined by vco_analog. The reference keeps its diode and gate line biased while EN is low and switches its outputs, and the C-gm carries a cascode on its VT-side drain. The core is still the first cut's, with one varactor a side that sees the whole coupled swing, so no band code covers the band in both modes yet (design review R13, R22). The core and the tail are drawn and each passes its own sign-off. The whole circuit simulates the extracted tail and the core's schematic. The register block vco_ctrl and the Verilog-A model are not built yet.

```
 IREF ─► vco_ref ──┬─────────────────────► vco_buf bias
                   ├─► vco_cgm ◄── VT, VREF            S[2:0]
                   │      │ I_cgm (falls as VT rises, slope set by S)
                   ▼      ▼
                 sum node ─► vco_tail (wide-swing cascode, ×1 low, ×3.2 high) ◄── MODE, EN
                                 │ TAIL
 VDD ─► vco_coil (centre tap) ─► TP/TN ◄── vco_core: pair in isolated p-well, CA/CB tap,
                                            AC-coupled varactors (gates at VB, wells at VT), band bank ◄── B[1:0]
 VDD ─► vco_gbias ─► VG (replica of the pair), VB, VREF          GP/GN (gate-side tap nodes)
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

The figures below come from `signoff run signoff/wescgm.toml` as `.ci/run` ran it on a clean clone on 2026-12-25, on transistors with estimated wire loads. The tail is its extracted netlist with merged fingers and every other block is its schematic. Trimmed rows use the band and slope codes that the trim chose at each corner, and the stress rows use B = 0 and S = 7, the codes of widest swing. A blank cell is a corner that the row does not ask for, and the last column says whether every corner it asks for is met.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | ff_hot_1p62 | Met |
|---|---|---|---|---|---|---|---|
| function_tt, frequency at default codes | 740 to 830 MHz | 771.5 | | | | | yes |
| function, LO peak at default codes | at least 200 mV | 418.9 | 401.9 | 396.9 | 418.5 | 396.5 | yes |
| band_low, VT = 0, higher mode | at most 740 MHz | 729.5 | 717.1 | 713.0 | 741.4 | 716.4 | no |
| band_high, VT = VDD, lower mode | at least 830 MHz | 829.4 | 820.3 | 815.1 | 835.5 | 813.8 | no |
| flatness, low mode | at most 1.0 dB | 0.26 | 0.42 | 0.78 | 1.34 | 1.07 | no |
| output, least LO peak | at least 200 mV | 410.2 | 401.6 | 368.0 | 337.7 | 260.0 | yes |
| no_collapse, worse mode | at most 3.0 dB | −0.04 | 0.10 | 0.36 | 0.76 | 0.69 | yes |
| startup, five mismatch samples | at most 300 ns | | 190.6 to 193.2 | | | | yes |
| supply_high | at most 10 mA | 7.09 | | | | | yes |
| tail_ratio | at most 0.3333 | 0.3161 | 0.3143 | 0.3147 | 0.3154 | 0.3162 | yes |
| stress_thin | at most 1.98 V | 1.8007 | 1.6208 | 1.6215 | 1.9806 | 1.6214 | no |
| stress_thick | at most 5.5 V | 3.437 | 3.129 | 3.060 | 3.701 | 3.155 | yes |
| first_pass, C-gm on | at most 1.0 dB | 0.31 | | | | | yes |
| pushing, a stretch row | at most 20 MHz/V | 126.8 | 90.5 | 145.8 | 133.2 | 140.0 | no |
| band_points, the project's own | 6 | 6 | 5 | 5 | 6 | 5 | no |
| varactor_swing, the project's own | at least 1.1 pF | 0.985 | | | | | no |
| tap_ratio, the project's own | 1.9 to 2.1 | 2.001 | | | | | yes |

The trim picked band code 1 at every corner but ff_hot_1p62, where it picked 2, and slope code 4 at tt, ss_cold and ss_hot and 3 at both fast corners. With EN low the whole circuit draws 135 µA at tt, 107 µA at ss_cold and 170 µA at ff_hot (supply bench), and the thin-oxide figure with EN low equals the supply at every corner (stress bench). The rows pn_high, pn_low, pn_delta and model wait for the Verilog-A model, and the ctrl rows for vco_ctrl. Every row that is not met stands in signoff/pending with its reason, so each configuration ends with SIGNOFF OPEN or PASS. signoff/vco_tail.toml passes on the extracted tail (below), and signoff/vco_core.toml on the extracted core (below). The whole of `.ci/run` took 16 minutes (938 s, with the models configuration's specification group at 798 s) on this machine's 8 cores.

Pushing follows from VB, which is a fixed fraction of VDD, and the tuning slope of about 200 MHz/V near mid-band. A VB that follows VDD is kept by design (design review R20, R21), so pushing stays a printed stretch figure.

![First pass at tt](doc/first_pass.png)

The first pass at typical ramps VT slowly from 0 to VDD in low mode at B = 1, first with C-gm off and then with S = 4. With C-gm off the amplitude falls at the low end of the band, where the varactors add loss in accumulation. With C-gm on the tail current rises as VT falls, and the low-end collapse is gone. Across the band the tank amplitude spreads by 3.39 dB with C-gm off and by 0.31 dB with it on (sweep in the CI run above). The plot comes from a run of sweep at tt on the schematic tail just before it.

![Core C-V and C-gm transfer](doc/cv_cgm.png)

The core's large-signal capacitance and the C-gm's output current share the VT axis. The C-gm current falls over the span where the varactors tune.

## Crossings

`make crossings` ran tune and startup at the four crossings of crossings/crossings.toml on 2026-12-25, outside CI, on schematic transistors. No band code covers the band at any of them, as at the locked corners, and the high-mode band edge is the one that misses. Start-up is met at every crossing.

| Crossing | Process, supply, temperature, passives | Codes B, S | band_low (MHz) | band_high (MHz) | flatness (dB) | output (mV) | band_points | startup (ns) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low_rc | ss, 1.62 V, −20 °C, low | 2, 4 | 723.7 | 825.5 | 0.34 | 327.9 | 5 | 183.1 to 184.8 |
| ss_cold_1p98 | ss, 1.98 V, −20 °C, high | 1, 4 | 719.0 | 819.6 | 0.40 | 441.4 | 5 | 174.1 to 176.6 |
| ff_hot_high_rc | ff, 1.98 V, 85 °C, high | 1, 3 | 712.2 | 807.2 | 0.86 | 364.4 | 5 | 191.3 to 200.6 |
| ff_hot_1p62_high_rc | ff, 1.62 V, 85 °C, high | 1, 4 | 712.6 | 808.8 | 0.93 | 361.2 | 5 | 172.4 to 180.8 |

## Core layout

layout/vco_core.tcl draws vco_core with the kit's generators and wires it directly. The pair is two rows of ABBA over BAAB with a dummy finger at each end, in an isolated p-well over deep n-well whose tap ring is the tail net, inside a deep n-well ring on vdd. The twenty varactors stand in five rows in one n-well on vt, each row ordered p n n p or n p p n so that both sides share one centroid, with the p groups strapped to a vp bus above each row and the n groups to a vn bus below. The coupling capacitors, six units a side, flank the varactors, the vt capacitor is a row of units above them, and CA, CB and the bank capacitors are mirrored beside the pair. tp and tn each run on one metal 5 spine from the coupling columns to the pair's drain strap and never cross. The bias resistors stand at the edges and the bank switches hang under a channel of metal 2 tracks. Every port is labelled in the top cell.

The kit's MiM generator stops at 30 µm, so each 70 µm MiM of the schematic is six units of 28.58 µm. The split moves the schematic's lo at tt from 772.4 to 772.0 MHz.

| Check, `signoff run signoff/vco_core.toml` in the CI run above | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS | 62 devices and 12 ports match |
| extraction, capacitance only | 3284 fF of wiring |
| area | 45,541 µm² |
| fault, the n groups of one varactor row strapped to the p side | caught by LVS |

| lo around the core (schematic by hand, extracted in the CI run) | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic, MHz and mV | 772.0, 418.6 | 739.5, 403.9 | 812.9, 416.1 |
| extracted, MHz and mV | 734.5, 390.6 | 706.7, 386.4 | 770.1, 377.4 |

The locked row function is met on the extracted core at all three corners. The frequency falls by 4.9 to 5.3%, which the band plan must hold once the whole circuit carries the drawn core (design notes). The whole-circuit configuration still simulates the core's schematic, because Magic extracts it as 350 single-finger transistors that slow lo from 20 s to 96 s at tt.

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
| tune | command, trim, then both VT ends in each mode and the VT of 740, 785 and 830 MHz in each mode | band_low, band_high, flatness, output, no_collapse, band_points | 27 to 38 runs, 0.8 to 1.1 M |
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
