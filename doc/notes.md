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

Pushing reads 92 to 151 MHz/V over the corners (signoff run of CI), against 20 MHz/V. VB is a fixed fraction (0.69) of VDD, so a supply step moves the varactor bias by 0.69 of the step while VT stays put. With a tuning slope near 205 MHz/V at mid-band (run tune at ss_cold, 741.5 to 831.8 MHz over 0.808 to 1.248 V) that accounts for about 141 MHz/V. Not fixed yet. VB needs a source that does not follow VDD, such as IREF into a resistor, and the row stays a printed stretch figure until then.

## High mode narrows the tuning range

In high mode the tank swings 2.1 to 3.0 V differential, and the band it covers is 15 to 55 MHz narrower than in low mode (run tune at each corner). band_high misses in high mode at tt, ss_cold and ss_hot, and at ff_hot no band code covers 740 to 830 MHz in both modes. The cv bench puts the cause in the varactor, whose large-signal swing falls from 1.24 pF at the low-mode amplitude to 0.98 pF at the high-mode one, against the 1.1 pF that the plan budgets in the worse mode. Not fixed yet. It stands in the pending list as varactor_swing and band_high.

## Stress at the default codes understated the swing

The stress bench first ran at the default codes, B = 1 and S = 4, where the high-mode tank amplitude at tt was 2.42 V. With every bank switch open and the full C-gm slope, B = 0 and S = 7, it reached 2.96 V, and the largest thick-oxide voltage rose from 2.970 V to 3.310 V on an open bank switch (run stress at tt with the codes (1, 4), (0, 7) and (3, 0)). The bench now runs at B = 0 and S = 7.

## Start-up waits for the reference mirror

At ss_cold the supply current stays below 1 mA for about 205 ns after EN rises and reaches 3 mA about 270 ns after EN, and the tank grows from 10 mV to 90% of its amplitude in the last 30 ns (run startup, ss_cold sample 1, 321.7 ns). While EN is low the reference holds its PMOS gate line at VDD, and after EN only the 20 µA reference current pulls it down. That line is about 960 µm² of thin-oxide gate at l = 2 µm, roughly 8 pF, which puts the delay near 250 ns by estimate. No probe of the line was run. Not fixed yet. The reference needs to keep its diode conducting while EN is low and switch its outputs instead, and startup stands in the pending list until then.
