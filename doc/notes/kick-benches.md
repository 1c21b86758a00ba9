# Kick benches

benches/kick_open.sp and benches/kick_shorted.sp place the amplifier in the LNA fixture with the package, leave RFIN_BOARD open or tie it to the board's ground with a 0 V source, and include benches/kick.spice. That file puts 3 mA for about 50 ps (10 ps edges, 30 ps flat) into GIN 1 ns into a run of 25 ns, which starts from the operating point with the board's supply held at its value. benches/supplymeas.py reads OUT and VSS from kick.txt and prints ring_db: the envelope of OUT less VSS 20 ns after the kick, against the largest excursion within 2 ns of it, both measured from the value at the kick. The envelope is interpolated in log between the peaks of |v| on either side of that instant, each peak refined by a parabola. Where no peak lies within 2 ns, the largest |v| within 2 ns is taken, so a slow return of the bias after the kick counts as ringing, which errs on the safe side.

Steps are at most 20 ps, a twentieth of the period of a 2.5 GHz ring. One kick on the extracted cells at tt took 2.8 s for the operating point and 83 s (RFIN open) or 95 s (RFIN shorted) for the run, one core each with the two decks side by side (commit 31ebd78). The ac bench checks the same operating point against a settled start-up, so the kick decks leave that run out.

## Gear damps the ring

With the configuration's method=gear, a lossless LC tank at 2.5 GHz kicked in the same way lost 4.2 dB over 20 ns at 20 ps steps and 2.3 dB at 10 ps, against 0.02 dB with the trapezoidal rule at either step (a deck of the tank alone). Gear's own damping would make a kick read better than the circuit is, by more than the margin that a ring near -20 dB leaves. The kick's run therefore sets method=trap for itself.

## A shorted RFIN stopped the run

With RFIN_BOARD tied to ground by a 0 V source, the extracted run at tt stopped with 'timestep too small' at xpackage.rfin_wire as the kick began. A 1 mohm resistor in place of the source (commit d5fbc79) stopped in the same way, within the first picoseconds, at four of the five corners. It ran through at ss_cold, and at tt in a first version of the deck that ran the start-up check before the kick, where it took 456 s, five times the open run, with steps of 1 to 4 ps after the kick. The schematic ran in both cases.

The bond wire of a shorted RFIN carries about 1 pA at the operating point (the ESD diodes' leakage), which is the size of ngspice's default abstol. The wire's current then cannot settle within the tolerance. The kick's run sets abstol to 100 pA, five orders below the kick, and RFIN is shorted by a 0 V source again. The shorted kick at tt then read -61.21 dB, as the 1 mohm run that finished had (-61.28 dB), both with the coils of commit d5fbc79.
