Design review
=============

The plan was reviewed before design by readers who had only the specification,
the plan and the locked limits, and who worked concrete cases by hand from the
kit's model cards. A second reading of the plan added R12. Every finding below
was fixed in the plan, and the first cut of the circuit carries each fix. No
limit was eased. The present design covers the band in both modes at all
five corners (R1), and its varactor swing on the extracted core reads 1.077 pF
against the 1.1 pF that R2 budgets, a shortfall that stays open.

The last column names the bench or test that covers the finding. Figures are
from the signoff run of the models configuration named in the README, on the
extracted core and tail with every other block as schematic transistors.
A row that is not built yet stands in the pending list of the signoff
configuration, and this table says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - blocker
     - With the varactor gate on the tank and its well at VT, the gate-to-well
       voltage spans only 0 V to VDD, which tunes the tank about 8.5% against
       the 15.5% that the band needs.
     - The varactor gates are coupled to the tank through MiM and biased at VB
       through res_high_po, and the wells stay at VT.
     - Bench cv (large-signal C-V against VT at typical, plotted with the C-gm
       transfer), and the rows band_low and band_high of bench tune at every
       corner, met at all five on the extracted core and tail.
   * - R2
     - blocker
     - A varactor swing of 0.95 pF per side leaves about a third of placements
       with no band code that covers 740 to 830 MHz.
     - The band is budgeted in pF in the worse mode, with an effective varactor
       swing of 1.1 pF per side at typical.
     - Row varactor_swing of bench cv takes the worse of the swings at the
       low-mode and high-mode amplitudes. On the extracted core it reads
       1.118 pF and 1.077 pF, misses, and stands in the pending list with
       what was tried. band_low and band_high are met at five corners, and
       at the four crossings in a run of an earlier design (README, Crossings).
   * - R3
     - blocker
     - A PMOS C-gm pair conducts only at low VT, where frequency is flat, so
       flatness comes out 1.1 to 1.6 dB.
     - A thin-oxide NMOS pair takes its output from the VREF side, so the C-gm
       current falls as VT rises, over the span where the varactor tunes.
     - Bench cgm_dc, plotted on the VT axis of the C-V, and the rows flatness
       and first_pass.
   * - R4
     - blocker
     - At ss_cold in high mode a fixed gate bias leaves 0.19 to 0.26 V at the
       tail node, the mirror enters triode and tail_ratio fails.
     - The pair sits in an isolated p-well with its body at the common source,
       VG comes from a divider whose lower leg is a replica of one pair device,
       and the tail is a wide-swing cascode mirror.
     - Bench supply prints the tail node's minimum in high mode (0.507 V at
       tt, 0.317 V at ss_hot) and the row tail_ratio at every corner, met
       at each.
   * - R5
     - major
     - With VG a fixed fraction of VDD, the swing limit falls at ss_hot and the
       high-mode phase-noise estimate lands at −149 to −150.3 dBc/Hz.
     - VG tracks the pair, and a MiM at the tail node shunts noise near 2 f0.
     - Bench startup shows the amplitude settling. Bench pnoise estimates
       pn_high and pn_low at ss_cold and ss_hot, where the tail current's
       noise near 10 MHz dominated. pn_low is now met and pn_high stands in
       the pending list after three recorded attempts (R25).
   * - R6
     - major
     - Followers with their bodies on the substrate give a gain near 0.72, so
       the LO is below 200 mV at n = 3.
     - The tap ratio is 2 and the followers sit in isolated p-wells with their
       bodies at their sources.
     - Bench buf_ac prints the follower gain under signoff sim (0.92 at tt),
       and the rows function and output are met at every corner.
   * - R7
     - major
     - The tap budget left out Cgd, which couples each gate to its own drain in
       antiphase and loads the drain with 0.80 pF at n = 2.
     - The tap ratio is n = (CA + Cgs + Cgd)/(CA − Cgd) = 2, with 0.8 pF in
       the tank budget.
     - Row tap_ratio of bench core_ac holds n between 1.9 and 2.1 at tt
       (1.989), and the bench prints the drain load per side.
   * - R8
     - major
     - A trim with a fixed 3% band step predicts the wrong neighbour code and
       has no outcome when no code covers the band.
     - The trim works in capacitance with 12.5 nH per side and each code's step
       in pF, checks both VT ends in both modes, moves to the neighbour code if
       an end misses, and fails with a clear message for no oscillation or no
       covering code.
     - The trim tests on known curves (the R8 case, a curve that no code
       covers, no oscillation), and the band rows.
   * - R9
     - major
     - The ports table and the tank table gave the band code opposite
       directions, so a trim can step the wrong way.
     - B counts bank capacitance, and B = 0 is the highest band.
     - The trim tests use curves whose frequency falls as the code rises, and
       bench lo runs at the default code B = 1.
   * - R10
     - minor
     - Start-up at ss_cold waits for the gate bias and the varactor bias to
       settle, which takes 250 to 260 ns against 300 ns.
     - The gate-bias generator stays on while EN is low, so VG, VB and VREF are
       settled before EN rises.
     - Bench startup at ss_cold with five mismatch samples. It read 312.9 to
       323.6 ns on the first cut, where the core current arrived some 270 ns
       after EN through the reference mirror (design notes, Start-up waits
       for the reference mirror), and reads 135.2 to 137.8 ns on the LO now
       (R16, R30, R34).
   * - R11
     - major
     - At about 1 ms per time point the tune bench alone takes some 17 minutes
       at one corner, and the whole run exceeds 30 minutes of CI.
     - Transients other than start-up begin from a small kick and stop after
       150 ns with a 10 ps step, each bench has a budget of time points, and
       the benches run in parallel.
     - The README records each bench's time points and the CI time.
   * - R12
     - major
     - The tune bench took amplitude only at fixed VT points, none of them at
       a band edge, and ran high mode only at the VT ends. A tilt of 1.3 dB from
       740 to 830 MHz can then read 0.87 dB of flatness, and no_collapse has no
       high-mode mid-band point to compare with.
     - After trim the tune bench finds the VT of 740, 785 and 830 MHz in each
       mode and simulates there. Flatness takes those points with the other
       in-band low-mode points, and no_collapse compares 740 MHz with 785 MHz
       in each mode.
     - Bench tune, rows flatness and no_collapse at every corner, and the
       project's row band_points, which needs all six points found, met at
       all five corners.

Review of the first cut
-----------------------

The first cut at typical was read as netlists and waveforms, its CI was run on
a clean clone, lo was run to 1 µs in each mode, and tune was run at four
crossings. The review of the revised plan added R21 to R24. The figures in the
last column come from the runs named in the design notes, and a finding whose
fix is not yet in the circuit says so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R13
     - blocker
     - No band code covers 740 to 830 MHz in both modes at any corner. The
       common span of the two modes at one code is 99 MHz at tt against 90 MHz
       plus a 26 MHz step, because high mode smears the varactor curve.
     - Anti-series varactors in two bias groups, so that each device sees
       half the drain swing (R22), and a bank step of 0.121 pF a side, about
       14 MHz at mid-band (core_ac at each code, tt).
     - Rows band_low, band_high and band_points at five corners, met on the
       extracted core and tail, and tune at the four crossings. The drawn
       core ran 7% below its schematic until the centring capacitor came out
       and the well junction was counted once (design notes).
   * - R14
     - major
     - The high-mode tuning curve folds at ff_hot (840.3 MHz at VT = 1.683 V,
       835.8 MHz at 1.98 V).
     - The anti-series varactors (R22), with group a's top of VT at
       VDD − 0.31 V_D and group b short of it.
     - Row tuning_slope, the least slope between adjacent tune points in the
       worse mode, at five corners.
   * - R15
     - major
     - Frequencies are read before the varactor bias settles, about 2 MHz high
       at tt.
     - The kick is now 2 mV, since a 50 mV kick itself left 40 mV on the
       coupled gate. The wells, midpoints and near gates now sit on 2, 5 and
       20 kΩ and VB behind 5.3 kΩ, in place of 100 kΩ and 43 kΩ. The
       settling switch of R24 was tried three ways and did not help (design
       notes).
     - Row settle at tt and ss_cold, the 150 ns reading against the last
       40 ns of a 1.5 µs run at the default codes in each mode. It reads
       0.037% and 0.016% in low mode and 0.126% and 0.049% in high mode,
       misses at tt, and stands in the pending list. At VT = 1.3 V in low mode
       (core's schematic, 3 µs) the frequency dips 1.1% near 500 ns and comes
       back to within 0.16% of the 150 ns reading.
   * - R16
     - major
     - startup at ss_cold reads 312.9 to 323.6 ns because the reference's gate
       line is slewed from VDD by 20 µA after EN.
     - The reference diode and its gate line stay biased while EN is low, and
       each output is a stack with its switch between two devices whose
       channel charges balance.
     - ref_en prints every output at 90% within 5.1 ns of EN at ss_cold and
       the gate line's largest excursion. Row startup with five samples read
       152.1 to 180.1 ns at ss_cold with that fix, and reads 135.2 to 137.8 ns
       on the LO since the tail's legs start from a held gate line (R30).
   * - R17
     - major
     - stress_thin reads 2.057 V at ff_hot across drain and gate of the C-gm's
       VT-side device.
     - A thin cascode on that drain with its gate at VDD and a 1 µA bleed, the
       input pair in isolated p-wells with bodies at the sources. A gate at
       VREF clamped the transfer (design notes).
     - Row stress_thin at five corners with EN high and low, met. The enable,
       mode and slope-code logic of the tail, the reference, the C-gm and the
       buffer is now thick oxide, all but the tail's high-mode gate switch,
       which stays thin in an isolated p-well, and stress_thin at ff_hot
       reads 1.98 V, the supply itself across a reference output device with
       EN low (design notes).
   * - R18
     - major
     - The locked corners missed the band's worst case at ff and 1.62 V.
     - The fifth corner ff_hot_1p62 is in the lock, and the crossings are a
       make target.
     - Every row at ff_hot_1p62, and the crossings' record in the README. The
       band is covered at all four crossings, and flatness misses at
       ff_hot_1p62_high_rc with 1.18 dB, so the crossings stay in the pending
       list.
   * - R19
     - minor
     - The trim picks S = 6 or 7 at every corner.
     - The C-gm's unit is a parameter that scales the whole C-gm, raised from
       40 to 50 µm. The trim equalises the low-mode amplitudes at the two VT
       ends. Amplitudes at two points inside the span sent ss_hot to S = 7
       (design notes). The C-gm's centre now sits at VREF = VDD − 0.20 V_D
       with its fall over about 0.7 V of VT, where the varactors tune.
     - The slope code printed by tune at every corner and crossing (README,
       results and crossings).
   * - R20
     - minor
     - pushing reads 92 to 151 MHz/V against a 20 MHz/V stretch row.
     - VB follows VDD by design (R21), so pushing stays a printed figure.
     - pushing at five corners, printed.
   * - R21
     - blocker
     - A VB from IREF into res_high_po moves with the resistor corner and
       temperature, so no single VB serves both ends of the corners.
     - VB = VDD − 0.31 V_D from a diode-connected replica of the varactor,
       with VBH = VDD − 0.09 V_D for the second varactor group and VREF =
       VDD − 0.20 V_D from the same string, which runs at eight times its
       first current so that VB holds while VT moves.
     - Band rows and tuning_slope at five corners, tune at the crossings.
   * - R22
     - major
     - With both modes near current-limited, high mode puts ±0.7 V or more on
       a varactor gate that sees the whole drain swing.
     - The anti-series baseline, in two bias groups whose knees lie about
       0.25 V apart in VT. The wells' junctions are the kit's diode with the
       sidewall folded into the area, since its sidewall term stops ngspice.
       In high mode at ff_hot and VT = 0 the well goes 0.33 V forward at its
       lowest, with about 1 µA rectified and no change in supply current
       (design notes). The gate-side tap was not built.
     - Row varactor_swing from cv at 1.0 V a side, 1.077 pF against 1.1 pF
       on the extracted core and in the pending list, and the band rows,
       met. pn_high misses in bench pnoise, set by the tail's noise rather
       than by the swing (R25).
   * - R23
     - major
     - A load on the C-gm's VT side leaves that device at VDD across gate and
       drain when it is off.
     - The cascode of R17, which stays on through its bleed.
     - The stress bench adds a run with EN low at VT = 0 and prints its thin
       oxide figure beside stress_thin.
   * - R24
     - major
     - A 250 ns bench still reads 0.18 to 0.26% high, and settling by bench time
       needs 450 to 800 ns.
     - The settling switch was not kept. It was tried three ways and did not
       bring settle within its row (R15), so the bias network was made faster
       instead, the trim was made cheaper, and transients still stop at
       150 ns.
     - The R15 runs and the CI time in the README. Open.

Review of the drawn design
--------------------------

The drawn design with its model, logic and first phase-noise estimate was
read as netlists, notes and plots, and its CI was run on a clean clone. A
second reader worked the phase-noise budget by hand and added R29 to R33.
The figures in the last column come from the signoff run named in the README
unless the row names a run of the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R25
     - blocker
     - pn_high read −124.6 dBc/Hz at ss_hot against −150 and pn_low −135.4
       at ss_cold against −140, nearly all of it the tail's noise near 10 MHz
       reaching the frequency through the amplitude, by a tail sensitivity
       K_I of 7.5 to 15.7 MHz/mA.
     - K_I was split by element at the 800 MHz point in each mode before a
       lever was chosen (design notes, Tail sensitivity split by element).
       Three quarters of the high-mode K_I is the pair's conduction in
       triode, not a capacitance, so the lever went to the tail's noise. The
       mirror now runs at a ratio of 5 and 16 from 17 degenerated units, and
       the legs' gates sit behind a 1.4 MHz filter held at a replica.
     - Bench pnoise at ss_cold and ss_hot prints every contributor, K_I in
       each mode, each tail leg and the tuning slope at the point. pn_low
       reads −146.7 dBc/Hz at ss_cold and −146.6 at ss_hot, met. pn_high
       reads −147.2 at both, misses, and stands in the pending list with
       three recorded attempts and its contributor table.
   * - R26
     - major
     - The tuning curve is gathered above VT = 0.9 V, with a slope from about
       18 to 180 MHz/V, because the two varactor groups' knees lie 0.25 V
       apart, and the bias resistors' noise reaches the frequency through the
       steep part.
     - The groups stay where the fold box of R31 holds them. The slope is
       printed in each mode and plotted against frequency for every band
       code. The varactor bias was split by resistor, and three quarters of
       it is the wells' 2 kΩ resistors from VT, whose lever would cost the
       tracking of R27 (design notes). The resistors were not changed.
     - The datasheet's tuning-slope curve, figures kvt_high and kvt_low of
       pnoise, the varactor bias contributor (−156.4 dBc/Hz at ss_hot in
       high mode against −161, a miss that pn_high's pending row carries),
       and the band and flatness rows at five corners, met.
   * - R27
     - major
     - A 1.5 µs RC on the tail's gate lines made the tail follow the C-gm
       1.5 µs late, and first_pass read 2.228 dB against 1.0 dB.
     - One pole near 1.4 MHz on the legs' shared gate line (about 110 ns of
       lag), with the C-gm's VT filter shortened from 90 to 11 ns so that
       the tail's whole lag stays near the wells' 90 ns. The datasheet states
       the VT slew that the tail tracks.
     - first_pass at tt with the 1 µs ramp reads 0.318 dB. Copies of the
       sweep deck with 500, 300 and 200 ns ramps read 0.61, 0.56 and 0.38 dB
       (design notes, third attempt).
   * - R28
     - minor
     - CI took 40.4 to 47.0 minutes against the 30 minutes that the
       specification aims at.
     - Not taken in this design. It is the next piece of work, with the
       crossings on the final design.
     - CI time in the README, 72.5 minutes, and 84.4 in a second run of the
       same work. Open.
   * - R29
     - blocker
     - The legs' own drain noise, 53 pA/√Hz for both legs at ss_hot, gives
       −145.8 dBc/Hz at that design's K_I, so the K_I target of 5 MHz/mA left the
       total near −149.6.
     - Each unit carries about 0.15 V of source degeneration in res_high_po,
       which is what the tail node leaves at ss_hot. K_I stayed near
       15 MHz/mA, since the split found no element that moves it by more than
       3 MHz/mA.
     - pnoise prints each leg as a density and the legs' product K_I · i_n.
       It reads 0.328 Hz/√Hz at ss_cold and 0.318 at ss_hot in high mode
       against 0.18, the reason pn_high stays open.
   * - R30
     - major
     - A gate-line filter's resistor adds 4kT/(ω²τC) on the line, and a
       line charged from the sum current takes 0.4 to 0.7 µs at start-up or
       a mode change.
     - 2.2 kΩ and about 35 pF of MOS capacitor on the legs' gate line, whose
       resistor noise pnoise counts in the input side. The line is never
       switched, the mode leg turns on at its cascode gates, and while EN is
       low a switch holds the line at a replica unit's gate voltage.
     - startup at ss_cold with five samples reads 135.2 to 137.8 ns. The input
       side with the filter resistor, the reference and the C-gm reads
       −151.3 dBc/Hz at ss_cold and −151.2 at ss_hot in high mode against
       −162, a miss that pn_high's pending row carries. A MODE step at
       ss_cold brought the tank within 10% of its new amplitude in 50 and
       78 ns and the frequency within 0.1% in 257 and 223 ns (design notes,
       third attempt).
   * - R31
     - major
     - A varactor group folds once (VDD − VB_g) plus the swing on one device
       reaches the magnitude of the threshold at ff_hot_1p62, so the knees
       can't be spread across VT.
     - The groups and their bias stay as they were, inside the box.
     - tuning_slope and the band rows at ff_hot_1p62, met.
   * - R32
     - minor
     - High mode already runs at 2.32 V differential at ss_hot, and group a
       folds at ff_hot_1p62 above about 2.29 V.
     - Not used as a lever. The high-mode tank amplitude was not raised.
     - tuning_slope at ff_hot_1p62 in high mode, 15.7 MHz/V, met.
   * - R33
     - minor
     - A 300 ns gate-line filter would make the tail trail the frequency by
       210 to 300 ns, and the first pass would need a 1.6 to 2.3 µs ramp.
     - The tail's lag is about 110 ns, so the first pass keeps its 1 µs
       ramp and its time points.
     - first_pass at tt and the sweep bench's time points in the README.
   * - R34
     - major
     - Out of standby the part settled over about 1 µs, so trim codes
       depended on timing.
     - A settling pulse bypasses the gate-line filters, and each bias line
       starts near its level.
     - enable at three corners.
   * - R35
     - major
     - At ff_hot, thin devices in the C-gm, the tail and the reference took
       up to 2.062 V as EN rose from standby.
     - Each off node rests clear of the rails, and the tail's park and enb
       carry capacitors.
     - stress with both EN edges at five corners.
   * - R36
     - major
     - Enabled at power-up, the LO took 749 ns from VDD at ss_cold, and no
       document named a wait.
     - The datasheet asks EN to rise 2 µs after VDD for the 300 ns start-up.
     - powerup at ss_cold.
