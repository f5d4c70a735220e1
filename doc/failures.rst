Design failures
===============

Each entry is a failure met while building rimtank, with its cause and the fix that was made. The figures in these notes come from the block's own bench or from short decks of the same block, simulated on the schematic at the corner named. The slow and fast figures of single blocks were run with corner settings written like signoff's, not through signoff, unless the note says otherwise.

Loop bench
----------

Time step stalled at a reference edge
   The transistor loop stopped with "timestep too small" at 62 ns, and a mixed loop (behavioural oscillator, transistor dividers) at 74 ns and 80 ns, each time exactly at a breakpoint of the reference's pulse source after about ten cycles. The failing node named in the log changed from run to run (a band-code source, the hold source, the reference source). The reference is now a smooth source, tanh(22.4 sin(2 pi f t)), whose 10% to 90% edges take the same 100 ps and which sets no breakpoints. The same decks then ran to the end with trap integration and unchanged tolerances.

Static offset from unequal PFD input edges
   The first whole-loop runs settled with a constant error of 10 ps at tt, 22 ps at slow and 3 ps at fast, fb lagging. The top level put 30 fF of estimated wire on refo and on fb, and refbuf's small output inverter then gave refo a 10% to 90% edge of 365 ps against 161 ps on fb, so the PFD switched on refo later than at its midpoint. refbuf, the PFD and div8's output are placed together, so the estimate is now 10 fF on each, which matches the loads that the reference buffer was sized for. The loop bench, run with the same settings as signoff's tt and slow corners, then gave a residual of 0.3 ps at tt and 6.7 ps at slow (schematic).

Operating point lost with vtp left free
   With only vti given an initial condition, the loop deck's operating point at tt went into gmin stepping and the kit varactor model reported a cosh argument of -1844, out of range, in the proportional varactor. With the 1 Mohm varactor gate bias the same happened with vtp set as well (-2136). ngspice completed the operating point, but the log carries an error and the run is void. vtp now starts near Vp0 (the model's fitted Vp0) and relaxes to the lpf's own Vp0 before the pumps are enabled, and the deck gives vb, the four varactor gates and the tank nodes starting guesses (.nodeset) at the model's fitted vb and at vdd. The prerun at tt then went through dynamic gmin stepping without an error.

Phase step started off frequency
   The transistor loop first started from the band and vti of its own oscillator sweep, made with vb held at 1.15 V, so at fast (vb 1.207 V from the lpf) the oscillator started about 15 MHz off, vti moved 0.11 V during the run and the error fell in a straight line while the integral path slewed. The loop now starts from the model's band, ptrim and settled vti, with vb from the lpf, and the bench prints the vti drift over the run (mean over the last ten cycles less the value at the enable). With the sweep's start the drift was 9.3 mV at tt (100 cycles, before the oscillator's 1 Mohm gate bias was merged); with the model's codes it is 7.2 mV at tt, 14.2 mV at slow and 11.6 mV at fast. After 100 cycles vti is still returning from the charge that the step put on C1 (the model's own vti sits 10 mV above its start at the same time at tt), so most of what remains is the step's tail and not a start off frequency.

Step figures read about an unsettled final value
   The overshoot and settling time were first taken about the mean error of the last ten cycles. The model's error after the step decays slowly and was still -15 ps there at tt, so its overshoot read 17.5 ps and its settling 0.151 us. Both are now taken about zero error, the lock point, with the last ten cycles required inside the 20 ps band: 32.9 ps and 0.515 us for the model at tt.

Model's step unsettled within the transistors' run
   At slow the model's error was still -21 ps after the 100 reference cycles of the transistor run, so the step figures could not be measured and the bench exited without the transistor rows, whose loop had settled (residual 4.9 ps). The model, which runs a hundred cycles in about five seconds, now runs its step for 470 cycles, and a model step that still cannot be measured leaves only the two agreement rows without a figure.

Behavioural oscillator started too slowly
   The behavioural oscillator's start-up kick put its resonator at 1e-4 of full amplitude, so it took about 45 ns to build up and the divider gave a single edge before the pumps were enabled at 40 ns. The kick now puts the resonator near full amplitude within 20 ps.

Oscillator
----------

Varactor units counted twice
   The kit varactor's netlist line passes both VM and m, so ngspice builds VM squared units. Each varactor's VM is now chosen as the square root of the units wanted, and the note beside it says so.

Swing too small with a 2 nH coil
   The swing was 0.27 V a side, because the first estimate used 4/pi in place of 2/pi for the fundamental of the switched tail current. The coil is now 3.2 nH differential.

Low varactor Q
   Wide varactor units had a Q of 1 to 3, because the kit model's gate resistance grows with W/L. The varactors are now built of small 2 by 0.18 um units.

Kvp six times too high
   The first proportional varactor gave 1320 MHz/V, because the kit's C-V curve is steeper than the hand estimate. It was rescaled to 169 units from the measured slope.

No drift margin at slow
   The vti for 2.5 GHz left the window when the band chosen at one temperature end was run at the other (-0.03 V at ss), because the C-V curve is flat near 0.35 V and the frequency moves with amplitude. The main varactor grew from 81 to 121 units.

Slow start at slow and hot
   At ss, 125 C, band 0 the swing grew by only 0.31 a nanosecond, because the pair's gm was marginal against a coil Q of 7.6 and the bank switch loss. The pair is now 80 um wide.

Slow tail bias after a supply ramp
   The tail reached 0.9 mA 1 us after a supply ramp at ss, because the 100 kohm and 5 pF filter on the tail gate was too slow. The filter resistor is now 20 kohm.

Bank inverters pushed above vdd
   At ff the outputs of the bank's bit inverters rose above vdd with tank ripple coupled through the switches. The inverters were widened to 4 um and 2 um.

Batched sweep started from a wrong state
   In a deck that runs several transients after alter, the second transient did not start from the operating point (tail at 0 V, gates at 4.8 V). The oscillator bench now resets before each point.

Divide-by-2 and CML-to-CMOS converter
-------------------------------------

Latch gain below one
   div2 stayed in a symmetric state at tt with regular-threshold devices and 560 ohm loads. The loads are now 827 ohm and the pairs wider.

Swing decayed at slow and hot
   At ss and 125 C the tail node sat at 0.15 V and the regular devices' threshold was 0.68 to 0.74 V, so the off clock device never turned off. The clock, sense and hold pairs are now low-threshold devices, and the tail device uses 2 um fingers at L of 0.3 um.

Tails in triode
   With the input common mode at 1.0 V the tails sat in triode (0.16 V). The common mode is now 0.62 of vdd.

Converter short of full swing at 2.5 GHz
   The first c2c reached only 1.59 V at tt and 1.28 V at ss at 2.5 GHz. Its front end was doubled, a second inverter stage added, and the drivers enlarged.

Output duty at fast
   With a 2 to 1 driver the duty cycle was 47.2% at ff. The driver is now 10 um over 4 um, which gives 48.7 to 52.4% at every case run.

Mid-rail start of the divide-by-8 clock
   The converter's symmetric operating point left the divide-by-8 clock at mid-rail, and the TSPC stages then pushed the operating point into gmin stepping. The divider bench starts that net low.

Divide-by-8, reference buffer and PFD
-------------------------------------

Reset ended before the outputs swung
   The PFD's reset first sensed the flip-flop nodes directly, so the reset pulse ended before the output stage could swing, and at ff neither up nor dn appeared at zero offset. The reset now senses after the restore inverter, which puts the output's first stage inside the reset loop.

Restore inverter overloaded
   The restore inverter drove the pass gate and the large driver behind it, so its output reached only 1.2 V and dn never rose at zero offset at tt. The stage sizes are now tapered.

Reset pulse too long
   A NAND followed by an inverter delay chain gave a reset of 210 to 290 ps. The delay inverters were removed, the NAND and the reset inverter widened, and a reset pull-up added on each flip-flop node, which gives 140 ps at tt.

Unequal edges at the PFD inputs
   fb rose in 61 ps and refo in 33 ps, which gave about 20 ps of PFD offset. The divide-by-8 output inverter was enlarged and the reference buffer's reduced, so the edges now match within 1.5 ps at tt.

Flip-flop node leaked at slow and hot
   With fb stopped, a flip-flop node leaked from 1.71 V to 1.07 V in 2 us at ss and 125 C. A weak keeper (0.42 um by 1 um) holds it.

Pump charge gain above the DC current
   The reset lasted 104 to 192 ps, shorter than the pumps' switching, so neither pump's current reached a plateau inside it. In the pump bench at tt the integral pump delivered 263 to 267 uA of net charge per unit of phase offset against its 160 uA mirror (a charge gain of 1.65). An inverter with a weak driver, a 4 kohm res_high_po and a 3 by 3 um MIM capacitor now sit between the reset NAND and rstb, so the reset lasts about 470 ps at tt, 360 ps at fast and 620 ps at slow. The worst charge gain at tt is 1.06 (pump bench, no mismatch).

Up edge moved with the other input
   With the longer reset, the charge gain at 20 ps still read 1.07 to 1.17 at tt. The reset NAND loaded ui and di, so the rising edge of up came 2 to 4 ps earlier when it led dn than when dn led, and the difference of the up and dn widths was 21.5 ps for 20 ps of offset. The NAND now takes its inputs from its own inverters on qu and qd, and the width difference follows the offset within 0.2 ps at tt and slow.

Time step stalled at a clock edge in the PFD bench
   The PFD bench stopped with "timestep too small" on an edge of its 1.25 GHz pulse source at default tolerances. The bench runs with reltol of 1e-4.

Charge pumps
------------

Slow dump-switch turn-off in the up pump
   The static phase error was -34 ps, because the stacked PMOS in the dump-switch driver gave 150 ps edges. The switches were widened and the drivers resized for equal up and down charge.

Static error set by the PFD's edge shape
   A stand-in PFD and the real one gave static errors about 25 ps apart, because the switch drivers took the PFD outputs directly. Inverters now buffer the PFD outputs inside each pump.

Static error grew at the window ends
   The error reached -18 ps and +15 ps at the ends of the window at tt. The up and down currents differ there, the difference flows into the dump follower, and its 20 mV offset shares charge at each switching. An ideal follower gave a flat error, which confirmed the cause. cp_int's dump amplifier now has twice the tail current and pair width, with wide low-threshold loads.

Operating point lost in the pump bench
   With the oscillator cell in the pump decks, gmin stepping drove the kit varactor model out of range (an overflow in cosh), and without it the bias and loop filter cells each needed gmin stepping. The pump decks load vtp and vti with the oscillator's port capacitance measured in the same run, set nodesets on vtp and vti, and raise the iteration limits. The gain deck first took its oscillator bias and vb from the bench, until starting guesses let the cells in (below).

Scattered port loads
   The measured vtp and vti loads scattered by about 30% between samples, because the charge integral ended on partial oscillator cycles. It now runs over whole periods.

Dump node moved while one switch led
   With 1 pF on the dump node, the pump whose switch leads pushes its whole current into dump until the other switch follows, so at 200 ps of offset dump moved by up to 50 mV and the charge of the source and sink nodes followed it. The proportional pump's charge gain read 0.85 at 1.35 V with fb leading (tt). Both pumps now hold dump on 4 pF, and the same case reads 0.96.

Static offset from the pumps' switch-on
   With the longer reset the static offset at tt grew from 0.2 ps to 13.2 ps (pump bench, no mismatch). The integral pump's sink node dips while its switches change over and then recovers through the output, which adds dn charge at every reset. It stays inside the budget. A slower dn_on driver (W of 7 um in place of 10) removes most of it, but moved the charge gain at fast and 1.35 V to 1.15, so the driver was left as it was.

Operating point lost in the oscillator deck with the bias and filter cells
   With bias and lpf in the pump bench's oscillator deck, gmin stepping drove the varactor model out of range (cosh) at tt in five of eight mismatch seeds. Starting guesses for vb, the four varactor gates, the tank and the control ports remove it in all eight.

Loop filter and bias
--------------------

Buffers starved by regular PMOS
   pfet_01v8 needs about 1.4 V of source-gate voltage at these currents, so the buffers' loads starved and vb stuck at 1.0 V. The buffers' PMOS devices are now pfet_01v8_lvt.

Vp0 buffer noise
   The Vp0 buffer gave 15.5 nV/rtHz at 1 MHz, because its input pair's gm was low. The pair was widened, its tail raised to 140 uA and the divider filter capacitor to 20 pF (6.7 nV/rtHz at tt, 9.4 at slow).

Vp0 sink short at slow
   The Vp0 buffer could not sink the forced proportional current at slow. Its sink is now 360 uA and the output PMOS has L of 1 um.

Preset settling at slow
   C1 was still 6 mV from Vi0 after 0.9 us at slow. The Vi0 buffer's tail is now 80 uA and is switched by preset, so it draws nothing in normal operation.

Mirror compliance at slow
   The bias outputs lost 15% of their current near 0.6 V at ss, because the mirrors' saturation voltage was too large. The mirror unit is now 80 um by 4 um.

Beta multiplier current
   The beta multiplier first ran at 30 uA. Its resistor was lengthened to 22.2 um.

Loop model and loop sizing
--------------------------

Integral zero close to the crossover
   The main varactor was enlarged for the drift margin, so Kvi came out near 165 MHz/V at tt in place of the 65 MHz/V of the first plan. With the integral pump's 160 uA on C1 of 20 pF and the integral pump's measured charge gain of 1.71, the integral zero sat at 1.48 MHz against a crossover of 2.6 MHz, and the loop's equations with the tt block figures gave a phase margin of 52.5 degrees. C3 of 1 pF with R1 of 3.6 kohm and the 0.95 pF vtp load also put the vtp pole at 23 MHz, ten times the crossover where the plan asks for about five, so the reference ripple on vtp was filtered less than planned. Ii is now 80 uA (16 units of 5 uA), C1 23 pF (18 plates) and C3 3 pF (3 plates): the zero falls near fc/6 at 150 MHz/V and the pole near 11 MHz.

Model PFD left a standing pump current
   The first behavioural PFD ended its reset as soon as either flip-flop state fell below half, so the states stopped near 0.35 of their swing and both pumps drove a standing current. In the nominal phase step the error wandered by 10 to 15 ps after settling, and one cycle in about twenty moved vti by 0.7 mV. The reset now holds until both states are near zero, and the pumps conduct only above 0.15 of a state's swing; the same step then stays within 1 ps after settling.

Model references added to R1
   The model's references first rose through 1 kohm and 200 pF, so the forced trim current also dropped across that resistor, and in the cold start at tt the model's trim forced vtp 0.214 V either side of Vp0 where the transistors force 0.170 V. The logic then chose ptrim 14 in place of about 17. Vp0, Vi0 and vb are now ideal sources in the model that rise with the same time constant.

Logic
-----

Loss of lock missed after a reference step
   In the logic bench, a reference step of 5% left lol low and locked high: in the model with nominal parameters, band 4 reached the new 2.625 GHz with vti at its compliance limit (1.66 V), because the oscillator's table extends past the window's end, so every window still counted within one of 512. The case now steps the reference by 10%, beyond the reach of both paths, and lol is set with locked cleared (model, nominal parameters, one run).

Phase-noise bench
-----------------

Frozen points stalled in gmin stepping
   The first noise deck held all twelve frozen points of the cycle as copies of the oscillator, each with its own bias and loop filter cells, in one circuit. Its operating point needed gmin stepping and took 54 s at slow, against 1.1 s for one copy. The deck now holds one point and runs once for each, with the offset and the carrier as the two points of one noise analysis, so the twelve points take about 14 s.

Kick phases bunched
   The kick trains were first laid out with the period of the gain runs, which use an 8 ps step. Trap integration at that step runs the oscillator about 0.1% slow, so the kicks walked 21.6 degrees a slot instead of 18 (slow). The carrier is now taken from a run at the kick run's own 2 ps step, and the kick run's period is read from its crossings before the first kick.

Negative switch noise at fast
   At fast the frozen-point noise run stopped on a negative channel noise of the bank's bit 0 switch (xm8, fully on in band 4), the kit's model giving a switch in deep triode a negative thermal noise. Its magnitude is about 0.01% of the total. The bench now counts such a device at its magnitude, names it in a note, and fails only if it would carry more than 1% of the total.
