# Design notes

Each entry is a design failure seen in simulation, with its cause and the fix that was kept.

## Varactor Q far too low as one wide device

A single pfet_g5v0d10v5 varactor of 1200 µm a side read a Q near 5 in accumulation in the core's AC bench, against about 30 expected from its channel resistance. The kit's body resistance does not scale with width, so one wide device carries the series resistance of a narrow one. The varactor is now ten devices of 120 µm a side, repeated as instances, and reads a Q near 30 at l = 1 µm.

## Kit models stop at 1010 µm of total width

The kit's thick-oxide model bins end at about 1010 µm of total width, and a wider instance fails to find a bin. Both the varactors and the wide tail legs are split into repeated instances below that width.

## High-mode swing smears the varactor curve

In high mode the tank reached about 2.1 V differential, because a MOS pair entering triode limits the swing only softly. At that swing each varactor sweeps through most of its C-V curve in every cycle, so the large-signal capacitance changes little with VT (run cv, 0.98 pF of swing at 1.0 V a side against 1.24 pF at the low-mode amplitude). The low-mode current was lowered (the summing reference is 50 µA) and VB was placed near VDD − 0.56 V so that both modes tune over the band. band_high in high mode keeps the least margin of the band rows.

## Accumulation loss changes the tank conductance across VT

The varactors' series loss in accumulation raises the tank conductance from about 0.86 mS at high VT to 1.45 mS at VT = 0. The C-gm slope must cover this as well as the coil's 1/f² term, which is why the trim picks a higher slope code than the coil alone would need.

## Ripple at 2 f0 on VT overstressed the C-gm gate

The varactor wells draw charge at 2 f0, and through the 1 kΩ loop-filter resistance this put a ripple on VT that drove the C-gm input gate to 2.07 V across its gate and body (run stress before the fix, thin-oxide limit 1.98 V). A 70 µm × 70 µm MiM from VT to ground inside the core now shunts the ripple.

## Buffer input raised the tap ratio

The followers load each gate-side tap node with 156 fF (run buf_ac), which adds to CB and raised n above 2. CB was reduced to 7 µm × 7 µm so that n is 2.00 with the buffer in place (run core_ac).

## C-gm unit too small for the slope

With a 5 µA unit the trim chose the largest slope code, S = 7, at typical, leaving no room for the slow corner. The C-gm's diode was reduced to three units, which makes the unit leg 6.7 µA.

## Tail mode switching was slow

Switching the mode leg by its cascode gates took 59 ns to settle, because the cascode gate line is large and driven from a weak bias. The cascodes now stay on the bias line and the mode leg is switched at its mirror gate only.

## VT at half supply fell outside the band

The first choice of VB put the default-code frequency at VT = VDD/2 above 830 MHz, so function_tt failed. VB was moved down the divider (0.69 VDD) so that the default codes land near 770 MHz.

## Supply pushing follows the varactor bias

Pushing reads 92 to 151 MHz/V over the corners (signoff run of CI), against 20 MHz/V. VB is a fixed fraction (0.69) of VDD, so a supply step moves the varactor bias by 0.69 of the step while VT stays put. With a tuning slope near 205 MHz/V at mid-band (run tune at ss_cold, 741.5 to 831.8 MHz over 0.808 to 1.248 V) that accounts for about 141 MHz/V. VB now sits at VDD − 0.31 V_D from the varactor replica (design review R21), so it follows VDD one to one, and pushing stays a printed stretch figure.

## High mode narrows the tuning range

In high mode the tank swings 2.1 to 3.0 V differential, and the band it covers is 15 to 55 MHz narrower than in low mode (run tune at each corner). band_high misses in high mode at tt, ss_cold and ss_hot, and at ff_hot no band code covers 740 to 830 MHz in both modes. The cv bench puts the cause in the varactor, whose large-signal swing falls from 1.24 pF at the low-mode amplitude to 0.98 pF at the high-mode one, against the 1.1 pF that the plan budgets in the worse mode. The anti-series varactors, which see half the swing each, ended it (entries below).

## Stress at the default codes understated the swing

The stress bench first ran at the default codes, B = 1 and S = 4, where the high-mode tank amplitude at tt was 2.42 V. With every bank switch open and the full C-gm slope, B = 0 and S = 7, it reached 2.96 V, and the largest thick-oxide voltage rose from 2.970 V to 3.310 V on an open bank switch (run stress at tt with the codes (1, 4), (0, 7) and (3, 0)). The bench now runs at B = 0 and S = 7.

## Start-up waits for the reference mirror

At ss_cold the supply current stays below 1 mA for about 205 ns after EN rises and reaches 3 mA about 270 ns after EN, and the tank grows from 10 mV to 90% of its amplitude in the last 30 ns (run startup, ss_cold sample 1, 321.7 ns). While EN is low the reference holds its PMOS gate line at VDD, and after EN only the 20 µA reference current pulls it down. That line is about 960 µm² of thin-oxide gate at l = 2 µm, roughly 8 pF, which puts the delay near 250 ns by estimate. No probe of the line was run. Not fixed yet. The reference needs to keep its diode conducting while EN is low and switch its outputs instead, and startup stands in the pending list until then.

## Anti-series varactors forward-bias their well in high mode

The plan's baseline against high-mode smearing puts two varactors in anti-series on each side, the near gate on the coupling capacitor, the far gates of both sides joined at the differential midpoint and biased at VB, and the tied drain, source and well of each pair on a middle node biased at VT. A core of 14 devices a group (pfet_g5v0d10v5, w = 120 µm, nf = 12, l = 1 µm) with eight 30 µm MiM squares of coupling a side and VB = VDD − 0.31 V_D from a diode-connected replica of the varactor device was built and run. Its C-V stayed monotonic at every corner, and the high-mode swing cost only about 5% of the varactor's capacitance change against 20% before. At tt, B = 1 and S = 4 it tuned from 729.1 to 877.7 MHz in low mode with most of the span between VT = 0.9 and 1.6 V. The middle node is a well, however, and it swings with about half of the near gate's swing. In high mode at VT = 0 (tt, B = 2, S = 4, tank 2.19 V differential) the well went from −0.60 to +0.40 V, which forward-biases the n-well junction to the substrate. With that junction drawn as the kit's ps2dn diode of the well's area (11000 µm²) ngspice stopped with a time step too small within 6 ns of the kick, and it did so with the pw2dn model, a 2 ps step, gear integration, KLU and larger gmin as well. With 1000 µm² it completed, and with the diode left out the well reached −0.60 V. A MiM of 5 pF between the two wells only moved the dip to −0.42 V. The high-mode amplitude can't be lowered enough to keep the well out of forward bias, since the tail ratio holds high mode at three times low mode and the output row holds low mode near 0.6 V. The anti-series core was set aside for a while and the single-varactor core stood again. The next entry gives the cause of the stop, and the anti-series core now stands.

## A large kick left charge on the varactor bias nodes

The transients started from a 50 mV differential kick set by .ic on the tank. Because the operating point is solved with the tank held at the kick while the coupling capacitors are open, releasing it moved the coupled varactor gate by about 40 mV (37 mV at tt in the anti-series core), and that charge then relaxes through the 100 kΩ bias resistor for microseconds. The kick is now 2 mV, which starts the oscillation a few nanoseconds later and leaves a charge about 25 times smaller.

## Settling switch on the varactor bias did not help

The varactor bias relaxes for microseconds after start-up (anti-series core, tt, B = 1, S = 4, VT = 0.9 V, 1.5 µs runs in 100 ns windows). Low mode read 737.56 MHz from 100 to 200 ns and 736.49 MHz from 1.4 to 1.5 µs, and high mode 754.54 and 753.46 MHz, still falling by 0.05 MHz each 100 ns. A reading at 200 to 250 ns is therefore about 0.11% high in low mode and about 0.2% in high mode against the 0.1% that the project's row asks. A switch that shunts most of each bias resistor for the first 90 ns after enable (an RC one-shot of res_high_po and MiM into a thin-oxide NOR) was tried three ways. With native nfet_05v0_nvt shunts from VB to each gate node and transmission gates from VT to each well, the shunts rectified the swing and pulled VB down by 40 mV in low mode and 120 mV in high mode, since VB comes from a 45 kΩ divider with 1.8 pF of decoupling while the three gate nodes hold about 48 pF. With shunts on the midpoint and the wells alone the drift after release was unchanged (738.20 MHz at 200 to 250 ns against 737.90 at 350 to 400 ns). With a linear 5 kΩ remainder and wide transmission gates on the wells the wells still sat 10 mV below VT during the pulse and drifted as before. A VB held by an ideal 2 nF capacitor, as a test only, showed that the shunt itself offsets the gate node by 18 mV. A VB source near 1 kΩ and shunts that stay linear over the swing would be needed, which a passive divider can't give within the EN-low current. The switch was left out, and R15 stays open with the figures above.

## Reference outputs spiked when switched at the drain

The first stacked reference switched half of each output in its source and half in its drain. The gate line held within 9 mV at turn-on, but each output pin spiked to 3 to 7 times its current for about 0.5 ns, because the drain-switched node sat at VDD with a full channel and emptied into the output when the switch closed. A cascode with a reset node cut this only to 1.7 to 3.2 times. Source-switched outputs with a dummy MOS capacitor on the gate line kicked it by about 250 mV each way, out of step in time, because the model gives 40% of a forming channel's charge to the drain. Each PMOS unit is now a stack of an upper device (1.5 µm) and a lower one (0.5 µm) with the enable switch between them. With EN low the upper device sits in triode with no current, and at turn-on the charge that it gives up fills the lower channel through the switch, so the gate line holds still (run ref_en, every output at 90% within 5.1 ns of EN at ss_cold, at most 2.2% overshoot at ff_hot, with the summing output at 10 units). At turn-on each output dips to about −0.05 V for 0.5 ns, which puts 2.04 V across an output device at ff_hot for that time.

## C-gm cascode gate at VREF clamped the transfer

A cascode on the C-gm's VT-side drain with its gate at VREF clamped that drain below the top of the VT span, and I_cgm stopped falling there. Thick-oxide input devices left the tail sinks no headroom at ss_cold. The cascode is a thin device with its gate at VDD, held on by a 1 µA bleed while the VT side is off, and the input pair sits in isolated p-wells with the bodies at the sources, with the degeneration lengthened to 84 µm since the source now follows VT one to one (run cgm_dc, transfer within 2.4% of the earlier one). At ff_hot the largest thin-oxide voltage is then 1.981 V, set by the tail's mode-gate switch whose node dips 0.5 mV below VSS, and exactly 1.980 V with EN low.

## Magic exits 0 after a script error

Magic in batch returns 0 even when the layout script stops on a Tcl error, which can leave an old GDS in place. The layout rule deletes the GDS first and checks that a new one was written.

## Extracted tail slowed the whole circuit sixfold

Magic extracts every finger of the drawn tail as its own transistor, 419 in all against 22 instances in the schematic. With that netlist in the whole circuit, lo at tt took 112 s against 20 s, and the supply bench did not finish within its 40-minute limit. layout/extract.tcl now builds the netlist that the whole circuit simulates. It flattens the tail's GDS, takes the port order from the schematic, extracts capacitance only and merges parallel fingers of one width and length into 22 devices with m. The lo bench at tt then takes 22 s and reads 771.9 MHz and 419.4 mV, against 771.9 MHz and 419.6 mV on the per-finger netlist and 772.4 MHz and 419.1 mV on the schematic tail. The supply bench at tt takes 3.1 minutes with two jobs, as it does on the schematic tail. The tail and isum nets lost their estimated wire loads (30 fF and 10 fF), since the extracted tail carries 214 fF and 65 fF of its own wiring to VSS on them.

Merging alone moved the figures to 771.6 MHz and 420.7 mV. A dummy finger whose source and drain are one net has an empty terminal, and ext2spice gives such a terminal the whole node's diffusion, 153.7 µm² on the tail, on top of every finger's own share. Merged, that device carries m = 8, so the tail's junction grew to 1,375 µm². With ext2spice -d each node's diffusion is spread over its devices by width, and the merged tail keeps 153.7 µm². The per-finger netlist still counts the tail's diffusion twice (300 µm²), which is its 0.2 mV.

## Estimate of pn_high at ss_hot

No phase-noise bench exists yet, so pn_high was estimated by hand in Leeson's form. In high mode at ss_hot, B = 1, S = 5 and VT = VDD/2 the tank settles at 2.32 V differential and 757.3 MHz (transient of 150 ns, last 50 ns). The coil gives 1.12 mS differential at that frequency, and the plan's 0.25 mS for varactor, bank and tap was taken as it stands, since the core's AC bench with the pair biased at 1 µA read a negative conductance that can't be used. With R_p = 730 Ω, a loaded Q of 6.1 against the 25 nH coil, a signal power of 3.7 mW, a noise factor of 5 dB and kT at 85 °C, L(10 MHz) comes to −154.9 dBc/Hz at 757 MHz, or −154.4 dBc/Hz referred to 800 MHz. The amplitude already carries the limiting by the pair in triode at 1.62 V, but the extra conductance that triode adds near the peaks is not separated in this estimate. It would have to exceed about 2.7 times the tank's own conductance, averaged over the cycle, before the estimate reaches the −150 dBc/Hz limit.

## Drawn core's wiring pulls the frequency 7% low

A layout of the anti-series core (69,305 µm², 5,176 fF of extracted wiring) passed DRC and LVS in its own configuration, and its planted fault, a p-side varactor row strapped to the n-side well, was caught by LVS. Around it the lo bench read 686.0 MHz against 739 MHz on the schematic at tt, 672.1 against 722 at ss_cold and 703.0 against 760.9 at ff_hot. With the extracted wiring removed the same deck read 743 MHz. The tank nodes carry about 25 MHz of it (drain and source strips of the pair, the CA plates and the tank crossing), the gate-to-well wiring of the varactor rows about 10 MHz, the well to substrate about 5 MHz and the coupling plates and gate trunks most of the rest. The well junction was also counted twice, once as Magic's area capacitance and once as the diode instance. A drawn core needs about 50 MHz of the centring capacitance and bank budget set aside for its wiring, and the well diode must then come from the layout alone. That layout was drawn for the netlist that was dropped, so it is kept only in the history (commit "Layout script of the anti-series core and its LVS fault").

## Drawn core runs 4.9% below its schematic

The single-varactor core was drawn (45,541 µm², 3,284 fF of extracted wiring) and passes its own configuration. Around the extracted core the lo bench reads 734.4 MHz against 772.0 MHz on the schematic at tt, 706.7 against 739.5 at ss_cold and 770.1 against 812.9 at ff_hot, and the LO falls by 4 to 9%. At tt the extracted transistors alone account for 7.8 MHz, since Magic gives each finger less drain and source area than the schematic's junction figures, the wiring on tp and tn for about 20 MHz, the wiring on vp and vn for 15.2 MHz (89 fF a side of it is the coupling capacitors' bottom plates to the substrate), and metal 4 over metal 3 inside the MiM arrays, which Magic counts under the capacitor's own top plate, for 5.2 MHz. That core was later replaced by the two-group anti-series core (below).

## Varactor strips carried gate-to-well wiring capacitance

The first extraction of the drawn core had 212 fF a side from the varactor gates to vt, mostly the metal 1 of the source and drain strips running beside the gate straps. The strips are now contacted over the middle fifth only, which cut it to 100 fF and raised the extracted frequency at tt from 727.2 to 734.4 MHz. A varactor carries almost no current through its source and drain in accumulation and depletion, so the shorter contact costs no Q. That change left the dummy gates floating, because their strap reached only the old end of the strip, and LVS caught it.

## Tail mode gates dipped below VSS

With the C-gm's cascode in place, stress_thin at ff_hot read 1.981 V on the tail's mode-gate switch (a pfet from isum to the mode leg's gates, body at VDD), because in low mode the gate node was held at VSS and the 2 f0 ripple coupled from the mode leg took it 0.5 mV below. The pfet was removed, as the nfet alone passes isum at 0.6 to 0.7 V, and the off-state pulldown now parks the gates at the replica node xr (about 0.18 V) instead of VSS, which keeps the mode leg off and every gate-to-node voltage below the supply (run stress at ff_hot, the tail's sign-off still passes). The largest thin-oxide figure at ff_hot is then 1.9801 V on the enable inverter, whose output at VSS carries 0.09 mV of ripple. The stress bench prints five digits, so that such an excess is not rounded to 1.98.

## Kit junction diode stopped the simulator at its sidewall term

The stop of the anti-series core with its well junction was traced to the junction's sidewall. Run alone against a sine through a coupling capacitor the kit's ps2dn diode of 11000 µm² and 450 µm of edge clamped the well at −0.55 V without trouble, but in the whole circuit (tt, high mode, B = 2, S = 4, VT = 0) ngspice stopped at 3.96 ns with a time step too small. With 1000 µm² and the same edge it stopped at 3.23 ns, as the well reached 0.27 V forward, which is where the sidewall's depletion charge leaves its power law (half of its built-in voltage). The same diode with its edge set near zero ran to 12 ns, and so did a plain diode with the kit's area terms and a level-3 one with the kit's sidewall current added, while the level-3 one stopped at 3.96 ns once it carried the kit's sidewall capacitance. Each well junction is therefore the kit's ps2dn with the edge folded into the area. At 0.5 V reverse the edge adds 0.32 pF to the area's 0.62 pF, so the instance is 16700 µm² with a negligible edge.

With the junction in place the well no longer reaches −0.6 V. In high mode at ff_hot, B = 3, S = 4, VT = 0 (150 ns, last 50 ns) the well's lowest point is −0.33 V and its mean rises to +0.09 V, which puts about 1 µA of rectified current through the 100 kΩ bias resistor, and the supply current is unchanged at 7.62 mA. The junction's capacitance pulls the frequency from 742.0 to 730.7 MHz at that point, and every bench now carries it.

## Anti-series tuning gathered in one knee

The anti-series core covered the band at tt and ff_hot_1p62 on its first run with the junction in place (tune, codes 2 and 3), but flatness read 1.43 dB at both. Each device sees only half the swing, so in low mode the C-V keeps its sharp knee between accumulation and depletion, and 60 MHz of tuning fell within 0.2 V of VT (827.8 MHz at 1.071 V and 836.2 MHz at 1.083 V at ff_hot_1p62) while the C-gm spread its current change over about 1 V. The amplitude dipped by 1.4 dB where the C-gm had already cut the current and the frequency had not yet moved. The varactors are now two groups of equal size a side. Group a is biased at VB and group b at VBH = VDD − 0.09 V_D, a higher tap of the same string, so its knee falls about 0.25 V higher in VT, and VREF was moved up to VDD − 0.37 V_D to sit over the two knees. Group b stays further from inversion at the top of VT, so the spreading costs no fold. Flatness then read 0.83 to 0.96 dB over the five corners with band and slope codes from the trim (tune at each corner). A VBH of VDD − 0.06 V_D spread the tuning further and gave 0.73 to 0.81 dB, but its large-signal swing was 1.093 pF against the 1.1 pF of the varactor_swing row, and the tap was set at 0.09 V_D, where the swing is 1.105 pF.

## Slope trim at two points inside the span landed at the top code

The plan's trim takes the slope code from two low-mode amplitudes inside the tuning span. At 0.45 VDD and 0.8 VDD, near where the band edges fall, flatness improved at ss_hot to 0.46 dB, but the code went to S = 7 there and S = 3 at tt. The amplitude's sensitivity to the slope code at those points differs by about 1.7 times between ss_hot and tt, since the amplitude there sits close to the oscillation threshold in low mode. A low-mode current of 40 µA against 50 µA made it worse (S = 2 at tt and ss_cold with 1.22 and 1.69 dB, and LO 198 mV at ff_hot_1p62). The trim keeps its amplitudes at the two VT ends, where the slope codes come out at 3 to 5 over the corners (CI run).

## Drawn two-group core runs 7% below its schematic

The two-group anti-series core is drawn (73,692 µm², 5,186 fF of extracted wiring) and passes its own configuration. Around the extracted core lo_core reads 701.9 MHz against 755.2 MHz on the schematic at tt, 688.5 against 739.6 at ss_cold and 716.0 against 774.9 at ff_hot (CI run), with the LO 1 to 3% lower. On a first extraction that read 698.9 MHz at tt, removing one class of extracted capacitance at a time gave 760.9 MHz with no wiring at all. The tank's wiring to VSS, the tail and the gates costs 18.6 MHz, the varactor gates to VSS 13.1 MHz, the gates to the wells 9.8 MHz, the wells to VSS 5.8 MHz and the tank to its own coupling nodes 1.8 MHz. Each tank node carries 868 fF of wiring, 660 fF of it to its own coupling nodes in parallel with the coupling capacitors. The whole circuit still simulates the core's schematic, since this shift would put function_tt and band_high out of reach. Before the extracted core goes in, the centring capacitance and the band plan must set aside about 55 MHz, and the wells must lose either Magic's area capacitance (670 fF a well) or the diode instance, which would otherwise count the junction twice.

The centring capacitor (9 µm MiM across the tank) was then taken out of the schematic and the drawing, the estimated wire loads of tp, tn, gp and gn were dropped, and the junction is counted once. Cutting the diode instance to the 4800 µm² that Magic's linear 0.67 pF a well leaves over at 0.5 V reverse was tried first, but it took the varactor swing from 1.104 to 1.045 pF (cv at tt on the core's schematic), since the junction's own capacitance falls as VT rises and adds to the tuning. The extraction step now drops Magic's linear well capacitance instead, and the diode instance keeps the whole junction with its voltage dependence and forward current. Every whole-circuit row now runs on the extracted core and tail. lo at tt reads 748.4 MHz on the extracted core, and tune covers the band at all five corners with band codes 0 to 3 (CI run).

## MiM arrays joined the two groups' coupling plates

The first drawing of the two groups split each side's coupling array on metal 3, and LVS found vpa shorted to vpb and vna to vnb. The kit's MiM generator joins an array's bottom plates on metal 4 between unit rows, so a cut in the painted metal 3 does not separate them. Each group now has its own array, 3.2 µm from the other.

## Narrow strip contacts raised the well capacitance

Contacting the varactor strips over the middle fifth only, as in the single-varactor drawing, cut the gate-to-well wiring, but Magic's well-to-substrate figure rose from 490 to 670 fF a well, close to the whole n-well area. The net gain was 2.9 MHz and 9 mV at tt.

## Balanced margins put the tt band past the C-gm's centre

With the bank steps measured at 0.121 pF a side (core_ac at each code, tt) the trim's prediction picks the code with the most margin at both band edges, which at tt is code 3 (717.2 and 852.8 MHz at the VT ends, tune in the CI run) where the earlier, larger steps had led it to code 2 (730.9 and 850.2 MHz). At code 3 the band lies between VT = 1.09 and 1.62 V, above the C-gm's centre, and flatness reads 1.156 dB against 0.96 dB at code 2. The C-gm's centre was later moved up to the varactors' knees (entry "C-gm fell before the varactors tuned"), after which flatness read 0.10 to 0.90 dB over the five corners on the extracted core (CI run).

## VT ramp outran the varactor bias

The sweep bench ramps VT over 1 µs at B = 1 and S = 4. On the anti-series core its spread across the band read 0.231 dB with C-gm off and 4.861 dB with C-gm on (CI run). It was first put down to the C-gm over-compensating, and a 10 kΩ well bias, which gave 3.925 dB, seemed to rule out the lag, but the waveform showed the cause. During the ramp the frequency moved only from 737 to 745 MHz, where runs at fixed VT give 737 to 894 MHz at the same codes (tt, 150 ns each), so the band was never crossed and the C-gm's fall had nothing to compensate. The wells follow VT through 100 kΩ against about 12 pF, and the gate nodes of a group hold about 26 pF behind a VB that comes from a 43 kΩ divider, so as VT moved the wells the gates followed them through the varactors. With 10 kΩ on the wells, 20 kΩ on the near gates and 5 kΩ on the midpoints the spread was 3.744 dB, and with an ideal buffer on VB and VBH (a test only) the well still lagged VT by 0.21 V. The wells are the tuning port and now take 2 kΩ, the midpoints, which carry no differential swing, 5 kΩ, and the near gates 20 kΩ, which keeps their loss near a tenth of the tank's. With 2 kΩ wells and a first stiffer string, the former one at ten times its current through resistors a tenth as long, the spread was 1.537 dB, though the short resistors' end effects also moved VB down by 30 mV. The string kept now runs at 8 times its former current through w = 2.85 µm resistors of the former lengths and an eight-finger replica, which puts VB behind 5.3 kΩ and, with the former taps, held VB, VBH and VREF within 1 mV of the former string at tt, ss_cold and ff_hot (operating point of the old and new string side by side). What lag is left, about 0.15 V of VT, is matched by a 90 ns filter of 50 kΩ and 1.8 pF at the C-gm's VT input, so that during a move the tail current follows the frequency rather than VT, and the spread became 0.572 dB on the schematic with the C-gm move of the next entry (sweep at tt). The filter also keeps the 2 f0 ripple on VT off the C-gm's gate. At VT = 0 with C-gm off the faster bias cost about 8% of the low-mode amplitude in the first cut (438 mV against 475 mV, tt, B = 1, runs at fixed VT).

## C-gm fell before the varactors tuned

With the bias fixed, the amplitude at B = 1 and S = 4 (tt, fixed VT) fell from 898 mV at VT = 0 to 802 mV near 774 MHz and rose to 868 mV at 837 MHz. The C-gm's current started to fall at VT = 0.6 V, while the frequency only starts to move near 0.9 V, and its fall was spread over 1 V of VT. VREF moved from VDD − 0.37 V_D to VDD − 0.20 V_D, between VBH and VB on the same string, and the degeneration went from 84 to 60 µm (about 28 kΩ), so that the current falls over about 0.7 V of VT where the varactors tune. The spread inside the band at S = 4 then came to 0.40 dB at B = 1 and 0.24 dB at B = 3, against 0.79 dB before (runs at fixed VT, tt). VREF at 0.25 V_D with the old degeneration gave about 0.7 dB at B = 1. Tune at tt read 0.46 dB at code 3 and S = 3 on the schematic, against 1.156 dB in the CI run.

## Tail logic held the full supply on thin oxide

stress_thin read 1.9803 V at ff_hot on the tail's enable inverter pfet. Its output enb rested at VSS with VDD across the device, and ripple coupled back from the pulldowns took enb a fraction of a millivolt below VSS. The tail's inverters, enable pulldowns and low-mode gate switch are now thick-oxide devices at l = 0.5 µm. The high-mode gate switch passes isum near 0.8 V, which a thick device can't do at ss_cold (5.8 MΩ at w = 10 µm), so it stays thin in an isolated p-well with its body on gm, which also cut the settling into high mode at ss_cold from 304 to 45 ns (schematic tail, MODE through 1 kΩ). Moving the en track to the bottom of the tail's channel removed a 0.31 fF coupling to itail. The tail's thin devices now peak at 1.51 V (stress at ff_hot), and vco_tail still passes its own sign-off.

## Logic inputs rode above the supply

With the tail's logic thick, stress_thin at ff_hot read 1.98006 V from gate to source of the reference's enable inverter. The en pin is driven from VDD through 1 kΩ, and 2 f0 ripple coupled back through the devices lifted it about 60 µV above VDD. The C-gm's and buffer's enable inverters, the slope-code inverters and every thin switch whose gate an inverter drives from rail to rail were exposed in the same way. All of them, with the off pull-ups and pulldowns, are now thick-oxide devices at l = 0.5 µm, with the switches at twice their thin width. stress_thin at ff_hot then reads 1.98 V, which is 1.97999994 V with EN low from drain to well of the reference's output devices, and at most 1.969 V with EN high (stress at ff_hot). The reference turns on about 0.6 ns later (ref_en, 5.6 ns to 90% at ss_cold), and start-up read 177.5 to 183.2 ns (startup at ss_cold, five samples).

## Extracted wiring raised the tap ratio

On the extracted core the tap ratio read 2.118 against the row's 1.9 to 2.1 (core_ac at tt), since the wiring adds about 0.1 pF to each gate node. The tap capacitor went from 23 µm to 24.3 µm a side, and the ratio reads 1.989.

## Varactor swing on the extracted core

The cv bench read 1.002 pF of large-signal swing at tt on the extracted core, against 1.105 pF on the schematic before the bias changes and the project's row of 1.1 pF. Four things were tried (cv at tt). With the well junction counted once, through the full diode instance and without Magic's linear copy, it read 1.078 pF, and that is how the core stands. VBH at VDD − 0.13 V_D gave 1.092 pF. VBH at VDD − 0.17 V_D gave 1.103 pF and widened the band at every corner tried (tune at tt, ss_cold and ff_hot_1p62), but the two groups' knees then lie only 0.17 V apart and flatness at ff_hot_1p62 read 1.109 dB, so VBH stayed at 0.09 V_D. The band rows, which the swing row budgets for, are met at all five corners on the extracted core. The row stays in the pending list with 1.078 pF. More coupling capacitance, six MiM squares a group in place of four, would by estimate raise the swing by about a tenth but lower the band by 2 to 3%, and would need the band plan set again. It was not run.

## Stiffer gate-bias string costs standby current

The gate-bias string that holds VB and VBH against the varactor gates runs at about 8 times its former current, so the supply current with EN low rose to 272 µA at tt (supply). An EN-gated copy of the string beside the former one was tried, with switches at its top, its bottom and under its diode, but with EN low its middle resistors still sit in parallel with the former string between the taps and moved VB from 1.41 to 1.62 V (operating point at tt). Gating it properly needs a switch at each tap, and a thick-oxide pfet there barely conducts at VB = 1.22 V at ss_cold. The string stays on, and the EN-low current is printed by the supply bench.

## Planted tap fault no longer reached the simulated core

The fault that puts a tap capacitor on the wrong gate was a patch to the core's schematic, caught by function_tt. Once the whole circuit simulated the extracted core, the patched schematic was no longer simulated, and in the CI run the patch did not even apply after the tap capacitor was widened. Written as a slip in the layout script, the tp side's tap capacitor routed to its own gate, the whole-circuit configuration refuses the extracted netlist as no extraction of the schematic, which signoff reports as an error rather than a row gone from pass to fail. The fault now sits in signoff/vco_core.toml. There the row function caught it too (a run of that configuration's faults), but rerunning lo at three corners on the per-finger extraction took 234 s of the CI run, against 5 s for LVS, which catches it as well, so the fault is aimed at LVS.

## High mode still drifts after the bench reads it

The project's row for R15 reads the frequency at 110 to 150 ns, as every bench does, against the last 40 ns of a 1.5 µs run at the default codes with VT at half the supply (settle). Low mode is within the row, 0.075% at tt and 0.015% at ss_cold, but high mode reads 0.209% and 0.161% high. Near-gate resistors of 7 kΩ in place of 20 kΩ only brought tt to 0.183% (settle at tt). A 1.5 µs run in high mode at tt (B = 1, S = 4, VT = 0.9 V) showed the cause. The charge that the varactor gates shed as the oscillation builds pulls VB down by 14 mV and VBH by 7 mV at 150 ns, and they recover with a time constant near 300 ns through the string, while the frequency falls from 740.12 to 738.64 MHz. About 84 pF of thin-oxide MOS capacitance on each of VB and VBH, as a test, only brought tt to 0.164%, so the string's recovery is part of the drift and not all of it. Not fixed, and the row stands in the pending list.

A later probe split the drift between VB and the near gates (schematic core, tt, high mode, B = 1, S = 4, VT = 0.9 V, 1.5 µs, frequency over 20 ns windows). As built the frequency read 794.58 MHz at 130 to 150 ns against 793.34 MHz at the end, 0.156%. With VB and VBH taken through ideal buffers from the same string taps, as a test only, it read 794.14 against 793.33 MHz, 0.102%, and the near gates still sat 11 mV below VB at 150 ns. With the buffers and 7 kΩ near-gate resistors it read 795.27 against 794.80 MHz, 0.059%, at a tank amplitude 4% lower. About a third of the drift is therefore the string's recovery and two thirds the near gates' own time constant, 20 kΩ against about 10 pF. A fix needs both a low-impedance source for VB and VBH and a shorter near-gate time constant, and a shunt on the near gate itself rectifies the swing (entry above), so the lower resistance would have to stay in place and its noise be carried by the phase-noise estimate. Neither was built, and the row stays in the pending list.

## Reset held from time zero did not act in simulation

With RST_N set low at its declaration the reset test saw no falling edge, and all six outputs of vco_ctrl stayed unknown. The test now takes the pin from x to 0 at power-up. Under d_cosim Icarus reports only changes, so the initial x never reaches ngspice and the outputs read 0 there, which is why ctrl_tb starts with RST_N high and pulses it low between clock edges. ngspice also lowers the case of the sim_args path, so the compiled logic sits in the run folder under a lower-case name.

## Bank switch gates rode the register outputs

Once lo drove its codes through vco_ctrl, the bank switches coupled ±40 mV of 2 f0 ripple back onto b0 and b1, and at ff_hot the register output b0_r reached 2.020 V, 40 mV above the thin-oxide rating (lo at ff_hot). The stress bench drives the code pins from ideal sources and could not see it. Lines of four thick-oxide inverters (vco_cdrv) now drive the switch gates. Two stages left ±0.19 mV, since each stage gives about 15 times, and four leave a few µV. With only B buffered, mode_r still fell 7.5 mV below VSS at the EN edge, coupled through the extracted tail and the thin high-mode switch whose gate is on mode, so the tail's mode pin is driven by the same kind of line. The kit's flops kick their own outputs 0.2 to 3.4 mV past the rails at every load and clock edge, so the row code_stress reads from 22 ns, once the clock that takes the codes has fallen.

## lo started from the layout's asymmetry

With EN after the load and no kick, lo grew from the extracted layout's asymmetry alone. A start pulse just after EN did nothing, since the tail's cascode line charges for about 100 ns after EN and the pulse had died before the pair had gain. The deck now puts 5 µA for 1 ns across the tank at 140 ns, which stands for noise, and lo settles within 0.2% of its final amplitude by 314 ns at every corner and reads 320 to 360 ns. The kit's cells raise the cost of a time point from about 0.7 to 1.7 ms, so lo takes about 2 minutes a corner.

## C-V with both tank nodes forced read 1% low

The model's first C-V bench drove tp and tn from ideal sources, which held the tank's common mode flat. In the circuit that node carries 80 mV at 2 f0 (tt), and it moves the varactors' large-signal capacitance. The coil now carries the common mode from a node between the two drive sources, and the C-V matches core transients within 0.05%. One C-V curve at a single tail current still left 1.45% at the top of VT, because the pair's bias and the swing both move the tank capacitance, so the model interpolates between four curves, each driven at the amplitude and frequency that the core transients give there. The bank switches lower the amplitude as well, 7% at code 2 beyond what the frequency alone predicts, and each code's loss is now a conductance across the tank, with its capacitance step measured at its own amplitude (model at every corner, 0.12 to 0.70%).

## EN drive impedance moves the frequency at ff_hot

At ff_hot, VT = 1.0725 V, B = 3 and S = 3 the whole circuit read 741.8 MHz while the core on an ideal tail read 746.8 MHz, and an ideal tail inside the whole circuit still gave 743.1 MHz. The gap follows the 1 kΩ that drives EN in the benches. Through 10 Ω or 1 mΩ the whole circuit read 746.8 MHz, and through 100 kΩ, or 1 kΩ with 10 pF, 741.4 MHz. With 1 kΩ the frequency kept falling, to 739.6 MHz at 600 ns, while VB rose by 33 mV and about 9 µA left the wells, and the ripple on EN was only 1.7 µV. vco_ref and vco_cgm each account for about 2 MHz, and the buffer's EN for none. The effect stays with gear integration and a 2.5 ps step. It is not explained, may belong to the drift of the settle row, and the model's agreement at ff_hot (0.70%) carries it.

## Tail noise near DC set the phase noise

The first run of the pnoise bench estimated pn_high at −124.6 dBc/Hz at ss_hot and −125.3 at ss_cold, and pn_low at −138.5 and −135.4 (pnoise at each corner in the CI run named in the README). Nearly all of it was the tail current's noise near 10 MHz, which moves the frequency through the amplitude and the varactors' large-signal capacitance by 7.5 to 15.7 MHz/mA, a slope confirmed by modulating the tail at 10 MHz at tt. In .noise the tail's noise is led by its mirror's input device and the reference mirror, both multiplied by the mirror ratio, with the C-gm next. High mode multiplies them by 3.2 times as much as low mode, so low mode came out 10 to 14 dB quieter, the other way from pn_delta. Without that path high mode would sit near −150.4 dBc/Hz, held by the varactor bias resistors, the pair, the buffer and the tail near 2 f0.

## Tail gate-line filter, first attempt on the phase noise

As a first attempt on the phase noise, each output leg's gate line of the tail was put behind an RC of about 1.5 µs (300 kΩ and 3.6 pF of MiM for the base leg, 111 kΩ and 10.8 pF for the mode leg, with the high-mode gate switch ahead of the mode leg's resistor so that its channel noise was filtered too), in a new undrawn block between the mirror's input and two new ports of the drawn tail. Low-threshold shunts across both resistors, closed by a one-shot on EN for 0.6 to 1.1 µs, kept start-up at 164.8 to 174.6 ns (startup at ss_cold, five samples), since a 200 ns pulse froze the gate lines before the cascode bias had settled and left the tail 21% high. pn_low then read −146.3 dBc/Hz at ss_hot and −145.4 at ss_cold, and pn_high −142.5 and −141.4, where the output legs' own drain noise (−147.4 and −150.8 at ss_hot) and the cascode bias path (−150 to −153) set a floor that a gate filter can't reach. A further RC on the cascode gates reached about −144.1 and bottom devices twice as long and wide gave nothing (.noise at ss_hot). The tail then followed the C-gm about 1.5 µs late, and first_pass read 2.228 dB against 1.0 dB at tt, where it had been met. C-gm-on copies of the sweep deck read 1.75 dB with a 4 µs ramp, 1.11 dB with 10 µs and 0.83 dB with 15 µs, so the first pass would need a ramp of about 12 µs, some twelve times its present CPU. MODE took 7 to 9 µs to reach its tail current. The change was not kept, and pn_high and pn_low stay in the pending list with these figures. A shorter filter, near 300 ns, that the C-gm's own 90 ns filter is retuned against, would keep most of the gain in low mode and was not tried.

## Register outputs rode 5 µV above the supply through the code lines

code_stress read 1.9800048 V at ff_hot (lo at ff_hot), on b0_r above VSS at 169.233 ns, and 1.8000056 V at tt (lo at tt), on b0_r at 169.983 ns. The row printed six digits, so the ff_hot figure showed as 1.98 and met the 1.98 V rating. The measurement was checked first. lo feeds VDD from an ideal source at the corner's supply, VSS is node 0 in the registers' cells, the reading takes ngspice's own time points with no interpolation, and each output's figure is its excursion toward the far rail, so none of these adds the 5 µV. A 200 ns rerun of the lo deck at ff_hot with the nodes of the band line saved showed a real coupling. During start-up the bank switch gate b0_d carried ±65 mV of 2 f0 ripple, and each thick-oxide inverter passed a seventh to a thirteenth of the ripple on its output back to its input, about ±10 mV at the third stage's output, ±0.7 mV at the second's, −48 to +71 µV at the first's and ±4.8 µV on b0_r. The same rerun with reltol at 1e-5, vntol at 1 nV and abstol at 1 fA gave 4.75 µV, so the figure is not the simulator's tolerance. Once the oscillation settled, b0_r still carried ±1.2 µV. The other outputs went past their rails by less. b1_r fell 2.0 µV below VSS during start-up through its own line, and mode_r 1.8 µV below VSS at the EN edge through the tail's. The slope codes reach the C-gm's leg switches through a single control inverter, and s2_r rose 1.0 µV above VDD at the EN edge while s1_r and s0_r fell 0.55 and 0.40 µV below VSS after the start pulse.

The band and mode lines now have six inverters each, and each slope code goes through two least-width thick inverters ahead of the C-gm's own. code_stress now reads 1.9800000 V at ff_hot (lo at ff_hot), on b0_r at 168.787 ns, 1 nV above the supply, and 1.8000001 V at tt (lo at tt), on b0_r at 171.502 ns. It reads 1.6200001 V at ss_cold and ss_hot and 1.6200000 V at ff_hot_1p62 (lo at each), every corner on b0_r and within 0.2 µV of the rail. The row prints seven digits, so 1 µV above the rating now shows. A deck of the line driver alone at ss_cold, with a 100 ps input edge and the switch gates as capacitors, gives 1.7, 2.0 and 1.7 ns from input to output for b0, b1 and mode, against 1.2, 1.5 and 1.2 ns for the four-stage lines in the same deck, and 0.5 ns for a slope line into the C-gm's inverter. No bench switches the codes at transistor level, so only that delay changed. lo_mv read as in the CI run named in the README at all five corners, and f_mhz as before at tt and ff_hot (lo at each), and stress_thin and stress_thick read 1.98 and 3.794 V at ff_hot as before (stress at ff_hot).

## Degenerated tail's filter capacitor stood too far from a substrate tap

The first drawing of the degenerated tail failed Magic's full rules in `signoff run signoff/vco_tail.toml` with 48 marks of LU.2, n-diffusion more than 15 µm from a p-tap. The gate-line capacitor was one block of four 10 µm rows under the MiMs, so its middle rows lay 16 µm or more from the ring, and the bias and logic row sat 27 µm from the top of the ring, its nearest tap. The capacitor is now two blocks of two rows with a tap row below and between them, and a tap row runs under the logic row. The marks cleared and the area stayed at 18,633 µm², since the MiM stack above the capacitor sets the height of that band.

## Tail sensitivity split by element

The tail sensitivity K_I was taken apart at the 800 MHz point after trim, in copies of the pnoise decks at ss_hot (band code 0, slope code 4, extracted core and tail of the design before the tail was degenerated). Each deck steps the tail current by 5% with a current drawn from the tail node. In each copy one element was held linear: a varactor group or a well junction became a linear capacitor equal to its large-signal capacitance at the fundamental, read from the element's own gate current in the same run, so that the frequency stayed within 3 MHz of 800 MHz. The pair kept its drain current through a charge-free copy of its model card (every bin with xpart = −1 and no overlap or junction capacitance) beside linear Cgs, Cgd and Cds from an 800 MHz AC reading at its operating point. The buffer's input became 156 fF a side. These copies are a study and were not kept.

| Held linear, added one after another | K_I high (MHz/mA) | share | K_I low (MHz/mA) | share |
|---|---|---|---|---|
| nothing | −14.41 | | 8.40 | |
| varactor group a | −12.16 | −2.25 | 10.16 | −1.76 |
| varactor group b alone | −13.71 | −0.70 | 2.52 | +5.88 |
| both groups | −11.35 | −3.06 | 5.12 | +3.28 |
| and the well junctions and bank switches | −11.68 | +0.33 | 5.06 | +0.06 |
| and the pair's capacitances | −11.75 | +0.07 | 3.82 | +1.24 |
| and the buffer's input | −10.99 | −0.76 | 5.66 | −1.84 |

In high mode (VT = 1.268 V, 2.79 V differential) three quarters of K_I is left when every capacitance in reach of the tank is linear, so it is the pair's conduction and not a capacitance. The pair spends part of each cycle in triode, where its drain current follows the drain voltage, and the drain carries a 2 f0 common mode and a 3 f0 component out of phase with the fundamental, since the tank is capacitive there. The pair's fundamental current then has a quadrature part, 20° at 874 MHz in the all-linear copy, that grows with the tail current (22.5° with the 5% step) and acts as about 0.12 pF a side. A reactive-power reading of the pair alone gives −10.4 MHz/mA, which agrees. Groszkowski's harmonic shift accounts for only 0.3 MHz of the 2.9 MHz step. In low mode (VT = 1.054 V, 1.16 V) the pair stays in saturation, group b sits on the accumulation side of its knee and gives most of the slope, group a works against it, and the pair's conduction adds +5.7 MHz/mA through the 2 f0 common mode on its gates.

Other levers moved high-mode K_I by less than 0.5 MHz/mA: a tail capacitor of 0 or 40 pF in place of 4 pF, half the pair's width, VG 0.1 V lower, and CB of 10 µm in place of 7 µm. K_I follows VT (high mode −7.5, −9.9, −14.4 and −17.9 MHz/mA at VT = 0.9, 1.054, 1.268 and 1.45 V, low mode +12.0, +8.4, +0.8 and −0.1), and the 800 MHz point is set by the band code, so no bias of the varactor groups takes high mode below about −10 MHz/mA there. The lever therefore went to the tail's own noise and not to K_I.

By hand, with K_I = 14.4 MHz/mA the legs' product K_I · i_n = 0.18 Hz/√Hz asks i_n ≤ 12.5 pA/√Hz. A degenerated leg gives about 4kT/R_s, which needs R_s ≥ 127 Ω and 0.53 V at 4.2 mA, against a tail node that dips to 0.29 V at ss_hot. About 0.16 V of degeneration fits, which gives near 20 pA/√Hz for both legs together and a product near 0.29 Hz/√Hz.

## Phase noise, second attempt: degenerated legs and a lower mirror gain

The tail's input side was multiplied by the mirror ratio, 20 in low mode and 64 in high mode, and its input device alone read −128.7 dBc/Hz at ss_hot in high mode. The mirror was rebuilt from 17 equal units, each a bottom device of 100/0.5 µm over a res_high_po of about 450 Ω, under a cascode of 60/0.25 µm, with one unit at the input, 5 in the base leg and 11 in the mode leg. The sum current went from about 70 to about 280 µA, so the ratio is 5 and 16, with the reference's summing output at 200 µA and the C-gm scaled four times in its core and twice in its output mirror. The reference's outputs now take their gates through 50 kΩ, which with their own gate capacitance filters the reference's input stage near 10 MHz. The high-mode gate switch grew from 2 to 80 µm, since its channel resistance sat in series with the mode leg's gate line.

By hand a degenerated unit gives close to 4kT/R_u, and the input unit appears at the output N times as strongly as the legs. At ss_hot with 4.2 mA and 0.15 V of degeneration the legs come to about 21 pA/√Hz and the input unit to 82 pA/√Hz in high mode, or −150.5 and −138.5 dBc/Hz at K_I = 14.4 MHz/mA. A tail bench (the tail alone, ideal input current, tail node at 0.30 V) read 86 pA/√Hz in high mode and 29 pA/√Hz in low mode, against 420 and 138 for the tail before. The reference and the C-gm together read 12 pA/√Hz into the sum node at ss_hot, against 8.4 at a quarter of the current before.

| Part (dBc/Hz), whole circuit, tail as schematic | ss_cold high | ss_hot high | ss_cold low | ss_hot low |
|---|---|---|---|---|
| total | −136.3 | −135.9 | −144.2 | −144.2 |
| tail near DC, all | −138.3 | −138.5 | −149.4 | −153.2 |
| legs, base and mode | | −157.4, −154.0 | | −162.9 |
| tail input side and reference | | −141.1, −142.3 | | −156.2, −157.3 |
| C-gm | −141.0 | −139.7 | −151.4 | −154.1 |
| varactor bias | −156.7 | −155.6 | −153.0 | −151.5 |
| pair | −159.0 | −157.1 | −151.3 | −149.1 |
| K_I (MHz/mA) | −15.72 | −15.36 | 13.02 | 7.76 |

These are pnoise runs with the tail's schematic around the extracted core (the tail's drawing had not followed yet); the legs were split out only in the ss_hot run. pn_low is met at both slow corners. pn_high gained 11 dB and stopped at −136 dBc/Hz, held by the input side and the C-gm, which no longer pass through a factor of 64 but still through 16.

## Phase noise, third attempt: a gate-line filter held at a replica

The legs' gates were moved behind a filter, about 2.2 kΩ of res_high_po from the input unit's gate to a line gl that carries a thin-oxide MOS capacitor of 400/10 µm (some 35 pF), so that the input unit, the reference and the C-gm reach the legs through a pole near 1.4 MHz (17 dB down at 10 MHz and 109 to 116 ns of lag at low frequency, a tail AC deck at ss_cold and ss_hot). The mode leg is now switched at its cascode gate and its mirror devices stay on gl, so the filtered line is never connected or disconnected and a mode change moves only the cascode gates. While EN is low the cascode gates are pulled to VSS, the cascode bias and a replica of one unit at 1/60 of its current stay on from two always-on outputs of the reference, and a switch holds the input node, and through the filter gl, at the replica's gate voltage. The C-gm's own VT filter went from 90 to 11 ns, so the tail's whole lag stays near the 90 ns of the varactors' wells. The cascode gate switches are thin pfets whose n-well sits on the always-on cascode bias, since an nfet passing that line had only 0.47 V of gate drive at ss_cold. The mode leg's cascode gates first parked at VSS, which put 1.987 V across the off pfet from drain to gate at ff_hot (stress at ff_hot), and they now park at the replica's source node, about 0.13 V, where the input unit's source sits too.

By hand the filter's resistor puts 4kT/(ω²RC²) on gl, 1.2 nV/√Hz at 10 MHz for 2.2 kΩ and 40 pF, which the legs' 21.6 mS of degenerated transconductance turn into about 25 pA/√Hz in high mode, against 82 pA/√Hz of input unit before the filter and about 10 pA/√Hz after it. The tail bench read 28 to 30 pA/√Hz in high mode at ss_hot and ss_cold (tail alone, ideal input), the filter resistor 13 pA/√Hz of it and the legs most of the rest.

| Part (dBc/Hz), whole circuit, tail as schematic | ss_cold high | ss_hot high | ss_cold low | ss_hot low |
|---|---|---|---|---|
| total | −147.3 | −147.2 | −146.7 | −146.6 |
| base leg | −157.8 | −158.1 | −159.3 | −162.8 |
| mode leg | −154.3 | −154.6 | off | off |
| tail input side with the filter resistor | −153.7 | −154.7 | −165.7 | −168.7 |
| reference | −158.7 | −159.0 | −171.0 | −171.3 |
| C-gm | −157.3 | −155.2 | −166.4 | −165.5 |
| varactor bias | −156.9 | −156.4 | −153.0 | −151.9 |
| pair | −159.0 | −158.2 | −151.3 | −151.1 |
| buffer | −160.0 | −159.6 | −157.1 | −156.8 |
| coil | −162.4 | −161.8 | −153.8 | −154.1 |
| K_I (MHz/mA) | −15.83 | −15.09 | 12.96 | 8.01 |
| legs' K_I · i_n (Hz/√Hz) | 0.327 | 0.316 | 0.154 | 0.102 |

Start-up at ss_cold read 62.1 and 71.9 ns over two samples, and 82.3 to 93.2 ns over five in the clean-clone run with the tighter Newton tolerance, against 152 to 180 ns before, since the legs now start at their held gate voltage rather than from the cascode line's slow charge, and first_pass read 0.318 dB at tt with the 1 µs ramp (sweep). pn_low is met with more than 6 dB to spare. pn_high gained another 11 dB and stops 2.7 dB short. The legs' product is 0.32 Hz/√Hz against the budget's 0.18, since K_I is near 15 MHz/mA and the legs' degeneration is held to about 0.15 V by the tail node, and the parts outside the tail already sum to −151.1 dBc/Hz at ss_cold. The clean-clone run, with the drawn tail and the tighter Newton tolerance, reads −147.2 dBc/Hz at both slow corners in high mode and −146.7 and −146.6 in low mode, with every part within 1 dB of the table (datasheet, Phase noise). A fourth step would need both the varactor bias at its budget and about 5 dB more from the tail, for example more headroom at the tail node for degeneration and a larger filter capacitor.

A MODE step at ss_cold at the pnoise point (VT = 1.244 V, B = 0, S = 3, extracted core and tail, a copy of the pnoise deck with MODE stepped at 200 ns and run to 600 ns) brought the tank to within 10% of its new amplitude 50 ns after the step from low to high mode and 78 ns after the step back. The frequency came within 0.1% of its value at 600 ns after 257 and 223 ns, and the coil's mean current rose 5.7% past its final value about 150 ns after the step up before it settled, with the varactor bias still relaxing at 600 ns.

Copies of the sweep deck at tt with C-gm on ramped VT from 0 to 1.8 V in 500, 300 and 200 ns and ran on for 300 ns after the ramp, so that the frequency crossed the whole band in each. The amplitude spread from 740 to 830 MHz read 0.61, 0.56 and 0.38 dB, against 0.318 dB with the 1 µs ramp of the first pass. At the fastest ramp most of the band is crossed after VT has stopped, as the wells and the tail both lag by about 100 ns, so the tail tracks VT within the flatness limit at every slew up to 9 V/µs that was run. A first copy stopped 20 ns after the ramp, the frequency had then crossed only 734 to 771 MHz at the fastest ramp, and its spread of 0.30 dB was taken over that part alone. The first pass's measurement now fails a sweep that does not cross the band.

## Newton tolerance let the frequency drift

With the degenerated tail the whole circuit read 0.97% against the model at tt and 1.087% at ff_hot_1p62 (model at each corner), where the earlier tail had read 0.25% and 0.53%. At the worst point (ff_hot_1p62, B = 3, S = 3, VT = 0.8775 V, low mode) the frequency fell steadily from 761.7 MHz at 20 ns to 754.4 MHz at 150 ns while VB rose 20 mV and VT sagged 10 mV through its 1 kΩ, and the same deck with an ideal current source in place of the tail stayed at 763.1 MHz, the model's own figure. The drift followed changes that should not have mattered, such as 1 pF on the tail's enable line, the mode leg's parking level or a 2.5 ps step in place of 5 ps, which marked it as a numerical effect. With the Newton tolerance reltol at 1e-4 in place of the default 1e-3 the drifting deck read 763.00 MHz, the schematic tail 763.12 MHz and the ideal tail 763.24 MHz, and at tt 786.17 MHz against 786.27 MHz for the ideal tail and 786.77 MHz for the earlier design, with no drift in any of them (copies of the model bench's decks, 150 ns). At reltol 1e-5 the tt deck read 786.64 MHz, and a deck at 5 ps took 32 s at either tolerance. Every configuration now sets reltol to 1e-4. The earlier note "EN drive impedance moves the frequency at ff_hot" and the drift that the settle row reads may share this cause, and they were not run again at the tighter tolerance.

## Varactor bias contributor split by resistor

The varactor bias part of pn_high read −156.4 dBc/Hz at ss_hot against the −161 that the plan budgets (pnoise at ss_hot, tail and core extracted). Its elements in the same .noise run, each as its share of the part, are the two 2 kΩ well resistors from VT (77%), the midpoint resistors of group b and group a (10% and 5%), the gate-bias string's top resistor (3%) and the near-gate resistors (about 2% together). The near gates and VB and VBH, the lever that the plan names, therefore hold about a tenth of the part, and the 84 pF on VB and VBH that the settle row was once tried with would move the part by about 0.2 dB.

By hand a well resistor R with the well's 12 pF leaves 4kT·R/(1 + (ωRC)²) on the well at 10 MHz, 4kT·611 Ω for 2 kΩ, where ωRC is 1.5. A lower R gains little until it is far below 2 kΩ (4kT·438 Ω at 500 Ω), and 200 Ω gives −159.6 dBc/Hz for the part, while 20 kΩ gives 4kT·88 Ω and −161.1 but makes the wells lag VT by about 220 ns more, against the 110 ns that the tail's filter was matched to and that first_pass's 1 µs ramp allows. Without the well resistors' noise the part would read −162.9. The change was not made. With the tail near DC at −150.2 dBc/Hz in the same run, pn_high can't reach −150 whatever the varactor bias does, and a 20 kΩ well resistor would trade the tracking that first_pass needs for 0.4 dB of total. The gate bias part reads −172.5, inside its −163 budget, so the gate-bias string was not decoupled further.

## Start-up read against a longer run

The start-up plot of the third attempt (startup at ss_cold, sample 2 of `make plots`) showed the tank still growing at the end of its 400 ns, from 0.85 V at 90 ns to 0.93 V, so the final amplitude that the 90% point is taken against might have been read early. The same deck run to 1.6 µs grew on, to 0.927 V at 400 ns, 0.948 V at 1 µs and 0.958 V at 1.6 µs, with the supply current rising from 3.37 mA at 100 ns to 3.65 mA at 400 ns and 3.72 mA at 1.6 µs, while VB and VBH moved by less than 2 mV after 200 ns. Against the amplitude at 1.6 µs the 90% point falls at 93.9 ns, against 90.5 ns with the bench's own 400 ns record, so the startup row reads a few ns early and is far inside its 300 ns either way. The slow rise of about 2% in the supply current after 400 ns was not traced to a node, since the tail's gate line has no label in the extracted netlist, and it may be part of what the settle row reads.

## Planted C-gm fault stopped applying to the rescaled C-gm

When the C-gm was scaled four times for the degenerated tail, its pair's lines changed width and finger count, and the planted fault that swaps the pair's outputs still carried the old lines. The first clean-clone run of the third attempt's design failed the fault check in 3 s, since the patch exited with a rejected hunk, and the configuration ended with SIGNOFF FAIL. The unit tests and the single benches run during the design do not apply the faults, so nothing caught it earlier. The patch now swaps the present pair's drains, and its check was run again with `signoff run signoff/wescgm.toml --only faults`.

## The part settled for a microsecond after EN

Enabled out of standby (operating point with EN low, EN at 12 ns), the whole circuit at ff_hot, B = 3, S = 3, VT = VDD in high mode carried 5.51 mA at the coil's centre tap over 200 to 300 ns and 3.47 mA at 1.4 to 1.5 µs, and its frequency rose by 3.7% over that time (the whole circuit as the benches build it, with the core as its schematic). Every bench starts from an operating point with EN high, so none of them saw it, and a trim that counts soon after EN would have picked other codes. A deck of the reference, the C-gm, the gate bias and the tail with its tail node held at 0.45 V (build/dev, not kept) showed the same settling in 15 s a run and split it into five causes, each seen on its own node at ff_hot, tt and ss_cold.

| Cause | What the deck showed | Hand figure |
|---|---|---|
| the cascode gate line charged from the 10 µA bias | vcg 0.66 V at 50 ns, 0.94 V at 200 ns, 1.02 V at 400 ns (ff_hot) | 3 pF from 10 µA slews for about 300 ns, then τ = 4.8 pF × 1/30 µS = 160 ns |
| the input unit's cascode shares that line and starved | isum rose to 1.17 V and gl to 1.02 V against 0.755 V | |
| the replica held gl above its operating level | 43 to 51 mV over the corners | replica 1.7 µm at 2.9 µA/µm, units 5 µm fingers at 2.65 µA/µm |
| the reference's outputs kick their gate line at turn-on | pgf 3.8 mV low at ff_hot, 0.8 mV at tt, 3 mV high at ss_cold, relaxing over about 1 µs, the summing output 213 µA at 150 ns and 204 µA at 1.2 µs | τ = 54.6 kΩ × 18 pF ≈ 1 µs |
| the C-gm's sink bias and its diode's gate started far from their levels | its output arrived 150 to 250 ns after EN, 6.7 µA at tt and 3.6 µA at ss_cold at VT = VDD | 10 pF of sink gates from 80 µA, 75 ns, and the diode's gate from VDD at a few µA |

Four times the cascode bias alone still left the tail current 8% high at 300 ns at ff_hot. With the cascode line driven by an ideal source, gl still stood 44 to 54 mV high at 50 ns, which is the replica's offset and not the legs' channel charge. The fix kept has these parts.

- A settling pulse of about 230 ns at tt (165 to 310 ns over the corners, an RC of 101 kΩ and 3.2 pF into thick-oxide logic in the reference) closes the reference's gate-line filter through a 2 µm switch and the tail's through a 40 µm one. Each switch has a half-size dummy on the filtered side, driven the other way, which cut the tail's release step from 0.6 to 0.15 mV. The reference's diode runs at 40 µA, twice its former current, so that its gate line settles within the pulse (τ of 55 to 78 ns at 20 µA, about 50 ns at 40 µA, against 18 pF × 2 to 3 kΩ by hand). A 2 µm thick-oxide bypass did not close at ff_hot.
- The legs' cascode gates take their bias from a line of their own at 40 µA, and the input unit's cascode keeps the 10 µA line with a small switch of its own, so the input never starves. A drain switch in the input unit was tried first, and its body on ihold was forward biased by the unit's floating drain, which pulled the hold line 127 mV low at tt.
- The replica is 2.8 µm wide, which holds gl within 6 to 18 mV of its level at VT = VDD.
- The C-gm's sink gates share a 3.2 pF reservoir, charged to VDD while EN is low, at turn-on. The diode pulls an undershoot up at its full 80 µA but takes an overshoot down slowly through the diode at the top of VT, so the reservoir lands below the diode's level at every corner (0.39 V at ss_cold against 0.61 V). Reservoirs of 6 and 9 pF overshot at tt and ff_hot, where the C-gm's output read 29 µA at 100 ns against 6.7 µA. Its diode's gate now waits near its level through a few µA of bleed rather than at VDD, and the code switches are gated by EN.

The tail deck then read the tail current within 0.5% of its final value 300 ns after EN at five corners in both modes at both VT ends. Low mode at VT = 0 at ss_cold is the slowest case, since isum sits 60 mV above the held level there and the bypass has only 0.1 V of gate drive, so gl settles with τ near 60 ns. On the whole circuit with the extracted tail (enable at ss_cold, ss_hot and ff_hot, before the legs' line capacitor came in), the frequency at ss_cold in high mode was still 0.101% high 300 ns after EN, while the varactor bias relaxes, and 0.061% at 400 ns. The clean-clone run of the finished design read at most 0.056% of frequency drift (ss_cold) and 0.095% of tail drift (ff_hot) from 400 ns on, in high mode at VT = VDD. The datasheet therefore asks a count to wait 400 ns, and EN to have been low for 50 ns, since the pulse's RC is cleared through its own inverter (with the reference's enb, whose pull-up is small, 50 ns of standby gave no pulse at ss_cold).

The first pnoise run of this design read −146.2 dBc/Hz at ss_hot in high mode against −147.2 before. The new 40 µA cascode line had no capacitance, so the reference's 40 µA output and the line's diode reached the legs' cascode gates unfiltered (21% of the frequency noise from that output alone, in the run's device list), and the line sat 18 to 23 mV below the input's, which lowered the high-mode tail current by 0.3% and moved the trim at ss_hot from band code 0 to a code 1 with 3 kHz of margin. A 7.5 pF MOS capacitor on the line and its bias resistor lengthened from 26 to 28 µm restored both (pn_high −147.2 dBc/Hz and pn_low −146.7 at ss_hot, band code 0). Halving the reference's gate-line resistor moved the total by less than 0.05 dB in the same runs, and it stays at 27 µm, which halves the time that a kick left after the pulse takes to relax. The supply current with EN low rose by 64 µA at tt (supply, 351 µA against 286.7), the new line's 40 µA, the reference diode's 20 µA and the C-gm's bleed.

The tail was redrawn for the new devices and the input's own cascode lane, with the legs' line capacitor as a row of nine 10 µm fingers above the gate-line capacitor, which raised the outline by 7.65 µm to 20,170 µm² (signoff run signoff/vco_tail.toml, 53 devices and 10 ports, 2,130 fF of wiring).

The startup bench now reads the LO, as the specification's row names it, against its amplitude over the last 40 ns of an 800 ns record, and fails when the window before differs from it by more than 0.5%. It read 132.2 to 139.1 ns at ss_cold over five samples in a design run and 135.2 to 137.8 ns in the clean-clone run at the 10 ps step (next entry), where it read 82.3 to 93.2 ns on the tank of the earlier design against a 400 ns record. The LO follows the tank by the time its buffer's bias takes to come up. The same run read pn_high at −147.2 dBc/Hz at both slow corners and pn_low at −146.8 and −146.7, as before the fix, and the supply current with EN low at 244 to 492 µA over the corners.

## CI ran past two hours after the settling fix

The first clean-clone run of the settling fix had finished vco_core, vco_tail and five of the models configuration's benches after 93 minutes, and CI stopped at its two hours with that configuration unfinished. The new circuit costs about 20% more a time point, with 1114 circuit equations against 925 and 183 transistors against 149 (a pushing deck at tt took 90.6 s against 76.4 s), and the enable bench with its own trim at three corners and the 800 ns start-up record added some 3 M time points. Eight tune decks side by side ran at 2,475 time points a second on this machine, which put the specification group near 125 minutes.

The transistor-level benches now step at 10 ps, 125 points a cycle at 800 MHz. By hand the trapezoidal rule reads an LC tank's frequency low by (ωh)²/12, 0.021% at 10 ps against 0.005% at 5 ps, so readings should fall by about 0.016%. Copies of that run's decks read 734.0085 against 734.1003 MHz (tune at tt, low mode, −0.0125%) and 719.1591 against 719.2584 MHz (supply at ff_hot, high mode, −0.014%), with the tank and LO amplitudes and the supply current equal to four digits, and a start-up deck read 135.77 against 135.79 ns, each in half the time. The stress bench keeps 5 ps since it reads peaks off the samples, and so do lo, whose code_stress reads microvolts, and cv. The enable bench runs high mode at VT = VDD alone, where the tail is largest.

The next clean-clone run took 104.9 minutes, 78.5 of them in the specification group and 16.7 in the planted faults, since the C-gm fault reran the model bench at all five corners. That fault now aims at first_pass, whose ramp runs at tt alone, and the models configuration runs beside the blocks' own configurations, which use three cores for about 8 minutes.

## Slope nands kicked the register outputs at the EN edge

The same run read code_stress at 1.982816 V at ff_hot, on s2_r 0.28 ns after EN rose. The settling fix had gated each of the C-gm's slope codes with EN in a nand, and at the edge the nand switched. Its code device sat above the EN device, so its source fell from 1.85 V to VSS with the output, and through the device's gate the slope line s2_d fell from 1.98 to 1.60 V. vco_cdrv passes about a twelfth of a kick back through each of its two stages, and s2_r rose 2.8 mV above VDD. With the code device at the foot of the nand its source stays near VSS, and s2_r read 1.9802000 V, still 0.2 mV high (copies of the lo deck at ff_hot to 30 ns). A filter ahead of each nand spreads the rest of the kick in time. With ideal parts it read 8.8 µV past the rail at 20 kΩ and 100 fF, 2.0 µV at 100 kΩ and 100 fF, 0.65 µV at 30 kΩ and 1 pF, 0.5 µV at 100 kΩ and 400 fF, and 0.16 µV at 100 kΩ and 1 pF, which leaves mode_r at 0.24 µV as the largest reading, as before the fix. The filter is 100 kΩ of high-resistance poly and a 1 pF MiM capacitor, and by hand a code crosses the nand's threshold 0.69 τ = 70 ns after it changes, inside the 400 ns that a count waits. With those parts the lo bench at five corners reads s2_r 0.2 µV past its rail at each corner, 1.9800002 V at ff_hot (`signoff sim signoff/wescgm.toml lo`).


## CI of the settling fix failed its specification group

The clean-clone CI run of the settling fix failed its specification group after 6080 s, and the tail of its log that was kept names no row. On this machine the clean-clone run of the same circuit and configuration was stopped after 86 minutes with sweep, settle, enable and cv unfinished, and those four benches, run again, read as in the CI run of c1a40fa (first_pass 0.3181 dB, settle 0.1257% and 0.04972%, enable_drift 0.05566% at most, varactor_swing 1.07711 pF). In the stopped run pnoise at ss_cold had taken 29 minutes against its 30-minute time-out, against 25 minutes in the run of c1a40fa, since the models configuration now shares its first minutes with the blocks' own. A time-out is the likely cause. The benches that trim ran 91 to 112 whole-circuit points a corner in the run of c1a40fa, and only 49 to 54 of them were distinct, so each point now runs once in a signoff run and later benches copy its waveform. shared.txt in the copying bench's folder names the folder that ran it. tune and supply at tt read as in the CI run, with 12 of supply's 19 points copied from tune. pnoise and model now have 40 minutes, as the other command benches do.

## Thin devices past their rating as EN rose

The stress bench now starts four runs from the EN-low operating point with EN rising at 5 ns, and its four settled runs end with EN falling at 150 ns. At ff_hot, on the design of the settling fix with the extracted core and tail, four thin devices took more than 1.98 V as EN rose, and none did as EN fell (stress at ff_hot).

| node | cause | largest voltage |
|---|---|---|
| C-gm cascode node ca | nothing below it with EN low, so it sat 11 mV below VDD, and the sinks' turn-on lifted it with the pair's sources | 2.062 V across xmt3 for 8.9 ns, 1.999 V across xma |
| tail enb | the enable inverter's own overlap lifted it 68 mV above VDD while vcg was held at VSS | 2.048 V across xsc |
| tail vcm, low mode | the tail node's fall from 1.36 to 0.54 V kicked it through the off mode leg's overlap and pulled the park sh below VSS | 2.000 V across xsm for 4.6 ns |
| buffer ibias | held at VSS by the buffer's off pulldown, and the sinks' overlap pulled it 15 mV below as the LO outputs fell | 1.995 V across the reference's xmbb, drain to well |

A thick-oxide bleed of a few µA, the size of the pg bleed beside it, now holds ca a cascode VGS below VDD with EN low, 1.552 V at ff_hot, for 6.2 µA more supply current with EN low (schematic, ff_hot). vcg parks at sh like the tail's other off lines, sh carries a 46 × 22 µm MiM of about 2 pF and a 6 µm pulldown for vcm, and enb a 5 × 5 µm MiM. The buffer has no enable of its own, and its ibias rests on its diode at 57 mV with EN low. Trials on the schematic with ideal capacitors left 1.953 V with 2 pF on sh, 50 fF on enb and the 2 µm pulldown, 1.925 V with an 8 µm pulldown and 1.930 V with 6 µm, while 5 pF on sh alone left xsc at 1.962 V. In the 2 pF trial sh gave up 78 fC at the edge, 39 mV. With the kit's parts in the drawn tail the stress bench at ff_hot reads at most 1.930 V through either edge, on xsm and xmbb, and stress_thin reads 1.98 V, the supply across the C-gm's output device xmcb from drain to well with EN low (stress at ff_hot). The tail keeps its 20,170 µm² and signs off.

## Enabled at power-up, the oscillator waited for its standby lines

Every bench started from an operating point with the supply up, so none showed what EN does at power-up. The powerup bench ramps the supply, IREF and the high code pins from 0 V over 5 ns at ss_cold, at the reset codes (B = 1, S = 4, low mode) and VT = 0. With EN high through the ramp the LO reached 90% of its amplitude at 3.5 µs 749.4 ns after VDD was up, and with EN 25 ns after the ramp 666.8 ns after VDD (641.8 ns after EN). In both the amplitude then overshot to 594 and 624 mV against 481 mV and came back over about 2 µs.

The cause is two lines in series. vco_ref's gate line pgf is carried up with the supply through its output devices' gate capacitance and comes down through its filter resistor, from 1.60 V at 10 ns to 1.09 V at 200 ns, 0.60 V at 500 ns and 0.47 V at 1 µs against 0.419 V in a settled standby, with a time constant near 400 ns at the end. No output conducts until it is down. The tail's held gate line then charges from the reference's single 5 µA hold output. By hand its MOS capacitor of 40 fingers of 10 × 10 µm is about 34 pF in inversion, so the line rises at about 0.15 V/µs. In the runs ihold read 0.17 V at 1 µs, 0.30 V at 1.5 µs, 0.61 V at 3 µs and 0.77 V at 4.5 µs against 0.846 V in a settled standby, about 0.2 V/µs and then less as the replica takes its current. When EN rises the settling pulse closes the tail's filter and the 200 µA summing output charges the line within the pulse, so the start-up depends only weakly on where the line starts, once pgf is down.

Runs with EN at several times after VDD, each read against the amplitude over its last 40 ns (whole circuit at ss_cold as the bench builds it, not kept).

| EN after VDD | LO at 90% after EN | frequency from 400 ns after EN against its value at 1.5 µs |
|---|---|---|
| 25 ns | 641.8 ns | |
| 400 ns | 314 ns | |
| 1 µs | 154.8 ns | 0.221%, 726.84 against 725.23 MHz, with the tank at 1.35 V over 200 to 250 ns against 1.00 V |
| 1.5 µs | 198.2 ns | 0.004%, from 50 ns windows every 100 ns |
| 2 µs | 189.9 ns | 0.0048% (powerup) |
| 3 µs | 178.6 ns | |
| 4.5 µs | 162.9 ns | |
| settled standby | 148.9 ns | 0.004%, from 50 ns windows every 100 ns |

At 1 µs the reference's outputs had only just begun to conduct, and the summing line stood near 1.46 V over 100 to 150 ns after EN, so the tail started high. By hand, scaling the 0.221% with pgf's remaining 51 mV and its 400 ns time constant put the drift near 0.1% at 1.3 µs, 0.06% at 1.5 µs and 0.02% at 2 µs, and the runs read less, 0.004% at 1.5 µs and 0.0048% at 2 µs. From 1.5 µs on the start-up falls steadily towards the settled 148.9 ns. The datasheet therefore asks EN to rise at least 2 µs after VDD is up for the 300 ns start-up and the 400 ns count, and states when the LO comes up with EN high through the ramp or raised 25 ns after it. powerup_start and powerup_drift read the run at 2 µs and powerup_vdd the later of the two early cases.

A trial on the design of the settling fix kept both gate-line filters bypassed while EN was low, with fast taken as the inverse of dld alone. With EN 400 ns after the ramp the LO then reached 90% 137 ns after EN, but the tail current overshot by 47% and the frequency 400 ns after EN lay 0.315% from its settled value, within 0.1% only from about 650 ns on, and with EN high through the ramp the LO still took 748 ns. It would have needed a longer count wait after power-up and it left the early cases as they were, so it was left out and the circuit is unchanged.
